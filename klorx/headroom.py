import numpy as np

from klorx.deck import SimulationError


def tail_headroom(collector, base, emitter):
    """Worst base-collector forward bias and least collector-emitter voltage of one tail device.

    Each argument is the node's voltage over the same window (V). Returns (vbc_max, vce_min).
    """
    waves = [np.asarray(wave, dtype=float) for wave in (collector, base, emitter)]
    if any(wave.ndim != 1 or wave.size == 0 for wave in waves) or len({wave.size for wave in waves}) != 1:
        raise SimulationError("tail headroom: collector, base and emitter need equal, non-empty windows")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise SimulationError("tail headroom: a node voltage is not finite")
    collector, base, emitter = waves
    return float(np.max(base - collector)), float(np.min(collector - emitter))


def family_headroom(tails):
    """Worst (vbc_max, vce_min) over the tails of one gate family, each given as (collector, base, emitter)."""
    found = [tail_headroom(*tail) for tail in tails]
    if not found:
        raise SimulationError("tail headroom: a family has no tails")
    return max(vbc for vbc, _ in found), min(vce for _, vce in found)


def figures(families):
    """Printed figures from {family: (vbc_max, vce_min)}: tail_vbc_FAMILY_v and tail_vce_FAMILY_v."""
    out = {}
    for family, (vbc, vce) in sorted(families.items()):
        out[f"tail_vbc_{family}_v"] = vbc
        out[f"tail_vce_{family}_v"] = vce
    return out
