"""Writes the model and condition lines of one corner for block decks."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


CORNER_FILES = (ROOT / "signoff/klorx.limits.toml", ROOT / "bench/crossed_corners.toml")


def corner_lines(name, files=CORNER_FILES):
    corners = {}
    for path in files:
        corners.update({c["name"]: c for c in tomllib.loads(path.read_text())["corner"]})
    if name not in corners:
        raise SystemExit(f"corner.py: no corner named {name}")
    corner = corners[name]
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(corner_lines(sys.argv[1]))
