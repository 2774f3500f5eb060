import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from klorx import blocks  # noqa: E402
from klorx import blocks_decks as decks  # noqa: E402
from klorx.blocks_reduce import (aperture, bracketing_pair, circular_phase, ctle_levels, dac_step,  # noqa: E402
                                 detector_pattern, duty_cycle, high_share, latch_threshold, matched_delay,
                                 narrowest_phase, null_and_gain, parse_echoes, phase_passes, pulse_widths,
                                 quiet_window, stage_delay_sum, transition_density, two_poles, window_charge)
from klorx.deck import UI, SimulationError  # noqa: E402
from klorx.prbs import msb_lsb  # noqa: E402

EXAMPLE = Path(__file__).resolve().parent / "cases/params_example.json"


# PARAMETER FILES
def example():
    return json.loads(EXAMPLE.read_text())


def test_example_has_every_key(tmp_path):
    params = blocks.load(EXAMPLE)
    assert set(params) == blocks.KEYS
    blocks.save(params, tmp_path / "copy.json")
    assert blocks.load(tmp_path / "copy.json") == params


@pytest.mark.parametrize("change", [
    lambda p: p.pop("pd_null_ui"),
    lambda p: p.update(pd_gain_a_per_ui=float("nan")),
    lambda p: p.update(slicer_offset_v=[0.001, 0.002]),
    lambda p: p.update(ctle_h_im=p["ctle_h_im"][:-1]),
    lambda p: p.update(term_flip_code=32),
    lambda p: p.update(term_flip_source="guess"),
    lambda p: p.update(pd_trim_present=True),
    lambda p: p.update(pd_trim_ui_per_code=0.01),
    lambda p: p.update(extra=1.0),
    lambda p: p.update(ps_kick_s="52 ps"),
    lambda p: p.pop("slicer_memory_v"),
    lambda p: p.update(slicer_memory_v=[0.009, 0.009]),
    lambda p: p.update(slicer_memory_v=[0.009, None, 0.009]),
    lambda p: p.update(slicer_memory_v=0.009),
    lambda p: p.update(headroom={"clk_div2": [0.5]}),
    lambda p: p.update(headroom={"clk_div2": [0.5, float("nan")]}),
    lambda p: p.update(headroom={"clk_div2": "0.5 0.3"}),
])
def test_garbled_parameters_fail(change):
    params = example()
    change(params)
    with pytest.raises(ValueError):
        blocks.check_params(params)


def test_headroom_is_printed_by_family():
    params = example()
    assert blocks.headroom_figures(params) == {}
    params["headroom"] = {"pd_latch": [0.57, 0.33], "clk_div2": [0.4, 0.31]}
    blocks.check_params(params)
    assert blocks.headroom_figures(params) == {
        "tail_vbc_clk_div2_v": 0.4, "tail_vce_clk_div2_v": 0.31,
        "tail_vbc_pd_latch_v": 0.57, "tail_vce_pd_latch_v": 0.33}


