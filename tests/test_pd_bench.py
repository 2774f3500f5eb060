import re

import numpy as np
import pytest

from klorx import pd_bench
from klorx.deck import UI, SimulationError

T_START = 6e-9
CENTRE = 665e-12
APERTURE = -10e-12


def edges_at(error_ui, count=24):
    """Slicer clock edges whose sampling instants sit error_ui after the eye centre."""
    k = np.arange(40, 40 + count)
    return T_START + k * UI + CENTRE - APERTURE + np.asarray(error_ui) * UI


# PHASE ERROR
def test_late_sampling_is_positive():
    assert pd_bench.mean_phase(edges_at(0.05), APERTURE, T_START, CENTRE) == pytest.approx(0.05, abs=1e-9)


def test_early_sampling_is_negative():
    assert pd_bench.mean_phase(edges_at(-0.07), APERTURE, T_START, CENTRE) == pytest.approx(-0.07, abs=1e-9)


def test_aperture_moves_the_instant_later():
    assert pd_bench.mean_phase(edges_at(0.0), APERTURE + 3e-12, T_START, CENTRE) == pytest.approx(0.03, abs=1e-9)


def test_error_wraps_across_half_a_ui():
    assert pd_bench.mean_phase(edges_at(0.7), APERTURE, T_START, CENTRE) == pytest.approx(-0.3, abs=1e-9)


def test_mean_of_a_ramp():
    ramp = np.linspace(0.0, 0.04, 24)
    assert pd_bench.mean_phase(edges_at(ramp), APERTURE, T_START, CENTRE) == pytest.approx(0.02, abs=1e-3)


def test_too_few_edges_fail():
    with pytest.raises(SimulationError):
        pd_bench.mean_phase(edges_at(0.0, count=5), APERTURE, T_START, CENTRE)


def test_garbled_edge_fails():
    edges = edges_at(0.0)
    edges[3] = np.nan
    with pytest.raises(SimulationError):
        pd_bench.mean_phase(edges, APERTURE, T_START, CENTRE)


# WORST OF THE THREE
@pytest.mark.parametrize("errors", [(0.01, -0.05, 0.03), (0.03, -0.05, 0.01), (-0.05, 0.03, 0.01)])
def test_worst_keeps_the_largest_magnitude(errors):
    assert pd_bench.worst(errors) == -0.05


@pytest.mark.parametrize("errors", [(0.06, -0.02), (-0.02, 0.06)])
def test_worst_in_both_orders(errors):
    assert pd_bench.worst(errors) == 0.06


@pytest.mark.parametrize("errors", [(), (0.01, float("nan"))])
def test_worst_of_nothing_fails(errors):
    with pytest.raises(ValueError):
        pd_bench.worst(errors)


# TABLES, CODES AND START
def test_extrapolated_continues_the_end_segments():
    xs, ys = [-1.0, 0.0, 1.0], [-3.0, 0.0, 1.0]
    assert pd_bench.extrapolated(0.5, xs, ys) == pytest.approx(0.5)
    assert pd_bench.extrapolated(2.0, xs, ys) == pytest.approx(2.0)
    assert pd_bench.extrapolated(-2.0, xs, ys) == pytest.approx(-6.0)
    with pytest.raises(ValueError):
        pd_bench.extrapolated(0.0, [1.0, 0.0], [0.0, 1.0])


