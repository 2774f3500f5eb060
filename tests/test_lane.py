import re

import numpy as np
import pytest

from klorx import deck, lane
from klorx.deck import SimulationError, check_corners, clock_source, code_bits, split_subckts
from klorx.lane import (CLOCK_START, UI, WORD, control_drift_ui, decided_bits, eye_scan, hold_release, lane_stop,
                        model_agreement, preset_lines, reference_phase, sampled_eye, solve_preset, source_corners,
                        term_bits,
                        words_in_order)
from klorx.measure import compare_words, crossing_times
from klorx.prbs import gray_symbols, msb_lsb, prbs7
from klorx.txsource import pwl_points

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
    assert term_bits(12) == [0, 0, 1, 1, 0]
    assert term_bits(18) == [0, 1, 0, 0, 1]
    assert term_bits(0) == [0] * 5
    assert term_bits(31) == [1] * 5


@pytest.mark.parametrize("code", [-1, 32])
def test_term_bits_out_of_range(code):
    with pytest.raises(ValueError):
        term_bits(code)


# MODEL AND LOGIC
PARAMS = "tests/cases/model_params.json"
GOOD_BRINGUP = {"status": "ok", "error_code": 0, "term_code": 12, "thr_codes": [-65, -2, 61], "pd_trim": -3,
                "kick_code": 61, "cycles": 5135}


def fake_setup(tmp_path):
    class Fake:
        run_dir = tmp_path
    return Fake()


def test_model_codes_passes_the_logic_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.logic_run, "run_bringup", lambda path, work: dict(GOOD_BRINGUP))
    params, bringup = lane.model_codes(fake_setup(tmp_path), PARAMS)
    assert bringup["thr_codes"] == [-65, -2, 61]
    assert bringup["pd_trim"] == -3
    assert (tmp_path / "blocks.json").is_file()
    assert params["term_code"] == 12


@pytest.mark.parametrize("change", [{"status": "kick_calibration", "error_code": 3}, {"status": None},
                                    {"pd_trim": None}])
def test_model_codes_failed_bringup(tmp_path, monkeypatch, change):
    result = dict(GOOD_BRINGUP, **change)
    result = {key: value for key, value in result.items() if value is not None}
    monkeypatch.setattr(lane.logic_run, "run_bringup", lambda path, work: result)
    with pytest.raises(SimulationError):
        lane.model_codes(fake_setup(tmp_path), PARAMS)


def test_model_codes_logic_error(tmp_path, monkeypatch):
    def broken(path, work):
        raise lane.logic_run.LogicError("the bring-up run did not finish")
    monkeypatch.setattr(lane.logic_run, "run_bringup", broken)
    with pytest.raises(SimulationError):
        lane.model_codes(fake_setup(tmp_path), PARAMS)


def test_model_codes_garbled_params(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.logic_run, "run_bringup", lambda path, work: dict(GOOD_BRINGUP))
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "typ"')
    with pytest.raises(ValueError):
        lane.model_codes(fake_setup(tmp_path), bad)


# INTEGRATOR PRESET
def test_preset_lines():
    line = preset_lines("xdut.xcp", 1.7, 0.1)
    values = dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    assert line.startswith(".ic ")
    assert float(values["xdut.xcp.intp"]) == pytest.approx(1.75)
    assert float(values["xdut.xcp.intn"]) == pytest.approx(1.65)
    # both plates of each capacitor, the p side on xc1
    assert float(values["xdut.xcp.xint.xc1.1"]) == pytest.approx(1.75)
    assert float(values["xdut.xcp.xint.xc2.1"]) == pytest.approx(1.65)
    assert float(values["xdut.xcp.xpoles.midn"]) == pytest.approx(1.65)
    assert float(values["xdut.xcp.polen"]) == pytest.approx(1.65)
    assert len(values) == 10


def responses(start, steps, gain, offset):
    """Differential voltage reached by each copy of a linear integrator."""
    return [gain * (start + step) + offset for step in steps]


@pytest.mark.parametrize("gain", [1.0, 0.85, 0.97])
def test_solve_preset(gain):
    start = 0.02
    steps = lane.PRESET_STEPS
    found = solve_preset(start, steps, responses(start, steps, gain, -0.004), 0.05)
    assert gain * found["differential"] - 0.004 == pytest.approx(0.05, abs=1e-9)
    assert found["common"] == 0.0


def test_solve_preset_swapped_copies():
    # the copies' results in the wrong order give a negative slope, which must not pass
    reached = responses(0.02, lane.PRESET_STEPS, 1.0, 0.0)
    with pytest.raises(SimulationError):
        solve_preset(0.02, lane.PRESET_STEPS, [reached[1], reached[0]], 0.05)


@pytest.mark.parametrize("reached", [[0.0, 0.01], [0.0], [0.0, float("nan")], [0.0, 0.05, 0.1]])
def test_solve_preset_garbled(reached):
    with pytest.raises(SimulationError):
        solve_preset(0.0, lane.PRESET_STEPS, reached, 0.0)


