import numpy as np

from klorx.prbs import check_symbols

UI = 100e-12
RAMP = 25e-12
OPEN_VPPD = 1.6        # V differential, open circuit, -3 to +3
SOURCE_R = 50.0
DC_BLOCK = 10e-9


def pwl_points(symbols, t_start, ui=UI, ramp=RAMP, swing=OPEN_VPPD):
    """Corner points of the differential open-circuit voltage.

    The source rests at 0 V until t_start. The ramp into symbol k starts at
    t_start + k * ui, so its midpoint lies ramp / 2 later. The last level is held.
    """
    symbols = check_symbols(symbols)
    if symbols.ndim != 1 or len(symbols) == 0:
        raise ValueError("need a flat, non-empty array of symbols")
    if not 0 < ramp <= ui:
        raise ValueError("ramp must lie between 0 and one UI")
    if t_start < 0:
        raise ValueError("t_start must not be negative")
    levels = symbols * swing / 6
    points = [] if t_start == 0 else [(0.0, 0.0)]
    previous = 0.0
    for k, level in enumerate(levels):
        edge = t_start + k * ui
        if level != previous:
            points.append((edge, previous))
            points.append((edge + ramp, level))
        previous = level
    return np.array(points)


def pwl_text(points, sign, per_line=8):
    pairs = [f"{t:.9g} {sign * v + 0.0:.9g}" for t, v in points]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def tx_netlist(symbols, node_p, node_n, t_start, name="tx", ui=UI, ramp=RAMP,
               swing=OPEN_VPPD, source_r=SOURCE_R, dc_block=DC_BLOCK, block_ic=None):
    """Bench transmitter lines: two PWL halves, 50 ohm a side and the DC blocks.

    Each half carries half the differential voltage around 0 V, and the DC
    blocks let the channel and receiver set the common mode. block_ic starts
    the DC blocks charged to the receiver's common mode in a run that skips
    the operating point.
    """
    points = pwl_points(symbols, t_start, ui, ramp, swing)
    points[:, 1] /= 2
    lines = []
    for side, sign, node in (("p", 1, node_p), ("n", -1, node_n)):
        lines += [
            f"V{name}{side} {name}_v{side} 0 DC 0 {pwl_text(points, sign)}",
            f"R{name}{side} {name}_v{side} {name}_r{side} {source_r:g}",
            f"C{name}{side} {name}_r{side} {node} {dc_block:g}"
            + ("" if block_ic is None else f" ic={-block_ic:g}"),
        ]
    return "\n".join(lines) + "\n"
