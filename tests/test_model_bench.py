import os
import subprocess
import sys
from functools import partial
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from klorx import blocks, model, model_bench
from klorx.deck import SimulationError
from klorx.model_bench import Checker, lock_time, pattern_split, trained_controls, worst
from klorx.model_eye import PERIOD, UI
from klorx.prbs import gray_symbols, msb_lsb, prbs7

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def params():
    return blocks.load(CASES / "model_params.json")


# LOCK TIME
def settling(tau, start=0.3, symbols=2048, ripple=0.015):
    n = np.arange(symbols)
    pattern = ripple * np.sin(2 * np.pi * 3 * (n % PERIOD) / PERIOD)
    return 0.1 + start * np.exp(-n / tau) + pattern


@pytest.mark.parametrize("tau", [40, 80])
def test_lock_time_of_an_exponential(tau):
    # 0.3 UI decays to 0.02 UI after tau ln 15; the pattern's own ripple is not counted
    assert lock_time(settling(tau)) == pytest.approx(tau * np.log(15), abs=1.5)


def test_lock_time_across_the_wrap():
    phases = (settling(40) + 0.38 + 0.5) % 1.0 - 0.5
    assert lock_time(phases) == pytest.approx(40 * np.log(15), abs=1.5)


@pytest.mark.parametrize("phases", [
    (0.001 * np.arange(2048) + 0.5) % 1.0 - 0.5,
    np.zeros(500),
    np.where(np.arange(2048) == 7, np.nan, 0.0),
])
def test_unsettled_short_or_garbled_runs_fail(phases):
    with pytest.raises(ValueError):
        lock_time(phases)


def test_pattern_split_separates_bounded_from_random():
    n = np.arange(20 * PERIOD)
    rng = np.random.default_rng(4)
    pattern = 0.01 * np.sin(2 * np.pi * (n % PERIOD) / PERIOD)
    phases = 0.2 + pattern + rng.normal(0, 0.001, len(n))
    error, repeating = pattern_split(phases, 0)
    assert np.ptp(repeating) == pytest.approx(0.02, abs=0.002)
    assert np.std(error - repeating) == pytest.approx(0.001, rel=0.1)


# WORST FIGURE
def test_worst_in_either_order():
    assert worst([3.0, -5.0, 1.0]) == 5.0
    assert worst([-5.0, 3.0, 1.0]) == 5.0
    assert worst([1.0, 2.0]) == worst([2.0, 1.0]) == 2.0
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(ValueError):
            worst(bad)


# CHECKER
def stream(count, start=5):
    msb, lsb = msb_lsb(gray_symbols(prbs7(2 * (count + start + PERIOD))))
    return np.asarray(msb[start:start + count]), np.asarray(lsb[start:start + count])


def test_checker_counts_flipped_and_slipped_bits():
    msb, lsb = stream(600)
    checker = Checker()
    checker.feed(msb, lsb)
    assert (checker.errors, checker.bits) == (0, 1200)

    flipped = Checker()
    lsb_bad = lsb.copy()
    lsb_bad[300] ^= 1
    flipped.feed(msb, lsb_bad)
    assert flipped.errors == 1

    slipped = Checker()
    keep = np.r_[0:300, 301:600]
    slipped.feed(msb[keep], lsb[keep])
    assert slipped.errors > 100


def test_checker_needs_a_whole_pattern():
    msb, lsb = stream(100)
    with pytest.raises(ValueError):
        Checker().feed(msb, lsb)


# THRESHOLDS
def test_trained_thresholds_sit_in_the_middle_of_each_eye(params):
    controls = trained_controls(params)
    codes = [controls["thr_lo"], controls["thr_mid"], controls["thr_hi"]]
    errors = model.threshold_error_mv(params, codes)
    assert max(abs(e) for e in errors) <= 0.5 * 1e3 * max(params["slicer_dac_step_v"]) + 0.1
    assert codes[0] < codes[1] < codes[2]


def test_ideal_thresholds_without_memory_are_the_middles_of_the_eyes(params):
    table = model.analog(params).table
    delay = model.eye_centre(params)
    for wanted, (low, high) in zip(model.ideal_thresholds(params), ((-3, -1), (-1, 1), (1, 3))):
        upper = min(table.value(n, delay) for n in np.nonzero(table.symbols == high)[0])
        lower = max(table.value(n, delay) for n in np.nonzero(table.symbols == low)[0])
        assert wanted == pytest.approx((upper + lower) / 2, abs=1e-12)


