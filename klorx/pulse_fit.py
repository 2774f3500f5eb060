import argparse
import os
import sys
from pathlib import Path

import numpy as np

from klorx import measure
from klorx.prbs import check_symbols, gray_symbols, prbs7
from klorx.txsource import tx_netlist

UI = 100e-12
SYMBOLS = 48
T_START = 6.5e-9           # first transmitter ramp of bench/fe_pulse.sp, after the bias has settled
PRE = 2                    # cursors -2 to +5
POST = 5
FIRST = 12                 # symbols skipped while the channel fills
DELAYS = np.arange(0.3e-9, 1.3e-9 + 0.25e-12, 0.5e-12)
MIN_ROWS = 24


def sent_symbols():
    return gray_symbols(prbs7(2 * SYMBOLS))


def transmitter_lines():
    """Transmitter lines of bench/fe_pulse.sp, which carries a copy of this output."""
    # The deck skips the operating point, so the DC blocks start charged to the termination's level.
    lines = tx_netlist(sent_symbols(), "txp", "txn", T_START).splitlines()
    return "\n".join(line + " ic={0.5-vcc}" if line.startswith("C") else line for line in lines) + "\n"


# CURSOR FIT
def fit_cursors(t, v, symbols, t_start, delays, pre=PRE, post=POST, first=FIRST):
    """Least-squares cursors of v against the symbols sent, at each delay after a symbol's start.

    Row k samples v at t_start + k UI + delay and models it as an offset plus
    sum over n of h[n] s[k - n], n from -pre to +post. Returns (cursors, offsets),
    cursors of shape (len(delays), pre + post + 1) in volts per unit of symbol
    value, column pre holding the main cursor.
    """
    t, v = measure.check_waveform(t, v)
    symbols = check_symbols(symbols)
    if symbols.ndim != 1:
        raise ValueError("symbols must be a flat array")
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    lags = np.arange(-pre, post + 1)
    index = np.arange(max(first, post), len(symbols) - pre)
    times = t_start + index[None, :] * UI + delays[:, None]
    inside = (times >= t[0]) & (times <= t[-1])
    samples = np.interp(times, t, v)
    cursors = []
    offsets = []
    solved = {}
    for row in range(len(delays)):
        keep = inside[row]
        if keep.sum() < MIN_ROWS:
            raise ValueError(f"only {keep.sum()} samples at delay {delays[row] * 1e12:.1f} ps")
        key = keep.tobytes()
        if key not in solved:
            rows = index[keep]
            matrix = np.column_stack([symbols[rows - lag] for lag in lags] + [np.ones(len(rows))])
            if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
                raise ValueError("the symbols do not separate the cursors")
            solved[key] = np.linalg.pinv(matrix)
        solution = solved[key] @ samples[row, keep]
        cursors.append(solution[:-1])
        offsets.append(solution[-1])
    return np.array(cursors), np.array(offsets)


def pulse_peak(delays, main):
    """Index of the largest main cursor; a peak at either end of the scan is refused."""
    main = np.asarray(main, dtype=float)
    if len(main) < 3 or len(main) != len(delays):
        raise ValueError("need a main cursor at three or more delays")
    peak = int(np.argmax(main))
    if peak in (0, len(main) - 1):
        raise ValueError("the pulse peaks at the edge of the delay scan")
    if main[peak] <= 0:
        raise ValueError("the main cursor is never positive")
    return peak


# CROSSINGS AND EYE
def crossing_phase(t, v, t_start, first=FIRST):
    """Circular mean of the zero crossings' phase within the symbol, after the first symbols."""
    t, v = measure.check_waveform(t, v)
    crossings = np.concatenate([measure.crossing_times(t, v, 0.0, True),
                                measure.crossing_times(t, v, 0.0, False)])
    crossings = crossings[crossings > t_start + first * UI]
    if len(crossings) < 8:
        raise ValueError(f"only {len(crossings)} zero crossings")
    angle = 2 * np.pi * ((crossings - t_start) % UI) / UI
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 0.5:
        raise ValueError("the crossings spread over the whole UI")
    return (np.angle(mean) % (2 * np.pi)) / (2 * np.pi) * UI


def smallest_eyes(t, v, symbols, t_start, delays, first=FIRST):
    """Smallest of the three eyes at each delay; -inf where a level has no sample."""
    t, v = measure.check_waveform(t, v)
    symbols = check_symbols(symbols)
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    index = np.arange(first, len(symbols))
    times = t_start + index[None, :] * UI + delays[:, None]
    inside = (times >= t[0]) & (times <= t[-1])
    samples = np.interp(times, t, v)
    heights = []
    for row in range(len(delays)):
        keep = inside[row]
        if keep.sum() < MIN_ROWS:
            heights.append(-np.inf)
            continue
        try:
            heights.append(measure.eye_heights(samples[row, keep], symbols[index[keep]])[1])
        except ValueError:
            heights.append(-np.inf)
    return np.array(heights)


def wrap(delta):
    """Time difference folded into (-UI/2, UI/2]."""
    return (delta + UI / 2) % UI - UI / 2


def analyse(t, v, symbols, t_start, delays=DELAYS):
    cursors, _ = fit_cursors(t, v, symbols, t_start, delays)
    peak = pulse_peak(delays, cursors[:, PRE])
    heights = smallest_eyes(t, v, symbols, t_start, delays)
    if not np.isfinite(heights).any():
        raise ValueError("no eye at any delay")
    centre = int(np.argmax(heights))

    # The triwave detector centres half a UI after the crossings' mean, taken here near the eye centre.
    detector = delays[centre] - wrap(delays[centre] - crossing_phase(t, v, t_start) - UI / 2)
    locked = int(np.argmin(np.abs(delays - detector)))
    return {
        "symbols": len(symbols),
        "peak_delay_ps": delays[peak] * 1e12,
        "main_mv": cursors[peak, PRE] * 1e3,
        "h1_mv": cursors[peak, PRE + 1] * 1e3,
        "hm1_mv": cursors[peak, PRE - 1] * 1e3,
        "h1_over_main": cursors[peak, PRE + 1] / cursors[peak, PRE],
        "eye_mv": heights[centre] * 1e3,
        "eye_centre_ps": delays[centre] * 1e12,
        "eye_to_peak_ps": (delays[centre] - delays[peak]) * 1e12,
        "eye_to_crossings_ps": (delays[centre] - detector) * 1e12,
        "peak_eye_mv": heights[peak] * 1e3,
        "crossings_eye_mv": heights[locked] * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="cursor fit and eye of the CTLE output of bench/fe_pulse.sp")
    parser.add_argument("run_dir", nargs="?", help="run folder holding fe_pulse.dat (default $SIGNOFF_DIR)")
    parser.add_argument("--transmitter", action="store_true", help="print the deck's transmitter lines")
    args = parser.parse_args(argv)
    if args.transmitter:
        sys.stdout.write(transmitter_lines())
        return 0
    run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("pulse_fit: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        t, waves = measure.read_wrdata(Path(run_dir) / "fe_pulse.dat", ["ctle"])
        result = analyse(t, waves["ctle"], sent_symbols(), T_START)
    except ValueError as failure:
        print(f"pulse_fit: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
