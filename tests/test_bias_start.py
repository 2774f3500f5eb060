"""The bias cell's start-up at the corners where its start-up transistor once saturated.

With Q7 saturated, decks that start from an operating point stopped at their first time step at
slow_cold and slow_devices_fast_passives (doc/failures.rst, "Bias start-up transistor in saturation").
These run real decks through bench/sim.sh, in a copy of the tree so that each has its own run folder.
"""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klorx.blocks_reduce import parse_echoes  # noqa: E402

FILES = ("bench/sim.sh", "bench/corner.py", "bench/spiceinit", "bench/crossed_corners.toml",
         "bench/fe_bias.sp", "bench/fe_limiter.sp", "signoff/klorx.limits.toml")


def run_deck(tmp_path, deck, corner, names):
    """Runs one deck at one corner and returns the named figures; a failed run fails the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    assert cells, "no netlists in build/xschem: run make netlist"
    tree = tmp_path / "tree"
    for name in FILES:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    (tree / "build/xschem").mkdir(parents=True)
    for cell in cells:
        shutil.copy(cell, tree / "build/xschem" / cell.name)
    run = subprocess.run(["sh", str(tree / "bench/sim.sh"), deck, corner], capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return parse_echoes(run.stdout, names)


@pytest.mark.parametrize("corner", ["slow_cold", "slow_devices_fast_passives"])
def test_limiter_deck_finds_its_point(tmp_path, corner):
    figures = run_deck(tmp_path, "bench/fe_limiter.sp", corner, ["t_lim_ps", "limiter_ma"])
    assert 5 < figures["t_lim_ps"] < 30
    assert 4 < figures["limiter_ma"] < 8


# Q7 has its least Vce at slow and Q5 its highest Vbe at fast, over the four corners and three crossings.
@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_start_up_is_off_and_out_of_saturation(tmp_path, corner):
    figures = run_deck(tmp_path, "bench/fe_bias.sp", corner,
                       ["startup_q7_vce_v", "startup_q5_vbe_v", "vbn_settle_ns"])
    assert figures["startup_q7_vce_v"] >= 0.3
    assert figures["startup_q5_vbe_v"] <= 0.0
    assert figures["vbn_settle_ns"] < 3.0
