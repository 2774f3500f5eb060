from pathlib import Path

import numpy as np

from klorx.prbs import check_symbols, msb_lsb

LEVELS = (-3, -1, 1, 3)


# NGSPICE OUTPUT
def read_wrdata(path, columns):
    """Reads an ngspice wrdata file written without wr_singlescale or wr_vecnames.

    columns names the vectors in the order they were written. Every vector
    comes as a pair (scale, value), and the scales of a row must agree.
    Returns (scale, {name: values}).
    """
    names = list(columns)
    if not names:
        raise ValueError("no columns named")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    scale = table[:, 0]
    if not np.allclose(table[:, 0::2], scale[:, None], rtol=1e-9, atol=0):
        raise ValueError(f"{path}: scale columns disagree")
    return scale, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


# WAVEFORMS
def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be equal 1-D arrays of two or more points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def crossing_times(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, linearly interpolated."""
    t, v = check_waveform(t, v)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    t, v = check_waveform(t, v)
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("sampling time outside the waveform")
    return np.interp(times, t, v)


def time_average(t, v, start, stop):
    """Mean of v over [start, stop], weighted by time because ngspice steps are uneven."""
    t, v = check_waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("averaging window outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return np.trapezoid(np.interp(grid, t, v), grid) / (stop - start)


# BIT COMPARISON
def compare_words(msb_streams, lsb_streams, sent_symbols, word=8):
    """Bit errors of the demultiplexed Gray bits against the symbols sent.

    Slot k of each stream list holds symbol word * m + k of word m. Only whole
    words are compared, and every offset into sent_symbols at which all of them
    fit is tried. Returns (errors, bits_compared, offset) at the offset with
    the fewest errors.
    """
    if len(msb_streams) != word or len(lsb_streams) != word:
        raise ValueError(f"need {word} MSB and {word} LSB streams")
    streams = [np.asarray(s) for s in list(msb_streams) + list(lsb_streams)]
    for stream in streams:
        if stream.ndim != 1 or not np.isin(stream, (0, 1)).all():
            raise ValueError("streams must hold bits 0 or 1")
    words = min(len(s) for s in streams)
    if words == 0:
        raise ValueError("no whole word received")

    received_msb = np.stack([s[:words] for s in streams[:word]], axis=1).ravel()
    received_lsb = np.stack([s[:words] for s in streams[word:]], axis=1).ravel()
    sent_msb, sent_lsb = msb_lsb(sent_symbols)
    count = words * word
    if len(sent_msb) < count:
        raise ValueError("fewer symbols sent than received")

    best = None
    for offset in range(len(sent_msb) - count + 1):
        errors = (int(np.sum(received_msb != sent_msb[offset:offset + count]))
                  + int(np.sum(received_lsb != sent_lsb[offset:offset + count])))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best[0], 2 * count, best[1]


# EYE
def eye_heights(samples, levels):
    """Heights of the lower, middle and upper eyes from samples at the sent levels.

    Returns ((lower, middle, upper), smallest). A closed eye is negative.
    """
    samples = np.asarray(samples, dtype=float)
    levels = check_symbols(levels)
    if samples.shape != levels.shape or samples.ndim != 1:
        raise ValueError("samples and levels must be equal 1-D arrays")
    groups = []
    for level in LEVELS:
        group = samples[levels == level]
        if len(group) == 0:
            raise ValueError(f"no sample at level {level}")
        groups.append(group)
    heights = tuple(float(groups[i + 1].min() - groups[i].max()) for i in range(3))
    return heights, min(heights)


# ENERGY
def energy_pj_per_bit(supplies, bit_rate):
    """Energy per bit from (mean current, voltage, count) of every supply.

    The current's sign is dropped, since ngspice reports the current into a
    source's positive terminal. count covers replicated blocks.
    """
    if bit_rate <= 0:
        raise ValueError("bit rate must be positive")
    total = 0.0
    for entry in supplies:
        current, voltage, count = entry
        if voltage <= 0 or count < 0:
            raise ValueError(f"bad supply entry {entry}")
        total += abs(current) * voltage * count
    return total / bit_rate * 1e12