def test_ideal_thresholds_move_with_the_memory_of_each_slicer(params):
    # at one instant the middle of each eye that a slicer sees moves by less than its memory, and the
    # memory of one slicer leaves the others alone
    delay = model.eye_centre(params)
    bare = model.ideal_thresholds(params, delay)
    moved = model.ideal_thresholds(dict(params, slicer_memory_v=[0.0, 0.01, 0.0]), delay)
    assert moved[0] == bare[0] and moved[2] == bare[2]
    assert abs(moved[1] - bare[1]) <= 0.01
    with_memory = dict(params, slicer_memory_v=[0.012] * 3)
    controls = trained_controls(with_memory)
    codes = [controls["thr_lo"], controls["thr_mid"], controls["thr_hi"]]
    locked = model.eye_centre(with_memory) + model.locked_state(with_memory)["phase_ui"] * UI
    errors = model.threshold_error_mv(with_memory, codes, locked)
    assert max(abs(e) for e in errors) <= 0.5 * 1e3 * max(params["slicer_dac_step_v"]) + 0.1


def test_threshold_error_carries_offset_and_sign(params):
    ideal = model.ideal_thresholds(params)
    errors = model.threshold_error_mv(params, [0, 0, 0])
    for error, wanted, offset in zip(errors, ideal, params["slicer_offset_v"]):
        assert error == pytest.approx(1e3 * (offset - wanted))
    raised = model.threshold_error_mv(params, [10, 0, 0])
    assert raised[0] - errors[0] == pytest.approx(10e3 * params["slicer_dac_step_v"][0])
    with pytest.raises(ValueError):
        model.threshold_error_mv(params, [0, 0])
    with pytest.raises(ValueError):
        model.threshold_error_mv(params, [0, 200, 0])


# LOCK AND EYE FOR THE LANE
def test_locked_state_from_a_reference(params):
    centre = model.eye_centre(params)
    state = model.locked_state(params, reference_delay_s=0.2e-9, t_start_s=11e-9)
    assert abs(state["int_v"]) <= 0.4
    phase = (state["sampling_delay_s"] - centre) / UI
    assert phase == pytest.approx(state["phase_ui"], abs=2e-3)
    # a reference a tenth of a UI later needs a tenth of a UI less delay from the control
    later = model.locked_state(params, reference_delay_s=0.21e-9, t_start_s=11e-9)
    moved = model.control_delay(params, later["control_v"]) - model.control_delay(params, state["control_v"])
    assert moved == pytest.approx(-10e-12, abs=0.5e-12)


def test_smallest_eye_matches_the_pattern_table(params):
    # two whole periods before the samples hold the pulse's 20 ns tail
    symbols = gray_symbols(prbs7(2 * 4 * PERIOD))
    centre = model.eye_centre(params)
    times = centre + UI * np.arange(2 * PERIOD, 3 * PERIOD)
    assert model.smallest_eye_mv(params, symbols, times) == pytest.approx(1e3 * model.analog(params).eye, rel=0.01)
    with pytest.raises(ValueError):
        model.smallest_eye_mv(params, symbols, times[:5])


# COMMAND BENCH
def test_bench_fails_without_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "klorx.model_bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


def bench_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    for name in ("corner.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(model_bench, "Setup", lambda *args: SimpleNamespace())


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys, params):
    # short drift runs that still trip after the checker aligns; the logic's own bench covers its bring-up
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(model_bench.blocks, "measure_blocks", lambda setup: dict(params), raising=False)
    monkeypatch.setattr(model_bench, "threshold_error", lambda path, folder, seed: (3.5, {"status": "ok"}))
    monkeypatch.setattr(model_bench, "drift_run", partial(model_bench.drift_run, symbols=10000, rate=20.0,
                                                          start=0.5))
    monkeypatch.setattr(model_bench, "JITTER_RUN", 4096)
    assert model_bench.main() == 0
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    assert set(figures) == {"lock_ui", "drift_late_errors", "drift_early_errors", "eye_width_ui", "thr_err_mv"}
    assert 20 < float(figures["lock_ui"]) < 400
    assert figures["drift_late_errors"] == figures["drift_early_errors"] == "0"
    assert figures["thr_err_mv"] == "3.5"
    assert (tmp_path / "run/model_params.json").is_file()


@pytest.mark.parametrize("failure", ["simulation", "missing key"])
def test_bench_fails_on_bad_blocks(monkeypatch, tmp_path, capsys, params, failure):
    bench_environment(monkeypatch, tmp_path)

    def measure(setup):
        if failure == "simulation":
            raise SimulationError("fe_ac: ngspice failed")
        broken = dict(params)
        del broken["int_cap_f"]
        return broken

    monkeypatch.setattr(model_bench.blocks, "measure_blocks", measure, raising=False)
    assert model_bench.main() == 1
    assert " = " not in capsys.readouterr().out