def test_term_bits():
    # the bench takes the lane's own code-to-bits
    assert pd_bench.lane.term_bits(18) == [0, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        pd_bench.lane.term_bits(32)


def test_pattern_shorter_than_the_loop_fails():
    settings = {"t_start": 4e-9, "symbols": [1, -1] * 20}
    with pytest.raises(SimulationError):
        pd_bench.loop_deck(None, settings, [4e-9 + 30 * UI, 4e-9 + 41 * UI], lambda *args: 0.0)


def test_leak_shift_sign_and_size():
    params = {"ctl_int_v": [-0.4, 0.0, 0.4], "ctl_leak_a": [-2e-7, 0.0, 4e-7], "pd_gain_a_per_ui": -1e-4}
    assert pd_bench.leak_shift_ui(params, 0.2) == pytest.approx(-2e-3)
    assert pd_bench.leak_shift_ui(params, -0.4) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        pd_bench.leak_shift_ui({**params, "pd_gain_a_per_ui": 0.0}, 0.2)


def test_offset_integrator_finds_half_a_ui():
    params = {"ctl_int_v": [-0.5, 0.0, 0.5], "ctl_control_v": [-0.5, 0.0, 0.5],
              "ps_control_v": [-0.5, 0.0, 0.5], "ps_delay_s": [100e-12, 200e-12, 300e-12]}
    assert pd_bench.offset_integrator(params, 0.5) == pytest.approx(0.25, abs=1e-5)
    assert pd_bench.offset_integrator(params, -0.5) == pytest.approx(-0.25, abs=1e-5)
    with pytest.raises(ValueError):
        pd_bench.offset_integrator(params, 5.0)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert pd_bench.main([]) == 2


def test_trim_override_refused_under_signoff(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VCC", "2.5"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "typ"),
                        ("SIGNOFF_SEED", "1")):
        monkeypatch.setenv(name, value)
    assert pd_bench.main(["--pd-trim", "-3"]) == 2


def test_loop_stop_counts_the_window():
    settings = {"t_start": 4e-9, "centre_delay": 650e-12}
    short = pd_bench.loop_stop(settings, 32)
    assert pd_bench.loop_stop(settings, 64) - short == pytest.approx(32 * UI)
    assert short == pytest.approx(4e-9 + (12 + 32 + 127) * UI + 650e-12)
    assert pd_bench.loop_stop(settings, 64, 32) == pytest.approx(4e-9 + (12 + 64 + 32) * UI + 650e-12)


def test_loop_symbols_continue_the_lane_pattern():
    from klorx import lane
    settings = {"t_start": 4e-9, "centre_delay": 650e-12, "symbols": lane.lane_symbols().tolist()}
    symbols = pd_bench.loop_symbols(settings)
    assert symbols[:len(settings["symbols"])] == settings["symbols"]
    assert settings["t_start"] + len(symbols) * UI > pd_bench.loop_stop(settings)
    assert symbols[127:] == symbols[:len(symbols) - 127]


def test_vbn_settled_before_the_window():
    t = np.linspace(0, 10e-9, 1001)
    vbn = 0.9 * (1 - np.exp(-t / 1e-9))
    settled = pd_bench.vbn_settled(t, vbn, 8e-9)
    assert 5e-9 < settled < 6e-9


def test_vbn_still_settling_fails():
    t = np.linspace(0, 10e-9, 1001)
    vbn = 0.9 * (1 - np.exp(-t / 3e-9))
    with pytest.raises(SimulationError, match="still settling"):
        pd_bench.vbn_settled(t, vbn, 8e-9)


def test_vbn_not_a_number_fails():
    t = np.linspace(0, 10e-9, 1001)
    vbn = np.full_like(t, np.nan)
    with pytest.raises((SimulationError, ValueError)):
        pd_bench.vbn_settled(t, vbn, 8e-9)


# DRIFT OVER A PATTERN PERIOD
def period_edges(phase_of_time, stop, periods=2):
    """Slicer clock edges, one a UI, whose sampling phases follow phase_of_time (UI)."""
    k = np.arange(int(round((stop - T_START) / UI)) - periods * 127 - 40, int(round((stop - T_START) / UI)))
    times = T_START + k * UI
    return times + CENTRE - APERTURE + np.array([phase_of_time(x) for x in times]) * UI


def test_pattern_wander_is_no_drift():
    stop = T_START + 400 * UI
    edges = period_edges(lambda x: 0.05 + 0.03 * np.sin(2 * np.pi * (x - T_START) / (127 * UI)), stop)
    assert pd_bench.repeat_drift(edges, APERTURE, T_START, CENTRE, stop) == pytest.approx(0.0, abs=1e-6)


def test_drift_over_a_period():
    stop = T_START + 400 * UI
    edges = period_edges(lambda x: 0.02 + 0.04 * (x - T_START) / (127 * UI), stop)
    assert pd_bench.repeat_drift(edges, APERTURE, T_START, CENTRE, stop) == pytest.approx(0.04, abs=1e-3)
    edges = period_edges(lambda x: 0.2 - 0.04 * (x - T_START) / (127 * UI), stop)
    assert pd_bench.repeat_drift(edges, APERTURE, T_START, CENTRE, stop) == pytest.approx(-0.04, abs=1e-3)


def test_drift_needs_the_earlier_window():
    stop = T_START + 400 * UI
    edges = period_edges(lambda x: 0.0, stop, periods=0)
    with pytest.raises(SimulationError, match="edges in the window"):
        pd_bench.repeat_drift(edges, APERTURE, T_START, CENTRE, stop)


# SETTLING BY COUNT OF UI
SETTINGS = {"t_start": 4e-9, "centre_delay": 650e-12}


def test_settle_stops_count_the_ui():
    stops = pd_bench.settle_stops(SETTINGS, 64, 160, 32)
    assert len(stops) == 4
    assert stops[0] == pytest.approx(pd_bench.loop_stop(SETTINGS, 64))
    assert np.diff(stops) == pytest.approx([32 * UI] * 3)


def test_settle_stops_end_at_the_limit():
    stops = pd_bench.settle_stops(SETTINGS, 64, 100, 32)
    assert stops[-1] == pytest.approx(pd_bench.loop_stop(SETTINGS, 100))
    assert len(stops) == 3


@pytest.mark.parametrize("first, limit, step", [(64, 32, 32), (64, 320, 0), (-1, 320, 32)])
def test_settle_stops_refuse_a_bad_schedule(first, limit, step):
    with pytest.raises(ValueError):
        pd_bench.settle_stops(SETTINGS, first, limit, step)


@pytest.mark.parametrize("drift", [0.015, -0.015])
def test_small_drift_settles(drift):
    assert pd_bench.next_stop([1.0, 2.0, 3.0], 0, drift) is None


@pytest.mark.parametrize("drift", [0.025, -0.025])
def test_large_drift_runs_on(drift):
    assert pd_bench.next_stop([1.0, 2.0, 3.0], 0, drift) == 2.0
    assert pd_bench.next_stop([1.0, 2.0, 3.0], 1, drift) == 3.0


def test_drift_at_the_limit_fails():
    with pytest.raises(SimulationError, match="settling limit"):
        pd_bench.next_stop([1.0, 2.0, 3.0], 2, 0.03)


def test_drift_not_a_number_fails():
    with pytest.raises(SimulationError):
        pd_bench.next_stop([1.0, 2.0, 3.0], 0, float("nan"))


class PipeSetup:
    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.cpu_seconds = {}


RC_DECK = """* rc
v1 in 0 pulse(0 1 0 10p 10p 0.5n 1n)
r1 in out 1k
c1 out 0 1p
.save v(out)
.control
stop when time > {first}
tran 1p {last} 0 10p uic
wrdata loop.dat {probes}
echo "loop_halted"
.endc
.end
"""


def run_rc(tmp_path, stops, drifts):
    probes = ["v(out)"] * len(pd_bench.COLUMNS)
    text = RC_DECK.format(first=stops[0], last=stops[-1], probes=" ".join(probes))
    seen = []

    def judge(t, wave, stop):
        seen.append((t[-1], stop))
        return drifts[len(seen) - 1]

    setup = PipeSetup(tmp_path)
    result = pd_bench.run_until_settled(setup, "loop", text, stops, probes, judge)
    return result, seen, setup


def test_run_continues_until_settled(tmp_path):
    stops = [3e-9, 5e-9, 7e-9, 9e-9]
    (t, wave, stop), seen, setup = run_rc(tmp_path, stops, [0.1, -0.05, 0.01, 0.0])
    assert stop == 7e-9
    assert [s for _, s in seen] == stops[:3]
    assert all(end >= s for end, s in seen)
    assert t[-1] < 8e-9
    assert setup.cpu_seconds["loop"] > 0
    # each resume deleted its stop only, so the save is still listed at the second one
    listed = [line for line in (tmp_path / "loop.log").read_text().splitlines() if re.match(r"\s*\d+\s+save\b", line)]
    assert len(listed) == 2


def test_stop_numbers_leave_the_saves():
    lines = ["ngspice 303 -> status\n", "1    save out\n", "2    save in\n", "3    stop when time > 3e-09\n",
             "3 : condition met: stop  when time > 3e-09\n"]
    assert pd_bench.stop_numbers(lines) == ["3"]


def test_status_without_a_stop_fails():
    with pytest.raises(SimulationError, match="no stop"):
        pd_bench.stop_numbers(["1    save out\n", "loop_listed\n"])


def test_run_to_the_last_stop(tmp_path):
    stops = [3e-9, 5e-9]
    (t, _, stop), seen, _ = run_rc(tmp_path, stops, [0.1, 0.0])
    assert stop == 5e-9
    assert t[-1] == pytest.approx(5e-9)


def test_run_that_never_settles_fails(tmp_path):
    with pytest.raises(SimulationError, match="settling limit"):
        run_rc(tmp_path, [3e-9, 5e-9], [0.1, 0.1])


def test_broken_deck_fails(tmp_path):
    setup = PipeSetup(tmp_path)
    text = "* broken\nr1 in out\n.control\ntran 1p 1n uic\necho \"loop_halted\"\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        pd_bench.run_until_settled(setup, "loop", text, [0.5e-9, 1e-9], ["v(out)"], lambda *args: 0.0)
