"""Results that the benches of one sign-off run share, keyed by everything that goes into them.

The block decks and the logic's bring-up give the same result for the same cells, header, supplies, code
and settings, whichever bench runs them (the lane, detector, model and logic benches at one corner or
mismatch sample run the same ones). When KLORX_RUN_CACHE names a folder, the first bench to need a result
runs it and stores it there; a bench that needs it meanwhile waits for it, and later ones read it. A run
that fails stores nothing, so the next bench runs it again. Without KLORX_RUN_CACHE every bench runs its
own. The Makefile's sign-off target sets it to an emptied build/run_cache, so nothing outlives one run.
"""
import fcntl
import hashlib
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# What every cached run reads: the code, the SPICE levels, the channel and the stand-ins. The bring-up
# adds the RTL it runs and its cocotb bench (klorx.logic_run.run_bringup), which the block decks never read.
SOURCES = ("klorx/*.py", "spice/*.spice", "channel/channel.spice", "bench/behavioural/*.spice")
LOGIC_SOURCES = ("tests/logic/*.py", "tests/logic/*.sv")


def folder():
    value = os.environ.get("KLORX_RUN_CACHE", "").strip()
    return Path(value) if value else None


def source_texts(root=ROOT, patterns=SOURCES):
    """The project's code and cells as (name, text), so that any change of them is a new key."""
    texts = []
    for pattern in patterns:
        paths = sorted(Path(root).glob(pattern))
        if not paths:
            raise FileNotFoundError(f"run cache: nothing matches {pattern} under {root}")
        texts += [(str(path.relative_to(root)), path.read_bytes()) for path in paths]
    return texts


def without_comments(text):
    """SPICE text without its comment lines, which differ between the benches' copies of one netlist."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def key(kind, inputs):
    """Digest of a kind and its (name, text) inputs, each length-prefixed so that no two lists collide."""
    digest = hashlib.sha256()
    for name, value in [("kind", kind)] + list(inputs):
        for part in (name, value):
            data = part.encode() if isinstance(part, str) else bytes(part)
            digest.update(len(data).to_bytes(8, "little"))
            digest.update(data)
    return digest.hexdigest()


def shared(kind, inputs, compute, store, read):
    """The result for these inputs: run by compute, written by store(result, path), read by read(path).

    Returns (result, True) when it was read from an earlier run and (result, False) when it was run
    here. With a cache folder the result always goes through store and read, so a bench gets the same
    kind of object whichever bench ran it; without one, compute's own result comes back.
    """
    base = folder()
    if base is None:
        return compute(), False
    base.mkdir(parents=True, exist_ok=True)
    name = f"{kind}-{key(kind, inputs)}"
    path = base / f"{name}.json"
    with open(base / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            return read(path), True
        result = compute()
        partial = base / f"{name}.partial"
        store(result, partial)
        os.replace(partial, path)
        return read(path), False


def save_json(value, path):
    Path(path).write_text(json.dumps(value, indent=1, sort_keys=True) + "\n")


def load_json(path):
    return json.loads(Path(path).read_text())
