import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from klorx import blocks, logic_run, model
from klorx.deck import Setup, SimulationError
from klorx.model_channel import channel_sparameters
from klorx.model_eye import PERIOD, UI, q_factor
from klorx.model_plant import IDLE, Plant, wrap
from klorx.prbs import gray_symbols, msb_lsb, prbs7

WCLK = 32                   # symbols a CLK312 period, one call of the plant
LOCK_TOLERANCE = 0.02       # UI
LOCK_RUN = 2048             # symbols a start
LOCK_STARTS = 16            # a sixteenth of a UI apart
DRIFT_SYMBOLS = 200_000
DRIFT_START = 0.55          # UI of control offset, 0.05 UI short of a trip
DRIFT_RATE = 1.0            # ps/us
SETTLE = 2048               # symbols before the checker aligns
JITTER_RUN = 20_000         # symbols of the locked run that gives the sampling jitter
BER = 1e-12


def worst(values):
    """Largest magnitude of a list of figures; an empty list or a non-finite figure fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite figures to take the worst of")
    return float(np.max(np.abs(values)))


# PRBS CHECKER
class Checker:
    """Aligns once on the first whole pattern, then counts every bit that differs."""

    def __init__(self):
        msb, lsb = msb_lsb(gray_symbols(prbs7(2 * PERIOD)))
        self.msb = np.asarray(msb, dtype=int)
        self.lsb = np.asarray(lsb, dtype=int)
        self.offset = None
        self.position = 0
        self.errors = 0
        self.bits = 0

    def feed(self, msb, lsb):
        msb = np.asarray(msb, dtype=int)
        lsb = np.asarray(lsb, dtype=int)
        if self.offset is None:
            if len(msb) < PERIOD:
                raise ValueError("the checker aligns on one whole pattern")
            scores = [np.sum(msb[:PERIOD] != np.roll(self.msb, -k)) + np.sum(lsb[:PERIOD] != np.roll(self.lsb, -k))
                      for k in range(PERIOD)]
            self.offset = int(np.argmin(scores))
        index = (self.offset + self.position + np.arange(len(msb))) % PERIOD
        self.errors += int(np.sum(msb != self.msb[index]) + np.sum(lsb != self.lsb[index]))
        self.bits += 2 * len(msb)
        self.position += len(msb)


# SETTINGS AS THE LOGIC LEAVES THEM
def trained_controls(params, pd_trim=0):
    """Controls with the termination at its flip code and each threshold at its eye's middle."""
    lock = model.locked_state(params, pd_trim=pd_trim)
    delay = model.eye_centre(params) + lock["phase_ui"] * UI
    codes = []
    for wanted, step, offset in zip(model.ideal_thresholds(params, delay), params["slicer_dac_step_v"],
                                    params["slicer_offset_v"]):
        codes.append(int(np.clip(round((wanted - offset) / step), -128, 127)))
    controls = dict(IDLE)
    controls.update(thr_lo=codes[0], thr_mid=codes[1], thr_hi=codes[2], term_trim=params["term_flip_code"],
                    pd_trim=pd_trim)
    return controls


# LOCK
def pattern_split(phases, start, period=PERIOD):
    """Error from the final phase, and the part of it that repeats with the pattern.

    The repeating part is the mean over the whole periods from start to the end.
    """
    tail = phases[start:]
    final = np.angle(np.mean(np.exp(2j * np.pi * tail))) / (2 * np.pi)
    error = wrap(phases - final)
    index = np.arange(len(phases)) % period
    shape = np.array([error[start:][index[start:] == k].mean() for k in range(period)])
    return error, shape[index]


def lock_time(phases, tolerance=LOCK_TOLERANCE, period=PERIOD):
    """Symbols until the sampling phase enters the tolerance around its final value and stays.

    Phases are in UI, one a symbol. The pattern's own jitter repeats with the
    pattern, so its mean shape over the last quarter of the run is taken out of
    every symbol before the test. A run that is outside the tolerance in its last
    quarter has not locked and raises ValueError.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 8 * period or not np.all(np.isfinite(phases)):
        raise ValueError("need a finite phase for every symbol of a long enough run")
    tail_start = len(phases) - (len(phases) // 4) // period * period
    error, pattern = pattern_split(phases, tail_start, period)
    outside = np.nonzero(np.abs(error - pattern) > tolerance)[0]
    if len(outside) and outside[-1] >= tail_start:
        raise ValueError("the phase has not settled by the end of the run")
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def run_phases(plant, controls, symbols):
    plant.trace = []
    for _ in range(symbols // WCLK):
        plant.advance(WCLK, controls)
    phases = np.array([entry[1] for entry in plant.trace])
    plant.trace = None
    return phases


def lock_sweep(params, seed):
    """Worst lock time over starts a sixteenth of a UI apart and the detector's unstable null."""
    null = wrap(model.locked_state(params)["phase_ui"] + 0.5)
    starts = [wrap(-0.5 + k / LOCK_STARTS) for k in range(LOCK_STARTS)] + [null]
    controls = dict(IDLE)
    controls["term_trim"] = params["term_flip_code"]
    times = []
    for k, start in enumerate(starts):
        plant = Plant(params, seed=seed + k, start_phase_ui=start)
        times.append(lock_time(run_phases(plant, controls, LOCK_RUN)))
    return worst(times), starts, times


