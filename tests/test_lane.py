import re

import numpy as np
import pytest

from klorx import lane
from klorx.lane import (UI, WORD, SimulationError, clock_source, code_bits, decided_bits, eye_scan,
                        level_means, reference_phase, sampled_eye, split_subckts, term_bits,
                        threshold_codes, words_in_order)
from klorx.measure import compare_words, crossing_times
from klorx.prbs import gray_symbols, msb_lsb, prbs7

PERIOD = WORD * UI
SWING = 0.2
VALUES = {-3: -0.31, -1: -0.09, 1: 0.12, 3: 0.29}   # smallest eye is the upper one, 0.17 V


def steps(values, first_edge, period, ramp, jitter=None):
    """Corner points of a waveform holding values[i] from first_edge + i * period, edges centred there."""
    edges = first_edge + period * np.arange(len(values) + 1)
    if jitter is not None:
        edges = edges + jitter
    t = [0.0]
    v = [values[0]]
    for i in range(1, len(values)):
        t += [edges[i] - ramp / 2, edges[i] + ramp / 2]
        v += [values[i - 1], values[i]]
    t.append(edges[-1])
    v.append(values[-1])
    return np.array(t), np.array(v, dtype=float)


# NETLIST PIECES
DECK = """* cells
.param w=1u
.SUBCKT Bias iref vbn vcc vee
q1 vbn vbn vee npn13G2
.ENDS bias
* between
.subckt term inp inn b0 b1 vcc vdd vee
r1 inp inn 100
+ m=1
.ends
.end
"""


def test_split_subckts():
    parts = split_subckts(DECK)
    assert set(parts) == {"", "bias", "term"}
    assert parts["bias"] == ".SUBCKT Bias iref vbn vcc vee\nq1 vbn vbn vee npn13G2\n.ENDS bias\n"
    assert parts["term"].splitlines() == [".subckt term inp inn b0 b1 vcc vdd vee",
                                          "r1 inp inn 100", "+ m=1", ".ends"]
    assert parts[""] == "* cells\n.param w=1u\n* between\n.end\n"


@pytest.mark.parametrize("text", [
    ".subckt bias a b\nq1 a a b npn13G2\n.subckt term c d\nr1 c d 100\n.ends\n",
    ".subckt\nr1 a b 1\n.ends\n",
])
def test_split_subckts_garbled(text):
    with pytest.raises(ValueError):
        split_subckts(text)


# CONTROL BITS
def test_code_bits_lsb_first():
    assert code_bits(5, 8) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert code_bits(-6, 8) == [0, 1, 0, 1, 1, 1, 1, 1]
    assert code_bits(-128, 8) == [0] * 7 + [1]
    assert code_bits(127, 8) == [1] * 7 + [0]
    for code in range(-128, 128):
        bits = code_bits(code, 8)
        assert sum(bit << k for k, bit in enumerate(bits)) - (bits[7] << 8) == code


@pytest.mark.parametrize("code", [128, -129, 300])
def test_code_bits_out_of_range(code):
    with pytest.raises(ValueError):
        code_bits(code, 8)


def test_term_bits():
    assert term_bits("typ") == [0, 0, 1, 1, 0]
    assert term_bits("slow") == [0, 1, 0, 0, 1]
    assert term_bits("fast") == [0, 0, 0, 1, 0]
    assert term_bits("slow_cold") == [1, 0, 0, 0, 1]


def test_term_bits_unknown_corner():
    with pytest.raises((ValueError, SimulationError)):
        term_bits("ff")