def test_hold_release():
    settings = {"t_start": 4e-9, "centre_delay": 660e-12}
    assert hold_release(settings) == pytest.approx(4e-9 + 660e-12 + 2 * UI, abs=1e-15)


def test_hold_release_lands_on_the_step_grid():
    # 4.8665 ns, off the grid, stopped the fast lane with 'Timestep too small'
    settings = {"t_start": 4e-9, "centre_delay": 666.5e-12}
    assert hold_release(settings) == pytest.approx(4.8675e-9, abs=1e-16)


def test_source_corners_stay_off_the_step_ladder():
    settings = {"symbols": gray_symbols(prbs7(40)).tolist(), "t_start": 4e-9, "centre_delay": 666.5e-12,
                "reference_delay": reference_phase(PATH_DELAY, 4.6613e-9)}
    check_corners(source_corners(settings, 9e-9))
    settings["reference_delay"] += 0.7e-12
    with pytest.raises(ValueError):
        check_corners(source_corners(settings, 9e-9))


# MODEL AGREEMENT AND CONTROL
def test_model_agreement():
    assert model_agreement(120.0, 100.0) == pytest.approx(20.0)
    assert model_agreement(80.0, 100.0) == pytest.approx(20.0)
    # the lane's eye is the reference, so the two orders differ
    assert model_agreement(100.0, 120.0) == pytest.approx(100 * 20 / 120)
    assert model_agreement(100.0, 50.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model_mv, lane_mv", [(100.0, 0.0), (100.0, -5.0), (float("nan"), 100.0),
                                               (100.0, float("inf"))])
def test_model_agreement_rejects(model_mv, lane_mv):
    with pytest.raises(SimulationError):
        model_agreement(model_mv, lane_mv)


def test_control_drift_ui():
    t = np.linspace(0, 8e-9, 8001)
    # 10 mV over the window at 4 UI per volt, first word centred 0.4 ns, last 7.6 ns
    control = 0.02 + 10e-3 * t / 8e-9
    drift = control_drift_ui(t, control, 0.0, 8e-9, 4.0)
    assert drift == pytest.approx(4.0 * 10e-3 * 7.2 / 8, rel=1e-3)
    assert control_drift_ui(t, control[::-1], 0.0, 8e-9, 4.0) == pytest.approx(-drift, rel=1e-3)
    assert control_drift_ui(t, np.full_like(t, 0.3), 0.0, 8e-9, 4.0) == pytest.approx(0.0, abs=1e-12)


def test_control_drift_ui_short_window():
    t = np.linspace(0, 8e-9, 8001)
    with pytest.raises(SimulationError):
        control_drift_ui(t, np.zeros_like(t), 0.0, 1e-9, 4.0)


# REFERENCE CLOCK
def clock_points(text, name, side):
    found = re.search(rf"^b{name}{side} {name}_v{side} 0 v = pwl\(time, (.*)\)$", text, re.M)
    numbers = np.array(found.group(1).split(","), dtype=float)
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
    assert np.interp(delay + deck.CLOCK_RAMP / 2, t, vp) == pytest.approx(0.3)
    assert np.ptp(vp - vn) == pytest.approx(deck.CLOCK_VPPD)

    rising = crossing_times(t, vp, 0.0, rising=True)
    falling = crossing_times(t, vp, 0.0, rising=False)
    count = int((stop - delay) / UI)
    assert np.allclose(rising, delay + UI * np.arange(1, count + 1), rtol=0, atol=0.01e-12)
    assert np.allclose(falling, delay + UI * (np.arange(count + 1) + 0.5), rtol=0, atol=0.01e-12)
    assert max(rising.max(), falling.max()) < stop
    # held after the last corner
    assert t[-1] > stop and vp[-1] == vp[-2]


def test_pwl_source_refuses_bad_corners():
    with pytest.raises(ValueError):
        deck.pwl_source("x", "a", [(1e-9, 0.0), (2e-9, 1.0)])
    with pytest.raises(ValueError):
        deck.pwl_source("x", "a", [(0.0, 0.0), (2e-9, 1.0), (2e-9, 0.0)])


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
    # staggered slots give no shared phase to fall back on
    t, waves = demux_waves(300e-12, UI)
    waves["l5"] = np.full_like(t, -0.2)
    with pytest.raises(SimulationError):
        words_in_order(t, waves, 1e-9, t[-1] - PERIOD / 2)