# RECENTRING AS DOC/LOGIC.RST TABULATES IT
def kick_calibration(plant, controls):
    """Kick code for half a UI from the phase sampler, integrator reset and pump held, swept from full
    KICK_UP to full KICK_DN.

    The reset is kept through the sweep, as the sequencer keeps it, because the control path's leak
    walks a held integrator far enough to move the flips.
    """
    held = dict(controls, cp_hold=True, cp_rst=True)
    samples = []
    for signed in range(-63, 64):
        step = dict(held, kick_up=1 if signed < 0 else 0, kick_dn=1 if signed > 0 else 0, handback=abs(signed))
        votes = [plant.advance(WCLK, step)["phase_smp"] for _ in range(3)]
        samples.append(sum(votes) >= 2)
    plant.advance(WCLK, controls)
    flips = [k for k in range(1, len(samples)) if samples[k] != samples[k - 1]]
    if len(flips) < 2:
        reach = plant.params["ps_kick_s"] * 1e12
        raise ValueError(f"kick calibration: {len(flips)} flip of the phase sampler over -{reach:.1f} to "
                         f"+{reach:.1f} ps of kick, so half a UI is out of the kick's reach")
    return flips[1] - flips[0]


class Recentring:
    """The sequencer's recentring, one step a WCLK period."""

    def __init__(self, kick_code):
        if not 1 <= kick_code <= 63:
            raise ValueError(f"kick code {kick_code} is out of range")
        self.kick_code = kick_code
        self.steps = []
        self.count = 0

    def controls(self, base, outputs):
        if not self.steps:
            if outputs["rail_hi"]:
                self._start("kick_up", "swap_in", base)
            elif outputs["rail_lo"]:
                self._start("kick_dn", "swap_out", base)
        if self.steps:
            return self.steps.pop(0)
        return dict(base, handback=self.kick_code)

    def _start(self, kick, swap, base):
        self.count += 1
        k = self.kick_code
        s = base[swap]
        hold = dict(base, handback=k)
        self.steps = [dict(hold, **{kick: 1, swap: not s}), dict(hold, **{kick: 3, swap: s})]
        self.steps += [dict(base, **{kick: 3, "handback": n, swap: s}) for n in range(k, -1, -1)]
        self.steps.append(dict(hold))


def drift_run(params, direction, seed, kick_code, symbols=DRIFT_SYMBOLS, rate=DRIFT_RATE, start=DRIFT_START,
              sequencer=None):
    """Checker errors and bits of a drift run from 0.05 UI short of a trip, the recentrings, merged
    pulses with their widths and the symbol at which the first recentring began."""
    controls = trained_controls(params)
    controls["handback"] = kick_code
    lock = model.locked_state(params)["phase_ui"]
    plant = Plant(params, seed=seed, start_phase_ui=lock, drift_ps_per_us=direction * rate,
                  control_start_ui=direction * start)
    sequencer = sequencer or Recentring(kick_code)
    checker = Checker()
    outputs = plant.advance(WCLK, controls)
    done = WCLK
    pending_msb, pending_lsb = [], []
    first_trip = None
    while done < symbols:
        result = plant.advance(WCLK, sequencer.controls(controls, outputs))
        if first_trip is None and sequencer.count:
            first_trip = done
        outputs = result
        done += WCLK
        if done <= SETTLE:
            continue
        pending_msb.append(result["msb"])
        pending_lsb.append(result["lsb"])
        if sum(len(m) for m in pending_msb) >= PERIOD:
            checker.feed(np.concatenate(pending_msb), np.concatenate(pending_lsb))
            pending_msb, pending_lsb = [], []
    if pending_msb:
        checker.feed(np.concatenate(pending_msb), np.concatenate(pending_lsb))
    return {"errors": checker.errors, "bits": checker.bits, "recentrings": sequencer.count,
            "merged": plant.merged + plant.late_merges, "merge_widths": plant.merge_widths, "first_trip": first_trip}


# EYE WIDTH
def sampling_jitter(params, seed):
    """Jitter of the locked sampling instant against the data (s).

    Returns the peak-to-peak of the part that repeats with the pattern (the loop's
    answer to the detector's pattern jitter) and the rms of the rest, which holds
    the reference jitter and the noise on the crossings.
    """
    plant = Plant(params, seed=seed, start_phase_ui=model.locked_state(params)["phase_ui"])
    phases = run_phases(plant, trained_controls(params), JITTER_RUN)
    start = SETTLE + (len(phases) - SETTLE) % PERIOD
    error, pattern = pattern_split(phases, start)
    bounded = float(np.ptp(pattern[start:]) * UI)
    random = float(np.std((error - pattern)[start:]) * UI)
    return bounded, random