# REFERENCE CLOCK
def clock_points(text, name, side):
    found = re.search(rf"^v{name}{side} {name}_v{side} 0 pwl\((.*)\)$", text, re.M)
    numbers = np.array(found.group(1).split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_clock_source():
    delay = 0.23e-9
    stop = 1.5e-9
    text = clock_source("ck", "clkp", "clkn", delay, stop, 2.0)
    assert "rckp ck_vp ck_rp 50" in text and "cckp ck_rp clkp 10n ic=-2" in text
    assert "rckn ck_vn ck_rn 50" in text and "cckn ck_rn clkn 10n ic=-2" in text

    t, vp = clock_points(text, "ck", "p")
    tn, vn = clock_points(text, "ck", "n")
    assert np.array_equal(t, tn) and np.allclose(vn, -vp)
    assert np.all(np.diff(t) > 0)

    # mid level until the delay, then up
    assert np.all(vp[t <= delay] == 0)
    assert np.interp(delay + lane.CLOCK_RAMP / 2, t, vp) == pytest.approx(0.3)
    assert np.ptp(vp - vn) == pytest.approx(lane.CLOCK_VPPD)

    rising = crossing_times(t, vp, 0.0, rising=True)
    falling = crossing_times(t, vp, 0.0, rising=False)
    count = int((stop - delay) / UI)
    assert np.allclose(rising, delay + UI * np.arange(1, count + 1), rtol=0, atol=0.01e-12)
    assert np.allclose(falling, delay + UI * (np.arange(count + 1) + 0.5), rtol=0, atol=0.01e-12)
    assert max(rising.max(), falling.max()) < stop


@pytest.mark.parametrize("delay, stop", [(-20e-12, 1.5e-9), (0.2e-9, 0.1e-9)])
def test_clock_source_bad_times(delay, stop):
    with pytest.raises(ValueError):
        clock_source("ck", "clkp", "clkn", delay, stop, 2.0)


# DEMULTIPLEXER OUTPUTS
BITS = prbs7(40)


def test_decided_bits_mid_bit():
    boundary = 230e-12
    t, v = steps(SWING * (2 * BITS - 1), boundary, PERIOD, 60e-12)
    times, bits = decided_bits(t, v, 2e-9, 20e-9)

    expected = np.arange(2.23e-9, 20e-9, PERIOD)
    assert np.allclose(times, expected, rtol=0, atol=0.5e-12)
    index = np.floor((times - boundary) / PERIOD).astype(int)
    assert np.array_equal(bits, BITS[index])


def test_decided_bits_wraps_phase():
    # Edges alternate 8 ps either side of the period wrap, where a plain mean of their phase would
    # sample on the edges.
    jitter = np.where(np.arange(len(BITS) + 1) % 2, 8e-12, -8e-12)
    t, v = steps(SWING * (2 * BITS - 1), 0.0, PERIOD, 20e-12, jitter)
    times, bits = decided_bits(t, v, 2e-9, 20e-9)
    assert np.allclose(times % PERIOD, PERIOD / 2, rtol=0, atol=8e-12)
    assert np.array_equal(bits, BITS[np.floor(times / PERIOD).astype(int)])


def test_decided_bits_inverted_output():
    t, v = steps(SWING * (2 * BITS - 1), 230e-12, PERIOD, 60e-12)
    _, bits = decided_bits(t, v, 2e-9, 20e-9)
    _, inverted = decided_bits(t, -v, 2e-9, 20e-9)
    assert np.array_equal(inverted, 1 - bits)


def test_decided_bits_stuck_output():
    t = np.linspace(0, 20e-9, 101)
    with pytest.raises(SimulationError):
        decided_bits(t, np.full_like(t, 0.2), 2e-9, 18e-9)
    one_edge = np.where(t < 5e-9, -0.2, 0.2)
    with pytest.raises(SimulationError):
        decided_bits(t, one_edge, 2e-9, 18e-9)


SYMBOLS = gray_symbols(prbs7(2 * 160))


def demux_waves(first_boundary, stagger, lsb_skew=0.0, words=20):
    """Sixteen outputs, slot k holding symbol WORD * j + k over one word from its own boundary."""
    msb, lsb = msb_lsb(SYMBOLS)
    t = np.arange(0, first_boundary + (words + 1) * PERIOD, 1e-12)
    waves = {}
    for name, bits, skew in (("m", msb, 0.0), ("l", lsb, lsb_skew)):
        for k in range(WORD):
            slot = bits[k::WORD][:words]
            corners = steps(SWING * (2 * slot - 1), first_boundary + k * stagger + skew, PERIOD, 40e-12)
            waves[f"{name}{k}"] = np.interp(t, *corners)
    return t, waves


# staggered slots, then slots that switch together as in demux8
@pytest.mark.parametrize("first_boundary, stagger, lsb_skew", [
    (300e-12, UI, 0.0),
    (120e-12, 0.0, 0.0),
    (120e-12, 0.0, 3e-12),
    (120e-12, 0.0, -3e-12),
    (0.25e-12, 0.0, -0.5e-12),
])
def test_words_in_order(first_boundary, stagger, lsb_skew):
    t, waves = demux_waves(first_boundary, stagger, lsb_skew)
    msb, lsb = words_in_order(t, waves, 1e-9, t[-1] - PERIOD / 2)

    count = len(msb[0])
    assert count >= 10
    assert all(len(stream) == count for stream in msb + lsb)
    errors, bits, offset = compare_words(msb, lsb, SYMBOLS)
    assert (errors, bits) == (0, 2 * WORD * count)

    # whole words from the first one after start
    first_word = offset // WORD
    assert offset % WORD == 0 and first_word in (1, 2)
    sent_msb, sent_lsb = msb_lsb(SYMBOLS)
    for k in range(WORD):
        index = WORD * (first_word + np.arange(count)) + k
        assert np.array_equal(msb[k], sent_msb[index])
        assert np.array_equal(lsb[k], sent_lsb[index])


def test_words_in_order_stuck_slot():
    t, waves = demux_waves(300e-12, UI)
    waves["l5"] = np.full_like(t, -0.2)
    with pytest.raises(SimulationError):
        words_in_order(t, waves, 1e-9, t[-1] - PERIOD / 2)


# EYE CENTRE AND LEVELS
T_START = 0.5e-9
ARRIVAL = 370e-12       # transmitter symbol start to receiver symbol start
EYE_SYMBOLS = SYMBOLS[:60]
SMALLEST = 0.17


def pam4_wave(symbols=EYE_SYMBOLS):
    levels = np.array([VALUES[s] for s in symbols])
    return steps(levels, T_START + ARRIVAL, UI, 40e-12)


def test_eye_scan_known_delay():
    t, v = pam4_wave()
    # garbage ahead of the first symbol measured must not count
    v = np.where(t < T_START + ARRIVAL + 10 * UI, 5.0, v)
    centre = ARRIVAL + UI / 2
    heights = eye_scan(t, v, EYE_SYMBOLS, T_START, 12, [centre, centre + UI, ARRIVAL, centre - 25e-12])
    assert heights[0] == pytest.approx(SMALLEST, abs=1e-9)
    assert heights[1] < 0
    assert heights[2] < 0
    assert 0 < heights[3] < SMALLEST


def test_eye_scan_peak():
    t, v = pam4_wave()
    delays = np.arange(0, 1e-9, 1e-12)
    heights = eye_scan(t, v, EYE_SYMBOLS, T_START, 12, delays)
    best = delays[int(np.argmax(heights))]
    assert ARRIVAL + 20e-12 - 0.5e-12 <= best <= ARRIVAL + 80e-12
    assert heights.max() == pytest.approx(SMALLEST, abs=1e-9)


def test_eye_scan_past_the_end():
    t, v = pam4_wave()
    heights = eye_scan(t, v, EYE_SYMBOLS, T_START, 12, [ARRIVAL + UI / 2, 5.5e-9])
    assert heights[0] == pytest.approx(SMALLEST, abs=1e-9)
    assert heights[1] == -np.inf


def test_eye_scan_mismatched_waveform():
    t, v = pam4_wave()
    with pytest.raises(ValueError):
        eye_scan(t, v[:-1], EYE_SYMBOLS, T_START, 12, [ARRIVAL + UI / 2])


def test_eye_scan_garbled_symbols():
    t, v = pam4_wave()
    bits = (EYE_SYMBOLS > 0).astype(int)
    with pytest.raises((ValueError, SimulationError)):
        eye_scan(t, v, bits, T_START, 12, [ARRIVAL + UI / 2, ARRIVAL])


def test_level_means():
    t, v = pam4_wave()
    levels = level_means(t, v, EYE_SYMBOLS, T_START, 12, ARRIVAL + UI / 2)
    assert set(levels) == {-3, -1, 1, 3}
    for level, value in VALUES.items():
        assert levels[level] == pytest.approx(value, abs=1e-9)


def test_level_means_mismatched_waveform():
    t, v = pam4_wave()
    with pytest.raises(ValueError):
        level_means(t[:-1], v, EYE_SYMBOLS, T_START, 12, ARRIVAL + UI / 2)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_level_means_missing_level():
    symbols = np.where(EYE_SYMBOLS == 3, 1, EYE_SYMBOLS)
    t, v = pam4_wave(symbols)
    with pytest.raises(ValueError):
        level_means(t, v, symbols, T_START, 12, ARRIVAL + UI / 2)


def test_threshold_codes():
    assert threshold_codes({-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}, 2.5e-3) == [-80, 0, 80]
    # (-0.31 - 0.09) / 2, (-0.09 + 0.12) / 2 and (0.12 + 0.29) / 2 in 2.5 mV steps
    assert threshold_codes(VALUES, 2.5e-3) == [-80, 6, 82]
    # a step twice as large halves every code
    assert threshold_codes({-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}, 5e-3) == [-40, 0, 40]


def test_threshold_codes_nan_level():
    with pytest.raises(ValueError):
        threshold_codes({-3: -0.3, -1: -0.1, 1: 0.1, 3: float("nan")}, 2.5e-3)


def test_threshold_codes_levels_out_of_order():
    with pytest.raises(ValueError):
        threshold_codes({-3: -0.3, -1: 0.1, 1: -0.1, 3: 0.3}, 2.5e-3)


# SAMPLED EYE
CENTRE_DELAY = 420e-12


def sampled(true_shift, count=40, first_edge=20):
    edges = T_START + CENTRE_DELAY + (first_edge + np.arange(count)) * UI + 3e-12
    samples = np.array([VALUES[s] for s in SYMBOLS[np.arange(count) + true_shift]])
    return samples, edges


@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_sampled_eye_alignment(offset):
    samples, edges = sampled(20 + offset)
    smallest, shift = sampled_eye(samples, edges, SYMBOLS, T_START, CENTRE_DELAY)
    assert shift == 20 + offset
    assert smallest == pytest.approx(SMALLEST, abs=1e-9)


def test_sampled_eye_no_alignment():
    samples, edges = sampled(20)
    with pytest.raises(SimulationError):
        sampled_eye(samples, edges, SYMBOLS[:30], T_START, CENTRE_DELAY)
    with pytest.raises(SimulationError):
        sampled_eye(samples[:-1], edges, SYMBOLS, T_START, CENTRE_DELAY)


# REFERENCE PHASE
PATH_DELAY = 60e-12


@pytest.mark.parametrize("wanted, expected", [(1.055e-9, 295e-12), (1.065e-9, 205e-12)])
def test_reference_phase_wraps(wanted, expected):
    reference = reference_phase(PATH_DELAY, wanted)
    assert reference == pytest.approx(expected, abs=1e-16)
    # the slicers' instant lands on the wanted time modulo one UI
    assert ((reference + PATH_DELAY - wanted) / UI) == pytest.approx(
        round((reference + PATH_DELAY - wanted) / UI), abs=1e-6)


@pytest.mark.parametrize("path_delay", [-1e-12, float("nan"), 0.0])
def test_reference_phase_rejects(path_delay):
    with pytest.raises(SimulationError):
        reference_phase(path_delay, 1.2e-9)