def test_words_in_order_quiet_slot_together():
    # slots that switch together lend their phase to one that holds a level, as in a short run
    t, waves = demux_waves(120e-12, 0.0)
    msb_sent, lsb_sent = msb_lsb(SYMBOLS)
    quiet = waves["l5"].copy()
    waves["l5"] = np.full_like(t, 0.2)
    msb, lsb = words_in_order(t, waves, 1e-9, t[-1] - PERIOD / 2)
    assert np.all(lsb[5] == 1)
    errors, bits, offset = compare_words(msb, lsb, SYMBOLS)
    assert errors == int(np.sum(lsb_sent[offset + 5::WORD][:len(lsb[5])] == 0))

    # one crossing in the window is no phase of its own either
    waves["l5"] = np.where(t < 6e-9, -0.2, 0.2)
    msb, lsb = words_in_order(t, waves, 1e-9, t[-1] - PERIOD / 2)
    assert lsb[5][0] == 0 and lsb[5][-1] == 1 and np.all(np.diff(lsb[5]) >= 0)
    waves["l5"] = quiet
    reference, _ = words_in_order(t, waves, 1e-9, t[-1] - PERIOD / 2)
    assert all(np.array_equal(a, b) for a, b in zip(reference, msb))


def test_words_in_order_nothing_toggles():
    t, waves = demux_waves(120e-12, 0.0)
    for name in waves:
        waves[name] = np.full_like(t, 0.2)
    with pytest.raises(SimulationError):
        words_in_order(t, waves, 1e-9, t[-1] - PERIOD / 2)


# EYE SCAN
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


@pytest.mark.parametrize("wanted, expected", [(1.055e-9, 95e-12), (1.065e-9, 5e-12)])
def test_reference_phase_wraps(wanted, expected):
    reference = reference_phase(PATH_DELAY, wanted)
    assert reference == pytest.approx(CLOCK_START + expected, abs=1e-16)
    # the slicers' instant lands on the wanted time modulo one UI
    assert ((reference + PATH_DELAY - wanted) / UI) == pytest.approx(
        round((reference + PATH_DELAY - wanted) / UI), abs=1e-6)


def test_reference_phase_lands_on_the_step_grid():
    reference = reference_phase(PATH_DELAY, 1.0561e-9)
    assert reference == pytest.approx(CLOCK_START + 95e-12, abs=1e-16)


def test_reference_starts_on_a_whole_ui():
    assert CLOCK_START / UI == pytest.approx(round(CLOCK_START / UI), abs=1e-9)


@pytest.mark.parametrize("path_delay", [-1e-12, float("nan"), 0.0])
def test_reference_phase_rejects(path_delay):
    with pytest.raises(SimulationError):
        reference_phase(path_delay, 1.2e-9)


# LENGTH OF THE RUN
def test_lane_stop():
    # lead and settling UI, 64 compared symbols and one word, then half a word and one UI
    settings = {"t_start": 4e-9, "centre_delay": 640e-12}
    lead = lane.LEAD_SYMBOLS + lane.SETTLE_UI
    assert lane_stop(settings) == pytest.approx(4e-9 + 640e-12 + (lead + 72 + 4 + 1) * UI, abs=1e-15)
    later = dict(settings, centre_delay=740e-12)
    assert lane_stop(later) - lane_stop(settings) == pytest.approx(UI, abs=1e-15)


def test_lane_symbols_keep_the_compared_stretch(monkeypatch):
    prbs = gray_symbols(prbs7(2 * 200))
    for settle in (lane.SETTLE_UI, 40):
        monkeypatch.setattr(lane, "SETTLE_UI", settle)
        symbols = lane.lane_symbols()
        settled = lane.LEAD_SYMBOLS + settle
        assert np.array_equal(symbols[settled:settled + 84], prbs[lane.SETTLED_SYMBOL:lane.SETTLED_SYMBOL + 84])
        assert len(symbols) == settled + lane.COMPARED_SYMBOLS + lane.TRAILING_SYMBOLS


def test_lane_symbols_cover_the_run():
    settings = {"t_start": 4e-9, "centre_delay": 700e-12}
    # the last symbol sent reaches the slicers after the run ends
    last = settings["t_start"] + len(lane.lane_symbols()) * UI + settings["centre_delay"]
    assert last > lane_stop(settings)


def test_lane_symbols_refuse_a_late_start(monkeypatch):
    monkeypatch.setattr(lane, "SETTLE_UI", lane.SETTLED_SYMBOL)
    with pytest.raises(ValueError):
        lane.lane_symbols()


def test_transmitter_follows_txsource():
    symbols = gray_symbols(prbs7(60))
    text = lane.transmitter(symbols, 4e-9, 2.0)
    assert "rtxp tx_vp tx_rp 50" in text and "ctxp tx_rp txp 1e-08 ic=-2" in text
    assert "rtxn tx_vn tx_rn 50" in text and "ctxn tx_rn txn 1e-08 ic=-2" in text
    corners = pwl_points(symbols, 4e-9)
    for side, sign in (("p", 1), ("n", -1)):
        t, v = clock_points(text, "tx", side)
        assert np.allclose(t[:-1], corners[:, 0], rtol=0, atol=1e-18)
        assert np.allclose(v[:-1], sign * corners[:, 1] / 2, rtol=0, atol=1e-9)
        assert v[-1] == v[-2]