def test_load_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        blocks.load(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        blocks.load(path)


# NGSPICE LOGS
LOG = "Circuit: * test\nterm_flip_code = 12\nctle_noise_v_rms = 1.25E-03\nohm_3 = 4.1e1 \n"


def test_parse_echoes_known():
    values = parse_echoes(LOG, ["term_flip_code", "ctle_noise_v_rms", "ohm_3"])
    assert values == {"term_flip_code": 12.0, "ctle_noise_v_rms": 1.25e-3, "ohm_3": 41.0}


@pytest.mark.parametrize("text", [
    "term_flip_code = 12\n",                          # other name missing
    LOG + "ctle_noise_v_rms = 2e-3\n",                # printed twice
    "ctle_noise_v_rms = abc\n",                       # not a number
    "ctle_noise_v_rms = nan\n",                       # not finite
    "",                                               # empty log
])
def test_parse_echoes_garbled(text):
    with pytest.raises(SimulationError):
        parse_echoes(text, ["ctle_noise_v_rms"])


# FRONT END
LEVELS_IN = [-0.4, -0.4 / 3, 0.4 / 3, 0.4]


def test_ctle_levels_linear_and_compressed():
    x = np.linspace(-0.6, 0.6, 121)
    out, compression = ctle_levels(x, 0.5 * x, LEVELS_IN)
    assert out == pytest.approx([-0.2, -0.2 / 3, 0.2 / 3, 0.2])
    assert compression == pytest.approx(0.0, abs=1e-9)
    out, compression = ctle_levels(x, np.tanh(2 * x), LEVELS_IN)
    expected = 1 - (2 * np.tanh(0.8)) / (3 * 2 * np.tanh(0.8 / 3))
    assert compression == pytest.approx(expected, rel=1e-2)
    assert compression > 0.05


@pytest.mark.parametrize("x, y, levels", [
    (np.linspace(-0.6, 0.6, 25), -0.5 * np.linspace(-0.6, 0.6, 25), LEVELS_IN),   # inverting
    (np.linspace(-0.3, 0.3, 25), 0.5 * np.linspace(-0.3, 0.3, 25), LEVELS_IN),    # sweep too short
    (np.linspace(0.6, -0.6, 25), 0.5 * np.linspace(0.6, -0.6, 25), LEVELS_IN),    # input falling
])
def test_ctle_levels_garbled(x, y, levels):
    with pytest.raises(SimulationError):
        ctle_levels(x, y, levels)


def ramp_case(threshold, latency):
    t = np.arange(0, 3e-9, 1e-12)
    signal = np.interp(t, [0, 1e-9, 2e-9, 3e-9], [-0.1, 0.1, -0.1, -0.1])
    delayed = np.interp(t - latency, t, signal)
    return t, signal, 50 * (delayed - threshold)


@pytest.mark.parametrize("threshold, latency", [(0.012, 30e-12), (-0.004, 5e-12)])
def test_ramp_threshold_known(threshold, latency):
    t, signal, output = ramp_case(threshold, latency)
    found, delay = decks.ramp_threshold(t, signal, output, 0.0, 1e-9, 2e-9)
    assert found == pytest.approx(threshold, abs=0.2e-3)
    assert delay == pytest.approx(latency, abs=2e-12)


def test_ramp_threshold_garbled():
    t, signal, output = ramp_case(0.012, 30e-12)
    with pytest.raises(SimulationError):
        decks.ramp_threshold(t, signal, -output, 0.0, 1e-9, 2e-9)       # output falls on the rising ramp
    with pytest.raises(SimulationError):
        decks.ramp_threshold(t, signal, output + 10, 0.0, 1e-9, 2e-9)   # never crosses
    t, signal, output = ramp_case(0.012, 150e-12)
    with pytest.raises(SimulationError):
        decks.ramp_threshold(t, signal, output, 0.0, 1e-9, 2e-9)        # latency past the limit


def test_dac_step_known_and_sign():
    codes = [-64, 0, 64]
    assert dac_step(codes, [2.5e-3 * c - 1e-3 for c in codes]) == pytest.approx(2.5e-3)
    assert dac_step(codes[::-1], [2.5e-3 * c for c in codes[::-1]]) == pytest.approx(2.5e-3)
    with pytest.raises(SimulationError):
        dac_step(codes, [-2.5e-3 * c for c in codes])
    with pytest.raises(SimulationError):
        dac_step(codes, [-0.16, 0.1, 0.16])


# SLICER APERTURE
def aperture_tests(true_aperture, order=1):
    offsets = np.arange(-60e-12, 42.5e-12, 2.5e-12)[::order]
    # the pulse is caught while the instant lies inside it: -a < x < 50 ps - a
    decisions = (offsets > -true_aperture) & (offsets < 50e-12 - true_aperture)
    return offsets, decisions


@pytest.mark.parametrize("true_aperture", [12e-12, -5e-12, 31e-12])
@pytest.mark.parametrize("order", [1, -1])
def test_aperture_known(true_aperture, order):
    offsets, decisions = aperture_tests(true_aperture, order)
    assert aperture(offsets, decisions) == pytest.approx(true_aperture, abs=1.3e-12)


def test_aperture_garbled():
    offsets, decisions = aperture_tests(12e-12)
    with pytest.raises(SimulationError):
        aperture(offsets, np.zeros_like(decisions))
    with pytest.raises(SimulationError):
        aperture(offsets, (np.arange(len(offsets)) // 3) % 2 == 1)
    with pytest.raises(SimulationError):
        aperture(offsets[:3], decisions[:3])


# SLICER MEMORY
PROBES = np.arange(0.0, 45e-12, 1e-12)


def regenerating(inputs, threshold, times=PROBES, gain=2.0, tau=7e-12, swing=0.27):
    """Outputs of a latch that grows its input's difference from the threshold and saturates."""
    growth = gain * np.exp(np.asarray(times) / tau)
    return swing * np.tanh(np.outer(np.asarray(inputs) - threshold, growth) / swing)


@pytest.mark.parametrize("where", [-3.5, 2.2, 0.0, 5.83])
@pytest.mark.parametrize("step", [3e-3, decks.MEMORY_STEP])
def test_latch_threshold_known(where, step):
    inputs = step * np.arange(-6, 7)
    threshold = where * step
    found = latch_threshold(inputs, regenerating(inputs, threshold), decks.MEMORY_LINEAR)
    assert found == pytest.approx(threshold, abs=0.1e-3)


def test_latch_threshold_next_to_a_test_that_barely_regenerates():
    # the test 0.2 mV below the threshold starts on the wrong side and leaves zero only after its
    # neighbour has grown past the linear range, so the first probe where they part gives the crossing
    inputs = 9e-3 * np.arange(-6, 7)
    threshold = inputs[4] + 0.2e-3
    outputs = regenerating(inputs, threshold) + 0.015 * np.exp(-PROBES / 10e-12)
    parted = np.nonzero((outputs[4] <= 0) & (outputs[5] > 0))[0][0]
    assert outputs[5, parted] > decks.MEMORY_LINEAR
    found = latch_threshold(inputs, outputs, decks.MEMORY_LINEAR)
    assert found == pytest.approx(threshold, abs=0.3e-3)


def test_latch_threshold_garbled():
    inputs = 8e-3 * np.arange(-6, 7)
    outputs = regenerating(inputs, 0.01)
    with pytest.raises(SimulationError):
        latch_threshold(inputs, regenerating(inputs, 0.06), decks.MEMORY_LINEAR)      # never turns
    with pytest.raises(SimulationError):
        latch_threshold(inputs, -outputs, decks.MEMORY_LINEAR)                        # falls
    with pytest.raises(SimulationError):
        latch_threshold(inputs, np.abs(outputs) * np.sign(np.cos(40 * inputs))[:, None],   # turns often
                        decks.MEMORY_LINEAR)
    with pytest.raises(SimulationError):
        latch_threshold(inputs[::-1], outputs[::-1], decks.MEMORY_LINEAR)             # inputs fall
    broken = outputs.copy()
    broken[3, 5] = np.nan
    with pytest.raises(SimulationError):
        latch_threshold(inputs, broken, decks.MEMORY_LINEAR)


def test_memory_slots_send_every_level_after_both_decisions():
    slots = decks.memory_slots(7e-9, 0.1)
    assert [start for start, _, _ in slots] == pytest.approx(7e-9 + UI * np.arange(len(slots)))
    for k in range(0, len(slots), 2):
        assert slots[k][2] is None and abs(slots[k][1]) == 0.1
        assert slots[k + 1][2] == np.sign(slots[k][1])
    tests = sorted((value, side) for _, value, side in slots if side is not None)
    levels = sorted({value for value, _ in tests})
    assert len(levels) == decks.MEMORY_LEVELS and levels[0] == pytest.approx(-levels[-1])
    assert tests == sorted((level, side) for level in levels for side in (1, -1))


def latch_waves(memory, offset, aperture_s=-10e-12, level=0.1):
    """Data, clock and master output of a latch whose threshold is offset - memory x previous decision."""
    slots = decks.memory_slots(2e-9 + decks.MEMORY_PHASE, level)
    corners = decks.stepped_corners([(0.0, -level), (1e-9, -level)], slots, -level)
    t = np.arange(0.0, slots[-1][0] + 2 * UI, 0.25e-12)
    data = np.interp(t, [c for c, _ in corners], [v for _, v in corners])
    first_edge = 1e-9 + decks.MEMORY_PHASE + UI / 2 - aperture_s
    clock = np.sin(2 * np.pi * (t - first_edge) / UI)
    master = np.zeros_like(t)
    previous = -1
    for edge in first_edge + UI * np.arange(int((t[-1] - first_edge) / UI) + 1):
        x = np.interp(edge + aperture_s, t, data)
        effective = x + memory * previous - offset
        after = (t >= edge) & (t < edge + UI)
        master[after] = regenerating([effective], 0.0, np.minimum(t[after] - edge, PROBES[-1]))[0]
        previous = 1 if effective > 0 else -1
    return t, data, clock, master, slots


@pytest.mark.parametrize("memory, offset", [(0.0118, 0.0013), (0.004, -0.023), (0.0, 0.01)])
def test_slicer_memory_known(memory, offset):
    t, data, clock, master, slots = latch_waves(memory, offset)
    assert decks.slicer_memory(t, data, clock, master, -10e-12, slots) == pytest.approx(memory, abs=0.1e-3)


def test_slicer_memory_sign():
    # a latch that favours its last decision has a positive memory, one that favours a change a negative one
    t, data, clock, master, slots = latch_waves(0.008, 0.0)
    assert decks.slicer_memory(t, data, clock, master, -10e-12, slots) > 0.007
    t, data, clock, master, slots = latch_waves(-0.008, 0.0)
    assert decks.slicer_memory(t, data, clock, master, -10e-12, slots) < -0.007


def test_slicer_memory_refuses_a_sampling_instant_at_a_level_change():
    t, data, clock, master, slots = latch_waves(0.008, 0.0)
    with pytest.raises(SimulationError):
        decks.slicer_memory(t, data, clock, master, -10e-12 + 0.45 * UI, slots)


def test_clock_deck_data_leaves_the_aperture_tests_alone():
    corners, slots, aperture_stop, stop = decks.clock_deck_data(0.1, 0.3)
    assert min(t for t, _ in corners if t > aperture_stop - UI) > aperture_stop
    assert slots[0][0] - decks.APERTURE_RAMP / 2 > aperture_stop and stop > slots[-1][0] + UI


@pytest.mark.parametrize("chain", [231.4e-12, 298.7e-12, 172.0e-12])
def test_clock_deck_sources_move_with_the_chain(chain):
    shift = decks.on_grid(chain % UI)
    corners, slots, aperture_stop, stop = decks.clock_deck_data(0.1, 0.3, shift)
    plain = decks.clock_deck_data(0.1, 0.3)
    assert corners[1][0] == pytest.approx(plain[0][1][0] + shift)
    assert slots[0][0] == pytest.approx(plain[1][0][0] + shift)
    assert 0 <= shift < UI and shift == pytest.approx(round(chain % UI / decks.MAX_STEP) * decks.MAX_STEP)


# DETECTOR
def test_transition_density_of_prbs7():
    # the MSBs of PAM4 PRBS7 are again an m-sequence of period 127, which has 64 runs
    assert transition_density() == pytest.approx(64 / 127)
    assert transition_density(np.array([-3, 3, -3, 3])) == pytest.approx(1.0)
    assert transition_density(np.array([1, 3, 1, 3])) == pytest.approx(0.0)


def test_null_and_gain_known_both_orders():
    phases = [0.3, 0.45, 0.6]
    currents = [-65e-6 * (p - 0.47) for p in phases]
    assert null_and_gain(phases, currents) == pytest.approx((0.47, -65e-6))
    assert null_and_gain(phases[::-1], currents[::-1]) == pytest.approx((0.47, -65e-6))


@pytest.mark.parametrize("phases, currents", [
    ([0.3, 0.45, 0.6], [1e-6, 2e-6, 3e-6]),          # null far outside the phases
    ([0.3, 0.3, 0.3], [1e-6, 0.0, -1e-6]),           # one phase only
    ([0.3, 0.45, 0.6], [1e-5, -2e-5, 1e-5]),         # no straight line
])
def test_null_and_gain_garbled(phases, currents):
    with pytest.raises(SimulationError):
        null_and_gain(phases, currents)


def test_bracketing_pair_takes_the_change_of_sign_in_any_order():
    # triangle with its stable null at 0.7, flattened past the peak at 0.45
    phases = [0.35, 0.55, 0.75, 0.95]
    currents = [20e-6, 10e-6, -3e-6, -16e-6]
    assert bracketing_pair(phases, currents) == (1, 2)
    assert bracketing_pair(phases[::-1], currents[::-1]) == (2, 1)


def test_bracketing_pair_without_a_change_of_sign_takes_the_nearest_side():
    assert bracketing_pair([0.4, 0.6, 0.8], [25e-6, 12e-6, 2e-6]) == (1, 2)
    assert bracketing_pair([0.4, 0.6, 0.8], [-2e-6, -12e-6, -25e-6]) == (0, 1)


@pytest.mark.parametrize("phases, currents", [
    ([0.4], [1e-6]),
    ([0.4, 0.6, 0.8], [1e-6, -1e-6, 1e-6]),           # both nulls
    ([0.4, 0.6], [1e-6, float("nan")]),
])
def test_bracketing_pair_garbled(phases, currents):
    with pytest.raises(SimulationError):
        bracketing_pair(phases, currents)


def test_detector_result_fits_only_the_bracketing_pair():
    points = [(0.383, 25.9e-6), (0.56, 14e-6), (0.74, -4e-6)]
    result = decks.detector_result(points)
    assert result["pd_null_ui"] == pytest.approx(0.56 + 0.18 * 14 / 18)
    assert result["pd_gain_a_per_ui"] == pytest.approx(-18e-6 / 0.18)
    assert len(result["pd_phase_ui"]) == 3


def test_detector_pattern_has_quiet_ends():
    offset, symbols, k0, k1, transitions = detector_pattern(36)
    msb, _ = msb_lsb(symbols)
    changes = np.concatenate([[False], msb[1:] != msb[:-1]])
    for k in (k0, k1):
        assert not changes[k - 1] and not changes[k - 2]
    assert transitions == changes[k0:k1].sum() > 10
    assert quiet_window(symbols, 6)[:2] == (k0, k1)


def test_detector_current_known():
    t = np.arange(0, 2e-9, 0.5e-12)
    starts = 0.2e-9 + np.arange(10) * 0.15e-9
    sinking = np.any([(t >= s) & (t < s + 50e-12) for s in starts], axis=0)
    into_p = np.where(sinking, -100e-6, 0.0)
    into_n = np.zeros_like(t)
    # 5 fC a transition from intp is 2.5 fC of differential charge, at 0.504 transitions a UI
    expected = -2.5e-15 * 0.504 / UI
    assert decks.detector_current(t, into_p, into_n, 0.1e-9, 1.9e-9, 10, 0.504) == pytest.approx(expected, rel=0.01)
    assert decks.detector_current(t, into_n, into_p, 0.1e-9, 1.9e-9, 10, 0.504) == pytest.approx(-expected, rel=0.01)
    with pytest.raises(SimulationError):
        decks.detector_current(t, into_p, into_n, 0.1e-9, 1.9e-9, 0, 0.504)


def test_circular_phase_and_charge():
    crossings = np.arange(10, 40) * UI + 3e-12 * np.sin(np.arange(30))
    clock = np.arange(5, 50) * UI + 0.55 * UI
    assert circular_phase(clock, crossings) == pytest.approx(0.55, abs=0.01)
    t = np.linspace(0, 2e-9, 2001)
    assert window_charge(t, np.full_like(t, 1e-3), 0.5e-9, 1.5e-9) == pytest.approx(1e-12)
    with pytest.raises(SimulationError):
        window_charge(t, t, 1.5e-9, 2.5e-9)


def test_detector_offsets_put_the_port_around_the_guess():
    for chain in (172.0e-12, 231.4e-12, 298.7e-12):
        offsets = decks.detector_offsets(chain)
        assert np.diff(offsets) == pytest.approx(-np.diff(decks.PD_STEPS), abs=2.6e-12)
        for offset, step in zip(offsets, decks.PD_STEPS):
            # the port rises chain + buffers after a symbol start, the crossing sits at the offset
            phase = ((chain + decks.PATH_BUFFERS - offset) % UI) / UI
            assert phase == pytest.approx((decks.PD_NULL_GUESS + step) / UI, abs=0.0126)


def test_pam4_source_steps_its_phase():
    symbols = np.array([-3, 3] * 8)
    offsets = np.repeat([10e-12, -5e-12], 8)
    lines, corners = decks.pam4_source("d", "a", "b", symbols, 1e-9, [-0.3, -0.1, 0.1, 0.3], 2.0, offsets)
    middles = np.array(corners[1::2]) + decks.PD_RAMP / 2
    assert middles[:7] == pytest.approx(1e-9 + np.arange(1, 8) * UI + 10e-12)
    assert middles[7:] == pytest.approx(1e-9 + np.arange(8, 16) * UI - 5e-12)
    assert lines[0].startswith("bdp d_p 0 v = pwl(time, 0, 0, 2e-10, 1.85,")
    with pytest.raises(ValueError):
        decks.pam4_source("d", "a", "b", symbols, 1e-9, [-0.3, -0.1, 0.1, 0.3], 2.0, offsets[:-1])


@pytest.mark.parametrize("share", [0.42, 0.58])
def test_duty_cycle_known(share):
    t = np.arange(0, 2e-9, 0.1e-12)
    v = np.where(((t - 0.03e-9) % UI) < share * UI, 1.0, -1.0)
    assert duty_cycle(t, v, 0.2e-9, 1.8e-9) == pytest.approx(share, abs=0.002)
    # the other side of the pair is high for the rest of the period
    assert duty_cycle(t, -v, 0.2e-9, 1.8e-9) == pytest.approx(1 - share, abs=0.002)


def test_duty_cycle_garbled():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = np.where((t % UI) < 0.5 * UI, 1.0, -1.0)
    with pytest.raises(SimulationError):
        duty_cycle(t, np.ones_like(t), 0.2e-9, 1.8e-9)
    with pytest.raises(SimulationError):
        duty_cycle(t, v, 0.2e-9, 0.35e-9)
    glitch = v.copy()
    glitch[(t > 0.51e-9) & (t < 0.515e-9)] = -1.0
    with pytest.raises(SimulationError):
        duty_cycle(t, glitch, 0.2e-9, 1.8e-9)


# TAIL HEADROOM
def test_tail_headroom_by_family_both_orders():
    t = np.linspace(0, 1e-9, 101)
    tails = {"a": [("c1", "e1"), ("c2", "e2")], "b": [("c3", "e3")]}
    waves = {"vbn": np.full_like(t, 0.9), "e1": np.full_like(t, 0.1), "e2": np.full_like(t, 0.1),
             "e3": np.full_like(t, 0.2), "c1": 0.5 + 0.1 * np.sin(2e10 * t), "c2": np.full_like(t, 0.45),
             "c3": np.full_like(t, 0.8)}
    found = decks.tail_headroom(t, waves, 0.0, 1e-9, tails)
    assert found["a"] == pytest.approx((0.5, 0.3), abs=2e-3)
    assert found["b"] == pytest.approx((0.1, 0.6))
    swapped = {"a": tails["a"][::-1], "b": tails["b"]}
    assert decks.tail_headroom(t, waves, 0.0, 1e-9, swapped) == found
    # only the window counts
    waves["c2"][t < 0.2e-9] = 0.2
    assert decks.tail_headroom(t, waves, 0.3e-9, 1e-9, tails)["a"] == pytest.approx((0.5, 0.3), abs=2e-3)
    assert decks.tail_headroom(t, waves, 0.0, 1e-9, tails)["a"] == pytest.approx((0.7, 0.1))


def test_tail_headroom_garbled():
    t = np.linspace(0, 1e-9, 101)
    waves = {"vbn": np.full_like(t, 0.9), "c1": np.full_like(t, 0.5)}
    with pytest.raises(SimulationError):
        decks.tail_headroom(t, waves, 0.0, 1e-9, {"a": [("c1", "e1")]})
    waves["e1"] = np.full_like(t, np.nan)
    with pytest.raises(SimulationError):
        decks.tail_headroom(t, waves, 0.0, 1e-9, {"a": [("c1", "e1")]})
    with pytest.raises(SimulationError):
        decks.tail_headroom(t, waves, 2e-9, 3e-9, {"a": [("c1", "e1")]})


def test_headroom_nodes_cover_every_family_once():
    nodes = decks.headroom_nodes()
    assert nodes[0] == "vbn" and len(nodes) == len(set(nodes))
    assert set(decks.HEADROOM_TAILS) == {"slc_master", "t2g_xor", "clk_div2", "pd_latch", "pd_xor", "cp_pump"}
    assert len(decks.HEADROOM_TAILS["cp_pump"]) == 32 and len(decks.HEADROOM_TAILS["clk_div2"]) == 6


# PHASE SHIFTER
def square(t, delay):
    return np.sin(2 * np.pi * (t - delay) / UI)


def test_stage_delay_sum_takes_each_stage_on_its_own_edge():
    t = np.arange(0, 2e-9, 0.25e-12)
    delays = [12e-12, 30e-12, 21e-12, 45e-12]
    stages = [square(t, sum(delays[:k])) for k in range(len(delays) + 1)]
    assert stage_delay_sum(t, stages, 0.505e-9, 0.7e-9) == pytest.approx(sum(delays), abs=0.1e-12)
    # the same stages in the other order
    stages = [square(t, sum(delays[::-1][:k])) for k in range(len(delays) + 1)]
    assert stage_delay_sum(t, stages, 0.505e-9, 0.7e-9) == pytest.approx(sum(delays), abs=0.1e-12)


def test_stage_delay_sum_refuses_a_short_window_and_a_lost_edge():
    t = np.arange(0, 2e-9, 0.25e-12)
    stages = [square(t, 20e-12 * k) for k in range(5)]
    assert stage_delay_sum(t, stages, 0.49e-9, 0.6e-9) == pytest.approx(80e-12, abs=0.1e-12)
    with pytest.raises(SimulationError, match="after the window"):
        stage_delay_sum(t, stages, 0.49e-9, 0.53e-9)
    stages[2] = np.zeros_like(t)
    with pytest.raises(SimulationError, match="stage 2"):
        stage_delay_sum(t, stages, 0.49e-9, 0.7e-9)
    with pytest.raises(SimulationError):
        stage_delay_sum(t, stages[:1], 0.49e-9, 0.7e-9)


def test_high_share():
    t = np.arange(0, 1e-9, 0.1e-12)
    assert high_share(t, square(t, 0.0), 0.2e-9, 0.6e-9) == pytest.approx(0.5, abs=0.01)
    assert high_share(t, square(t, 0.0) + 0.5, 0.2e-9, 0.6e-9) == pytest.approx(2 / 3, abs=0.01)
    with pytest.raises(SimulationError):
        high_share(t, square(t, 0.0), 0.5e-9, 1.5e-9)


def square_from(t, crossings):
    """+1 from the first crossing, changing sign at every later one."""
    return np.where(np.searchsorted(crossings, t, side="right") % 2 == 1, 1.0, -1.0)


def test_pulse_widths():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = np.where((t > 0.2e-9) & (t < 0.23e-9), 1.0, -1.0)
    assert pulse_widths(t, v, 0.1e-9, 0.5e-9) == pytest.approx([30e-12], abs=0.2e-12)


@pytest.mark.parametrize("high", [True, False])
def test_phase_passes_through_a_delay(high):
    # a running clock with one phase 42 ps wide, the output delayed by 230 ps
    t = np.arange(0, 2e-9, 0.1e-12)
    crossings = np.arange(0, 40) * UI / 2
    short = 12 if high else 13
    crossings[short + 1:] -= 8e-12
    delay = 230e-12
    chain_in = square_from(t, crossings)
    chain_out = square_from(t, crossings + delay)
    width, passed = phase_passes(t, chain_in, chain_out, crossings[short], crossings[short + 1], high, delay)
    assert width == pytest.approx(42e-12, abs=0.2e-12) and passed

    # the same phase lost on the way: the output keeps only the edges around it
    lost = square_from(t, np.delete(crossings, [short, short + 1]) + delay)
    assert phase_passes(t, chain_in, lost, crossings[short], crossings[short + 1], high, delay) == \
        (pytest.approx(42e-12, abs=0.2e-12), False)

    # a wrong delay looks in the wrong place
    assert not phase_passes(t, chain_in, chain_out, crossings[short], crossings[short + 1], high, delay + UI / 2)[1]


def test_phase_passes_needs_the_phase_at_the_input():
    t = np.arange(0, 1e-9, 0.1e-12)
    flat = -np.ones_like(t)
    with pytest.raises(SimulationError):
        phase_passes(t, flat, flat, 0.3e-9, 0.34e-9, True, 0.1e-9)


def test_narrowest_phase():
    widths = [49.5e-12, 48e-12, 45e-12, 42.5e-12, 40e-12, 35e-12]
    passed = [True, True, True, True, False, False]
    assert narrowest_phase(widths, passed) == pytest.approx(42.5e-12)
    assert narrowest_phase(widths[::-1], passed[::-1]) == pytest.approx(42.5e-12)
    # every phase passed: the narrowest bounds the limit
    assert narrowest_phase(widths, [True] * 6) == pytest.approx(35e-12)


@pytest.mark.parametrize("passed", [
    [False] * 6,                                     # nothing passed
    [False, True, True, True, True, True],           # the widest was lost
    [True, True, False, True, False, False],         # a narrower one passed after a loss
])
def test_narrowest_phase_garbled(passed):
    with pytest.raises(SimulationError):
        narrowest_phase([49.5e-12, 48e-12, 45e-12, 42.5e-12, 40e-12, 35e-12], passed)
    with pytest.raises(SimulationError):
        narrowest_phase([49.5e-12], [True])


def test_matched_delay_past_one_period():
    reference = np.arange(10, 20) * UI
    outputs = np.arange(5, 30) * UI + 230e-12
    assert matched_delay(reference, outputs, 224e-12) == pytest.approx(230e-12)
    with pytest.raises(SimulationError):
        matched_delay(reference, outputs + np.linspace(0, 20e-12, len(outputs)), 224e-12)


# CONTROL PATH
@pytest.mark.parametrize("at", [-1e-16, 0.0, 1e-16])
def test_slope_at_is_central(at):
    x = np.linspace(-0.5, 0.5, 11)
    y = np.tanh(2 * x) + 0.3 * x ** 2
    central = (y[6] - y[4]) / 0.2
    assert decks.slope_at(x, y, at) == pytest.approx(central)
    with pytest.raises(SimulationError):
        decks.slope_at(x, y, 0.5)


def test_two_poles_known():
    freq = np.logspace(6, 10, 81)
    s = 2j * np.pi * freq
    response = 1.07 / ((1 + s * 0.75e-9) * (1 + s * 0.34e-9))
    assert two_poles(freq, response) == pytest.approx([0.34e-9, 0.75e-9], rel=0.02)
    with pytest.raises(SimulationError):
        two_poles(freq, -response)


class Cells:
    def __init__(self, path):
        self.cells = path


@pytest.mark.parametrize("inside, connected", [
    ("xpump u1p u1n hold intp intn vcc vss vbn cp_pump\n* trim0 to trim4 are not connected\n", False),
    ("xdac trim0 trim1 trim2 trim3 trim4 intp intn vcc vdd vss cp_trim\n", True),
])
def test_trim_connected(tmp_path, inside, connected):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cp u1p u1n rst hold trim0 trim1 trim2 trim3 trim4 ctlp ctln vcc vdd vss vbn\n"
                    + inside + ".ends cp\n")
    assert decks.trim_connected(Cells(path)) is connected
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SimulationError):
        decks.trim_connected(Cells(path))


# COMMAND BENCH
def test_main_without_signoff_variables(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VCC", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main([str(tmp_path / "out.json")]) != 0
    assert not (tmp_path / "out.json").exists()


# SOURCES
def corners_wave(corners):
    times = np.array([t for t, _ in corners])
    values = np.array([v for _, v in corners])
    grid = np.arange(times[0], times[-1], 0.05e-12)
    return grid, np.interp(grid, times, values)


def test_running_clock_shortens_single_phases():
    shortened = {20: 47.5e-12, 25: 12e-12, 30: 35e-12}
    corners, times, rising = decks.running_clock(decks.PS_CLOCK_START, decks.START + 2e-9, shortened)
    assert all(b[0] > a[0] for a, b in zip(corners, corners[1:]))
    assert rising[0] and rising[20] and not rising[25]
    t, v = corners_wave(corners)
    crossings = np.sort(np.concatenate([decks.edges(t, v, True), decks.edges(t, v, False)]))
    crossings = crossings[crossings > decks.PS_CLOCK_START + 1e-12]
    assert crossings == pytest.approx(times[1:len(crossings) + 1], abs=0.05e-12)
    widths = np.diff(times)
    for index in range(len(widths)):
        assert widths[index] == pytest.approx(shortened.get(index, UI / 2), abs=1e-16)
    # every later crossing moves earlier by what the phases lost
    assert times[40] == pytest.approx(decks.PS_CLOCK_START + 20 * UI - 2.5e-12 - 38e-12 - 15e-12)


def test_running_clock_for_the_deck_meets_no_step_ladder():
    shortened, index = {}, 60
    for sense in (0, 1):
        for width in decks.SHORT_WIDTHS:
            shortened[index] = width
            index += decks.SHORT_SPACING
        index += decks.SHORT_GAP
    corners, times, rising = decks.running_clock(decks.PS_CLOCK_START, decks.START + 6e-9, shortened)
    decks.check_corners([t for t, _ in corners])
    count = len(decks.SHORT_WIDTHS)
    assert [rising[k] for k in sorted(shortened)] == [True] * count + [False] * count


def test_ps_plan_takes_the_kick_right_after_the_centre():
    plan, middle, kicked = decks.ps_plan([0.4, -0.4, 0.08, -0.16, 0.001, -0.08, 0.16], 0.0)
    assert [control for control, _ in plan] == [-0.4, -0.16, -0.08, 0.001, 0.001, 0.08, 0.16, 0.4]
    assert [kick for _, kick in plan] == [False] * 4 + [True] + [False] * 3
    assert (middle, kicked) == (3, 4)


def test_ps_plan_moves_the_kick_with_the_centre():
    plan, middle, kicked = decks.ps_plan([-0.4, -0.2, 0.0, 0.2, 0.4], -0.19)
    assert plan[middle] == (-0.2, False) and plan[kicked] == (-0.2, True)
    assert (middle, kicked) == (1, 2)


def test_drive_points_invert_the_buffer():
    drive = np.linspace(-0.8, 0.8, 161)
    control = 1.1 * drive - 0.2 * drive ** 3
    common = 1.45 + 0.01 * drive ** 2
    found = decks.drive_points(drive, control, common, [-0.3, 0.0, 0.25], 1.45)
    assert np.interp(found, drive, control) == pytest.approx([-0.3, 0.0, 0.25], abs=1e-4)
    assert found[0] < 0 < found[2] and found[1] == pytest.approx(0.0, abs=1e-9)


def test_drive_points_refuse_a_control_out_of_reach():
    drive = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(SimulationError, match="reaches"):
        decks.drive_points(drive, 0.5 * drive, np.full(11, 1.45), [-0.3, 0.0, 0.3], 1.45)


def test_drive_points_refuse_another_common_mode():
    drive = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(SimulationError, match="common mode"):
        decks.drive_points(drive, drive, np.full(11, 1.40), [0.0], 1.45)


def test_drive_points_refuse_a_falling_transfer():
    drive = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(SimulationError, match="does not rise"):
        decks.drive_points(drive, -drive, np.full(11, 1.45), [0.0], 1.45)
    with pytest.raises(SimulationError):
        decks.drive_points([], [], [], [0.0], 1.45)


def test_ps_tails_are_the_cells_tails():
    netlist = Path(__file__).resolve().parents[1] / "build" / "xschem" / "ps_cell.spice"
    tails = set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[5] == "npn13G2" and words[2] == "vbn":
            tails.add((words[1], words[3]))
    assert tails == set(decks.PS_TAILS)


@pytest.mark.parametrize("centre", [1e-15, 6.5e-5, -0.013])
def test_ps_points_put_one_point_on_the_centre(centre):
    points = decks.ps_points(0.4, centre, blocks.PS_POINTS)
    assert len(points) == len(blocks.PS_POINTS) and centre in points
    assert points == pytest.approx([-0.4, -0.16, -0.08, centre, 0.08, 0.16, 0.4], abs=1e-12)
    # the gain's neighbours stay either side of the centre
    k = points.index(centre)
    assert points[k - 1] < centre < points[k + 1]


def test_ramped_source_starts_from_zero():
    assert decks.ramped([(0, 2.2), (5e-9, 2.2), (5.05e-9, 2.5)]) == "pwl(0 0 2e-10 2.2 5e-09 2.2 5.05e-09 2.5)"
    with pytest.raises(ValueError):
        decks.ramped([(0, 2.2), (0.1e-9, 2.5)])


# PUMP
def pump_netlist():
    return (Path(__file__).resolve().parents[1] / "build" / "xschem" / "cp_pump.spice").read_text()


def test_pump_legs_take_their_sign_from_their_collectors():
    devices = [line.split() for line in pump_netlist().splitlines()
               if len(line.split()) >= 6 and line.split()[5] == "npn13G2"]
    followers = {emitter: base for _, collector, base, emitter, *_ in devices if collector == "vcc"}
    switches = {emitter: (collector, followers[base]) for _, collector, base, emitter, *_ in devices
                if collector in ("intp", "intn")}
    sides = {int(leg[1]): collector[-1] for collector, leg in switches.values()}
    assert sides == decks.PUMP_OUTPUTS == {1: "p", 2: "n", 3: "n", 4: "p"}
    tails = {}
    for _, collector, base, emitter, *_ in devices:
        if base == "vbn" and collector in switches:
            tails.setdefault(collector, set()).add(emitter)
    assert tails == {collector: set(emitters) for collector, emitters in decks.PUMP_LEGS.values()}
    assert {leg: switches[collector][1] for leg, (collector, _) in decks.PUMP_LEGS.items()} == \
        {leg: f"u{leg}p" for leg in (1, 2, 3, 4)}
    assert all(len(emitters) == 8 for emitters in tails.values())


def test_pump_sources_turn_on_one_leg_a_copy():
    class Corner:
        vcc = 2.5
    lines = decks.pump_sources(Corner)
    for copy, on in zip("abcd", decks.PUMP_OUTPUTS):
        for k in decks.PUMP_OUTPUTS:
            p = float(next(line for line in lines if line.startswith(f"v{copy}{k}p ")).split()[-1])
            n = float(next(line for line in lines if line.startswith(f"v{copy}{k}n ")).split()[-1])
            assert (p - n == pytest.approx(0.3)) if k == on else (n - p == pytest.approx(0.3))
        pump = next(line for line in lines if line.startswith(f"xpump{copy} ")).split()
        assert pump[1:9] == [f"{copy}{k}{side}" for k in (1, 2, 3, 4) for side in "pn"]


@pytest.mark.parametrize("order", [1, -1])
def test_pump_unit_is_the_mean_of_four_legs(order):
    legs = [250e-6, 262e-6, 270e-6, 258e-6][::order]
    assert decks.pump_unit(legs) == pytest.approx(260e-6)
    uneven = [200e-6, 262e-6, 262e-6, 262e-6][::order]
    with pytest.raises(SimulationError, match="differ"):
        decks.pump_unit(uneven)
    # the standard detector's 1:2:1 pump is refused
    with pytest.raises(SimulationError):
        decks.pump_unit([131e-6, 262e-6, 131e-6, 131e-6][::order])


@pytest.mark.parametrize("legs", [[262e-6, 524e-6, 262e-6], [262e-6] * 5, [262e-6, -262e-6, 262e-6, 262e-6],
                                  [262e-6, float("nan"), 262e-6, 262e-6], []])
def test_pump_unit_garbled(legs):
    with pytest.raises(SimulationError):
        decks.pump_unit(legs)


def fake_pump_run(monkeypatch, log):
    decks_seen = []

    def run(setup, name, title, body):
        decks_seen.append(body)
        return log

    monkeypatch.setattr(decks, "run", run)
    monkeypatch.setattr(decks, "dc_supplies", lambda setup: "")
    return decks_seen


def test_pump_currents_read_each_leg_at_its_own_output(monkeypatch):
    log = "pump_u4_a = 4e-4\npump_u2_a = 2e-4\npump_u1_a = 1e-4\npump_u3_a = 3e-4\n"
    seen = fake_pump_run(monkeypatch, log)

    class Corner:
        vcc = 2.5
    assert decks.pump_currents(Corner) == [1e-4, 2e-4, 3e-4, 4e-4]
    for line in ("let pump1 = -i(vaop)", "let pump2 = -i(vbon)", "let pump3 = -i(vcon)", "let pump4 = -i(vdop)"):
        assert line in seen[0]


@pytest.mark.parametrize("log", ["pump_u1_a = 1e-4\npump_u2_a = 2e-4\npump_u3_a = 3e-4\n",
                                 "pump_u1_a = 1e-4\npump_u2_a = 2e-4\npump_u3_a = 3e-4\npump_u4_a = x\n", ""])
def test_pump_currents_garbled(monkeypatch, log):
    fake_pump_run(monkeypatch, log)

    class Corner:
        vcc = 2.5
    with pytest.raises(SimulationError):
        decks.pump_currents(Corner)


# PHASE-SHIFTER DRIVE
def test_ps_buffer_is_the_first_instance_after_the_bias_cell():
    lines = decks.ps_buffer(1.57)
    instances = [line for line in lines if line.lower().startswith("x")]
    assert instances == ["xbuf polep polen ctlp ctln vcc 0 vbn cp_buf"]
    assert "vicm icm 0 dc 1.57" in lines


def test_cp_draws_its_buffer_first():
    cp = (Path(__file__).resolve().parents[1] / "spice" / "cp.spice").read_text()
    instances = [line.split() for line in cp.splitlines() if line[:1].lower() == "x"]
    assert instances[0][0] == "xbuf" and instances[0][-1] == "cp_buf"