# CTLE COMPRESSION
def test_compression_bends_only_the_outer_levels(params):
    slice_ = model.analog(params)
    gain = slice_.ctle_h[0].real
    small = np.array([-0.01, 0.01])
    assert np.allclose(slice_.compress(small), small, rtol=2e-3)
    # a transfer that loses 10 % at its ends takes 10 % off an outer level there
    bent = dict(params, ctle_dc_in_v=[-0.6, -0.3, 0.0, 0.3, 0.6], ctle_dc_out_v=[-0.27, -0.15, 0.0, 0.15, 0.27])
    out = model.analog(bent).compress(np.array([-0.6, 0.3, 0.6]) * gain)
    assert out / gain == pytest.approx([-0.54, 0.3, 0.54], rel=1e-6)


# THRESHOLD ERROR AFTER THE LOGIC
def fake_bringup(result):
    def run_bringup(params_path, work_dir, seed=1):
        return dict(result)
    return run_bringup


def test_threshold_error_of_the_logic_codes(monkeypatch, params, tmp_path):
    path = CASES / "model_params.json"
    controls = trained_controls(params)
    codes = [controls["thr_lo"], controls["thr_mid"], controls["thr_hi"]]
    monkeypatch.setattr(model_bench.logic_run, "run_bringup",
                        fake_bringup({"status": "ok", "thr_codes": codes, "pd_trim": 0}))
    error, _ = model_bench.threshold_error(path, tmp_path, 1)
    assert error <= 0.5 * 1e3 * max(params["slicer_dac_step_v"]) + 0.1

    # four codes low on the middle slicer is about 10 mV low
    codes[1] -= 4
    monkeypatch.setattr(model_bench.logic_run, "run_bringup",
                        fake_bringup({"status": "ok", "thr_codes": codes, "pd_trim": 0}))
    error, _ = model_bench.threshold_error(path, tmp_path, 1)
    assert error == pytest.approx(4e3 * params["slicer_dac_step_v"][1], abs=1.3)


def test_threshold_error_fails_when_the_bringup_does(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench.logic_run, "run_bringup",
                        fake_bringup({"status": "threshold adaptation", "error_code": 5}))
    with pytest.raises(ValueError):
        model_bench.threshold_error(CASES / "model_params.json", tmp_path, 1)


def test_bench_prints_what_it_could_and_fails(monkeypatch, tmp_path, capsys, params):
    # a kick short of half a UI stops both drift rows, while the other figures still print
    bench_environment(monkeypatch, tmp_path)
    short = dict(params, ps_kick_s=30e-12)
    monkeypatch.setattr(model_bench.blocks, "measure_blocks", lambda setup: dict(short), raising=False)
    monkeypatch.setattr(model_bench, "threshold_error", lambda path, folder, seed: (3.5, {"status": "ok"}))
    monkeypatch.setattr(model_bench, "JITTER_RUN", 4096)
    assert model_bench.main() == 1
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    assert set(figures) == {"lock_ui", "eye_width_ui", "thr_err_mv"}
    assert "out of the kick's reach" in out.err


# KICK AND RECENTRING
@pytest.mark.parametrize("kick, code", [(91.6e-12, 34), (70e-12, 45)])
def test_kick_calibration_through_a_leaking_integrator(params, kick, code):
    # 300 nA at the centre walks a held integrator by tenths of a UI during the sweep
    leak = 3e-7 + 7.5e-7 * np.asarray(params["ctl_int_v"])
    leaky = dict(params, ps_kick_s=kick, ctl_leak_a=list(leak))
    plant = model_bench.Plant(leaky, seed=1)
    found = model_bench.kick_calibration(plant, trained_controls(leaky))
    assert abs(found - code) <= 1


def strong_kick(params):
    return dict(params, ps_kick_s=91.6e-12, ps_min_pulse_running_s=45e-12)


def test_recentring_toward_later_data_with_a_matched_kick(params):
    run = model_bench.drift_run(strong_kick(params), 1, 1, 34, symbols=12000, start=0.57)
    assert run["recentrings"] == 1 and run["first_trip"] > model_bench.SETTLE + PERIOD
    assert run["merged"] == 0 and run["errors"] == 0


def test_a_kick_past_half_a_ui_merges_pulses_only_toward_later_data(params):
    # 58 ps of kick leaves a 42 ps high phase after the input swap, under the 45 ps the cells pass
    late = model_bench.drift_run(strong_kick(params), 1, 1, 40, symbols=12000, start=0.57)
    early = model_bench.drift_run(strong_kick(params), -1, 1, 40, symbols=12000, start=0.58)
    assert late["merged"] == 2 and late["errors"] > 0
    assert early["recentrings"] == 1 and early["merged"] == 0
