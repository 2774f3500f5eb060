import os

import cocotb
import numpy as np

from harness import ADAPT, ALIGN, DETECTOR_TRIM, ERRORS, RECENTRE, RUN, STATUS, Bench, bring_up
from klorx import model, model_plant

PARAMS = os.environ.get("KLORX_PARAMS", "")
AFTER_LOCK = 512               # WCLK periods of checking after alignment
TRIP_LIMIT = 20000             # WCLK periods to wait for a rail trip, 1.28 UI of drift at 1 ps/us
THR_ERROR_MV = 8
KICK_ERROR_UI = 0.05


def params():
    return model.load(PARAMS)


def expected_term_code(parameters):
    """First code at which the model's TERM_CMP falls, found by probing a spare plant."""
    probe = model.Plant(parameters, seed=99)
    controls = dict(model_plant.IDLE)
    for code in range(32):
        controls["term_trim"] = code
        if not probe.advance(1, controls)["term_cmp"]:
            return code
    return None


async def checker_clean(bench, periods=AFTER_LOCK):
    """Clears the error count, runs, and returns (errors, status)."""
    await bench.write(ERRORS, 0)
    status = await bench.run(periods)
    return await bench.read(ERRORS), status


def check_codes(parameters, codes, log):
    problems = []
    term = expected_term_code(parameters)
    if codes["term_code"] != term:
        problems.append(f"termination code {codes['term_code']}, model's TERM_CMP flips at {term}")
    low, middle, high = codes["thr_codes"]
    if not low < middle < high:
        problems.append(f"thresholds out of order: {codes['thr_codes']}")
    lock = model.locked_state(parameters, pd_trim=codes["pd_trim"])
    delay = model.eye_centre(parameters) + lock["phase_ui"] * model.UI
    errors = model.threshold_error_mv(parameters, codes["thr_codes"], delay)
    log.info("threshold error at the locked phase (mV): %s", np.round(errors, 2).tolist())
    if max(abs(e) for e in errors) > THR_ERROR_MV:
        problems.append(f"threshold error {np.round(errors, 2).tolist()} mV beyond {THR_ERROR_MV} mV")
    half_ui_codes = 0.5 * model.UI / (parameters["ps_kick_s"] / model_plant.KICK_CODES)
    kick_error = abs(codes["kick_code"] - half_ui_codes) / half_ui_codes * 0.5
    if kick_error > KICK_ERROR_UI:
        problems.append(f"kick code {codes['kick_code']} for half a UI, model's {half_ui_codes:.1f}")
    return problems


# CASES
@cocotb.test()
async def bringup(dut):
    """Bring-up from the eye centre, then an error-free checker."""
    parameters = params()
    bench = Bench(dut, model.Plant(parameters, seed=1))
    codes = await bring_up(bench)
    dut._log.info("codes %s", codes)
    assert codes["status"] == "ok", f"bring-up ended with {codes['status']}"
    problems = check_codes(parameters, codes, dut._log)
    errors, status = await checker_clean(bench)
    if errors or not status & 0x40:
        problems.append(f"checker: {errors} errors, status {status:#x} after alignment")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def bringup_drift(dut):
    """Bring-up far from the eye centre with 1 ps/us of drift, so that a trip falls inside a sweep.

    The pump is held through the kick calibration, about 0.07 UI of drift, and the
    loop then locks on the side nearer the start. A start 0.5 UI off is carried
    past the detector's null and locks on the side the drift leaves, so it never
    trips during the sweeps. A start 0.35 UI early locks about 0.42 UI late, far
    enough from the null to pick its side every time, and trips late in adaptation
    or during the detector trim.
    """
    parameters = params()
    bench = Bench(dut, model.Plant(parameters, seed=2, start_phase_ui=-0.35, drift_ps_per_us=1.0))
    codes = await bring_up(bench)
    dut._log.info("codes %s, recentrings %s", codes, bench.recentrings)
    assert codes["status"] == "ok", f"bring-up ended with {codes['status']}"
    inside = [phase for _, phase in bench.recentrings if phase in (ADAPT, DETECTOR_TRIM)]
    assert inside, f"no recentring inside a sweep: {bench.recentrings}"
    problems = check_codes(parameters, codes, dut._log)
    errors, status = await checker_clean(bench)
    if errors or not status & 0x40:
        problems.append(f"checker: {errors} errors, status {status:#x} after alignment")
    assert not problems, "; ".join(problems)


async def recentre_once(dut, start, drift, direction):
    """Bring-up, then drift until a rail trip, with no checker error and no realignment after it."""
    bench = Bench(dut, None)
    plant = model.Plant(params(), seed=3, start_phase_ui=start, drift_ps_per_us=drift)
    codes = await bring_up(bench, plant=plant)
    assert codes["status"] == "ok", f"bring-up ended with {codes['status']}"
    await bench.write(ERRORS, 0)
    await bench.write(RECENTRE, 0)
    before = len(bench.recentrings)
    await bench.run(TRIP_LIMIT, lambda status: bool(status & 0xA0))
    assert len(bench.recentrings) > before, f"no rail trip within {TRIP_LIMIT} WCLK periods"
    status = await bench.run(AFTER_LOCK)
    errors = await bench.read(ERRORS)
    moves = await bench.read(RECENTRE)
    dut._log.info("drift %+.1f ps/us: recentrings %s, errors %d", drift, bench.recentrings, errors)
    assert not status & 0x20, f"error code set after the recentring, status {status:#x}"
    assert status & 0x40 and (status & 0xF) == RUN, f"word not aligned after the recentring, status {status:#x}"
    assert errors == 0, f"{errors} checker errors through the recentring"
    seen = {moved for moved, _ in bench.recentrings[before:]}
    assert direction in seen, f"recentring directions seen: {sorted(seen)}, not {direction}"
    realigned = (await bench.read(ALIGN)) >> 8
    assert realigned == 0, f"{realigned} realignments after the recentring"
    assert moves, "recentring counter did not move"


# Where the loop locks decides whether the first trip falls inside the bring-up, so the wait after
# alignment covers the full UI of drift to the next one. Each direction is a case of its own, so the
# two run side by side.
@cocotb.test()
async def recentring_later(dut):
    """A recentring toward later data after alignment, with no checker error and no realignment."""
    await recentre_once(dut, -0.1, 1.0, "later")


@cocotb.test()
async def recentring_earlier(dut):
    """A recentring toward earlier data after alignment, with no checker error and no realignment."""
    await recentre_once(dut, 0.1, -1.0, "earlier")


@cocotb.test()
async def input_too_small(dut):
    """At a quarter of the input the plateaus are narrower than the least opening."""
    parameters = params()
    bench = Bench(dut, model.Plant(parameters, seed=4, input_scale=0.25))
    codes = await bring_up(bench)
    dut._log.info("codes %s", codes)
    assert codes["status"] == "threshold adaptation", f"bring-up ended with {codes['status']}"
    assert codes["phase"] == ADAPT
    status = await bench.read(STATUS)
    assert status & 0x20 and not status & 0x10