# THRESHOLDS AFTER THE LOGIC
def threshold_error(params_path, work_dir, seed):
    """Worst threshold error after the logic's bring-up around the plant (mV), with the bring-up's result."""
    result = logic_run.run_bringup(params_path, work_dir, seed=seed)
    if result.get("status") != "ok":
        raise ValueError(f"bring-up ended with {result.get('status')} (error code {result.get('error_code')})")
    params = blocks.load(params_path)
    lock = model.locked_state(params, pd_trim=result["pd_trim"])
    delay = model.eye_centre(params) + lock["phase_ui"] * UI
    errors = model.threshold_error_mv(params, result["thr_codes"], delay)
    return worst(errors), result


# COMMAND BENCH
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vcc = float(os.environ["SIGNOFF_VCC"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set or not a number", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    errors = (SimulationError, ValueError, RuntimeError, OSError, ImportError)
    log = []

    def note(text):
        log.append(text)
        print(text, file=sys.stderr)

    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        setup = Setup(run_dir, header, netlist, vcc, vdd, corner)
        params = blocks.measure_blocks(setup)
        params_path = run_dir / "model_params.json"
        blocks.save(params, params_path)
        params = blocks.load(params_path)
        note(f"block decks at {corner}: ngspice CPU s {json.dumps(params.get('cpu_s', {}))}")
        started = time.process_time()
        children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        channel_sparameters(run_dir=run_dir)
        lock = model.locked_state(params)
        note(f"eye centre {model.eye_centre(params) * 1e12:.1f} ps after the symbol leaves, "
             f"smallest eye with the slicers' memory {model.analog(params).eye * 1e3:.1f} mV, "
             f"locked phase {lock['phase_ui']:+.3f} UI")
    except errors as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    # Every figure is tried, so one that fails still leaves the others in the log.
    figures = {}
    failed = []

    def lock_figure():
        worst_time, starts, times = lock_sweep(params, seed)
        note("lock from " + ", ".join(f"{s:+.4f}: {t}" for s, t in zip(starts, times)) + " (UI: symbols)")
        return {"lock_ui": worst_time}

    def drift_figures():
        plant = Plant(params, seed=seed, start_phase_ui=lock["phase_ui"])
        controls = trained_controls(params)
        for _ in range(SETTLE // WCLK):
            plant.advance(WCLK, controls)
        kick_code = kick_calibration(plant, controls)
        note(f"kick code {kick_code} for half a UI (ps_kick_s {params['ps_kick_s'] * 1e12:.1f} ps at code 63), "
             f"pulses under {params['ps_min_pulse_running_s'] * 1e12:.1f} ps merge")
        out = {}
        for name, direction in (("drift_late_errors", 1), ("drift_early_errors", -1)):
            try:
                run = drift_run(params, direction, seed, kick_code)
                if run["recentrings"] != 1 or run["first_trip"] <= SETTLE + PERIOD:
                    raise ValueError(f"{run['recentrings']} recentrings, the first at symbol {run['first_trip']}, "
                                     "where one after the checker's alignment is expected")
            except errors as failure:
                failed.append(f"{name}: {failure}")
                continue
            out[name] = run["errors"]
            widths = run["merge_widths"]
            spread = f" {min(widths) * 1e12:.1f} to {max(widths) * 1e12:.1f} ps wide" if widths else ""
            note(f"{name}: {run['errors']} errors in {run['bits']} bits, recentring at symbol "
                 f"{run['first_trip']}, {run['merged']} merged pulses{spread}")
        return out

    def eye_figure():
        bounded, random = sampling_jitter(params, seed)
        noise = params["ctle_noise_v_rms"]
        memory = ", ".join(f"{value * 1e3:.2f}" for value in params["slicer_memory_v"])
        note(f"eye width estimate at {BER:g}: worst case of the PRBS7 pattern from the pulse response, "
             f"each slicer's memory of its previous decision ({memory} mV, low, middle, high), "
             f"Gaussian CTLE output noise {noise * 1e3:.2f} mV rms (its .noise; the slicer preamp's noise is not "
             f"in the parameters), sampling jitter {random * 1e12:.2f} ps rms random (0.2 ps rms on the reference "
             f"and the crossings' noise through the loop) and {bounded * 1e12:.2f} ps peak-to-peak bounded "
             f"(the loop's answer to the detector's pattern jitter), Q = {q_factor(BER):.2f}")
        return {"eye_width_ui": model.eye_width_ui(params, random, bounded, BER)}

    def threshold_figure():
        error, result = threshold_error(params_path, run_dir / "logic", seed)
        note(f"bring-up by the logic: {json.dumps(result, default=str)}")
        return {"thr_err_mv": error}

    for part in (lock_figure, drift_figures, eye_figure, threshold_figure):
        try:
            figures.update(part())
        except errors as failure:
            failed.append(f"{part.__name__}: {failure}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - children
    note(f"model: {time.process_time() - started:.1f} CPU s in Python, {cpu:.1f} CPU s in child processes "
         f"(channel AC, the logic's Icarus run)")
    for failure in failed:
        note(f"model: {failure}")
    (run_dir / "model_bench.log").write_text("\n".join(log) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
