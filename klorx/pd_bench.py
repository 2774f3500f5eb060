import argparse
import json
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq

from klorx import blocks, lane, measure
from klorx.deck import (MAX_STEP, POWER_UP, READY, STEP, UI, Setup, SimulationError, check_corners, clock_source,
                        code_bits, input_common_mode, saved_vectors, supplies, tie)

LEAD_SYMBOLS = 12           # channel delay and the first symbols' tail
SETTLE_UI = 64              # first check of the drift
SETTLE_STEP_UI = 32         # further settling between checks
SETTLE_LIMIT_UI = 192       # a loop still moving after this is refused
PERIOD_UI = 127             # PAM4 symbols of PRBS7 repeat every 127 UI
WINDOW_UI = 32              # drift windows
OFFSETS_UI = {"plus": 0.5, "minus": -0.5}
DRIFT_LIMIT_UI = 0.02       # change of the mean phase across the window that still counts as locked
COLUMNS = ["ctle", "slicer_clock", "control", "intp", "intn", "limiter", "pd_clock", "vbn"]
VBN_TOLERANCE = 0.005      # vbn within 0.5 % of its mean over the window


# PHASES
def wrapped(phase_ui):
    """Phase folded into [-0.5, 0.5) UI."""
    return (np.asarray(phase_ui, dtype=float) + 0.5) % 1.0 - 0.5


def circular_mean_ui(phases_ui):
    phases = np.asarray(phases_ui, dtype=float)
    if phases.size == 0:
        raise ValueError("no phases to average")
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases)))
    return float(wrapped(angle / (2 * np.pi)))


def sampling_phases(edges, aperture, t_start, eye_centre):
    """Middle slicer's sampling instants against the eye centre of their own symbols (UI)."""
    return wrapped((np.asarray(edges) + aperture - t_start - eye_centre) / UI)


def mean_phase(edges, aperture, t_start, eye_centre):
    """Circular mean of the sampling phases at these edges (UI), refusing a window with too few of them."""
    phases = sampling_phases(edges, aperture, t_start, eye_centre)
    if not np.all(np.isfinite(phases)):
        raise SimulationError("a slicer clock edge is not a number")
    if len(phases) < WINDOW_UI // 2:
        raise SimulationError(f"only {len(phases)} slicer clock edges in the window")
    return circular_mean_ui(phases)


def repeat_drift(edges, aperture, t_start, eye_centre, stop):
    """Mean phase over the last WINDOW_UI before stop less the mean over the same symbols a period earlier.

    The detector's pattern moves the lock with the PRBS7 period, so only windows a period apart show
    whether the loop has settled.
    """
    edges = np.asarray(edges, dtype=float)
    means = [mean_phase(edges[(edges >= end - WINDOW_UI * UI) & (edges < end)], aperture, t_start, eye_centre)
             for end in (stop, stop - PERIOD_UI * UI)]
    return float(wrapped(means[0] - means[1]))


def worst(errors):
    """The error of largest magnitude, keeping its sign."""
    values = list(errors)
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite error to judge")
    return max(values, key=abs)


# STARTING POINT AND CONTROL OFFSETS FROM THE MODEL
EXTRAPOLATION = 1.3     # of the model's integrator span, searched for the control offsets


def extrapolated(x, xs, ys):
    """Table lookup that continues the end segments straight beyond the table."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if len(xs) < 2 or np.any(np.diff(xs) <= 0):
        raise ValueError("a table needs two or more rising points")
    if x < xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x > xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


def offset_integrator(params, offset_ui):
    """intp - intn at which the phase shifter has added offset_ui to its delay at the centre."""
    control_centre = extrapolated(0.0, params["ctl_int_v"], params["ctl_control_v"])
    delay_centre = extrapolated(control_centre, params["ps_control_v"], params["ps_delay_s"])
    ints = np.asarray(params["ctl_int_v"], dtype=float)
    reach = EXTRAPOLATION * (ints[-1] - ints[0]) / 2

    def extra(int_v):
        control = extrapolated(int_v, params["ctl_int_v"], params["ctl_control_v"])
        return extrapolated(control, params["ps_control_v"], params["ps_delay_s"]) - delay_centre - offset_ui * UI

    if extra(-reach) * extra(reach) >= 0:
        raise ValueError(f"the phase shifter does not reach {offset_ui:+} UI within {reach:.2f} V of the integrator")
    return float(brentq(extra, -reach, reach, xtol=1e-6))


def leak_shift_ui(params, int_v):
    """Move of the locked phase when the integrator sits at int_v instead of its centre.

    The pump must supply the control path's extra leak, which the detector does by
    locking off its null by leak / gain, as in the model's own lock.
    """
    leak = extrapolated(int_v, params["ctl_int_v"], params["ctl_leak_a"])
    centre = extrapolated(0.0, params["ctl_int_v"], params["ctl_leak_a"])
    gain = params["pd_gain_a_per_ui"]
    if not np.isfinite(gain) or gain == 0:
        raise ValueError("the detector gain is zero or not a number")
    return float((leak - centre) / gain)


# CLOSED LOOP ON TRANSISTORS
FAILED = re.compile(r"^\s*(Error|ERROR)\b|simulation interrupted due to error|Timestep too small|"
                    r"simulation\(s\) aborted|doAnalyses: .*failed", re.M)
HALTED = "loop_halted"
LISTED = "loop_listed"
STOP_LINE = re.compile(r"^\s*(\d+)\s+stop\s+when\b")


def stop_numbers(lines):
    """Numbers of the stop breakpoints in the lines that ngspice's status command printed."""
    numbers = [found.group(1) for found in map(STOP_LINE.match, lines) if found]
    if not numbers:
        raise SimulationError("ngspice's status lists no stop breakpoint")
    return numbers


def settle_stops(settings, first_ui=SETTLE_UI, limit_ui=SETTLE_LIMIT_UI, step_ui=SETTLE_STEP_UI):
    """Stop times at which the drift is checked, from first_ui of settling to limit_ui."""
    if step_ui <= 0 or first_ui < 0 or limit_ui < first_ui:
        raise ValueError(f"settling from {first_ui} to {limit_ui} UI in steps of {step_ui} UI")
    counts = list(range(first_ui, limit_ui, step_ui)) + [limit_ui]
    return [loop_stop(settings, count) for count in counts]


def next_stop(stops, index, drift_ui):
    """None once the drift is within DRIFT_LIMIT_UI, else the next stop; no next stop is a failure."""
    if not np.isfinite(drift_ui):
        raise SimulationError("the drift over a pattern period is not a number")
    if abs(drift_ui) <= DRIFT_LIMIT_UI:
        return None
    if index + 1 >= len(stops):
        raise SimulationError(f"the loop still moves {drift_ui:+.3f} UI over a pattern period at the "
                              f"settling limit")
    return stops[index + 1]


def run_until_settled(setup, name, text, stops, probes, judge):
    """One transient to the last stop, halted at each stop until judge(t, wave, stop) accepts it.

    ngspice runs in pipe mode and resumes the same transient, so a loop that settles early costs no more
    than one run to its first stop.
    """
    path = setup.run_dir / f"{name}.sp"
    path.write_text(text)
    log = open(setup.run_dir / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-p", path.name], cwd=setup.run_dir, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def until(marker, what):
        seen = []
        for line in process.stdout:
            log.write(line)
            seen.append(line)
            if line.strip() == marker:
                break
        else:
            raise SimulationError(f"{name}: ngspice ended before {what}, see {log.name}")
        if FAILED.search("".join(seen)):
            raise SimulationError(f"{name}: ngspice failed, see {log.name}")
        return seen

    def halted():
        until(HALTED, "its stop")

    try:
        for index, stop in enumerate(stops):
            halted()
            try:
                t, wave = measure.read_wrdata(setup.run_dir / "loop.dat", COLUMNS)
            except ValueError as unread:
                raise SimulationError(f"{name}: {unread}") from unread
            if t[-1] < stop - MAX_STEP:
                raise SimulationError(f"{name}: the run ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
            following = next_stop(stops, index, judge(t, wave, stop))
            if following is None:
                return t, wave, stop
            # only the stop is deleted: 'delete all' took the saves with it, and the second resume after
            # that aborted with heap corruption
            process.stdin.write(f'status\necho "{LISTED}"\n')
            process.stdin.flush()
            numbers = stop_numbers(until(LISTED, "its status"))
            resume = [f"delete {' '.join(numbers)}"]
            resume += [] if following == stops[-1] else [f"stop when time > {following}"]
            resume += ["resume", "wrdata loop.dat " + " ".join(probes), f'echo "{HALTED}"']
            process.stdin.write("\n".join(resume) + "\n")
            process.stdin.flush()
    finally:
        try:
            process.stdin.write("quit\n")
            process.stdin.close()
        except OSError:
            pass
        for line in process.stdout:
            log.write(line)
        log.close()
        # wait4 gives this run's own CPU time while other decks run in other threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        setup.cpu_seconds[name] = usage.ru_utime + usage.ru_stime


def loop_deck(setup, settings, stops, judge):
    """Front end, slicers, detector, pump and control path, phase shifter and clock tree, the loop closed.

    It starts as the lane does: the integrator preset to the model's lock, CP_RST low and CP_HOLD
    asserted until the first symbols reach the detector. The demultiplexers are left out and their
    clock and data inputs are wire only. The run halts at each of the stops until judge accepts one.
    """
    stop = stops[-1]
    symbols = np.array(settings["symbols"])
    # the lane's pattern must last the whole run, or the detector idles and the trim walks the loop
    if settings["t_start"] + len(symbols) * UI < stop:
        raise SimulationError("the lane's symbols end before the detector loop does")
    common_mode = input_common_mode(setup)
    thresholds = [tie(code_bits(code, 8)) for code in settings["codes"]]
    release = lane.hold_release(settings)
    check_corners(lane.source_corners(settings, stop))
    preset = settings["preset"]
    body = [supplies(setup, separate_vdd4=False),
            "xbias iref vbn vcc 0 bias",
            lane.transmitter(symbols, settings["t_start"], common_mode),
            "xch txp txn rxp rxn channel",
            clock_source("ck", "clkp", "clkn", settings["reference_delay"], stop, common_mode),
            f"vrst rst_n 0 pwl(0 0 {READY} 0 {READY + 20e-12} {setup.vdd})",
            f"vhold cphold 0 pwl(0 0 {POWER_UP} {setup.vdd} {release} {setup.vdd} {release + 20e-12} 0)",
            f"xterm rxp rxn {tie(lane.term_bits(settings['term_code']))} vcc vdd 0 term",
            "xctle rxp rxn ctp ctn vcc 0 vbn ctle",
            "xlim ctp ctn limp limn vcc 0 vbn limiter",
            f"xslo ctp ctn s1p s1n {thresholds[0]} t1p t1n vcc vdd 0 vbn slicer",
            f"xsmid ctp ctn s2p s2n {thresholds[1]} t2p t2n vcc vdd 0 vbn slicer",
            f"xshi ctp ctn s3p s3n {thresholds[2]} t3p t3n vcc vdd 0 vbn slicer",
            "xt2g t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vcc 0 vbn therm2gray",
            "xpd limp limn pdp pdn u1p u1n u2p u2n u3p u3n u4p u4n vcc 0 vbn pd",
            f"xcp u1p u1n u2p u2n u3p u3n u4p u4n 0 cphold {tie(code_bits(settings['pd_trim'], 5))} ctlp ctln vcc vdd 0 vbn cp",
            "xclkin clkp clkn cinp cinn vcc 0 vbn clk_in",
            "xps cinp cinn psp psn ctlp ctln 0 vcc vcc 0 vbn ps",
            "xtree psp psn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd 0 vbn clktree",
            lane.preset_lines("xcp", preset["common"], preset["differential"])]

    # wires as the lane has them
    wires = {"ctp": 30, "ctn": 30, "limp": 10, "limn": 10, "psp": 10, "psn": 10, "ctlp": 20, "ctln": 20,
             "msbp": 15, "msbn": 15, "lsbp": 15, "lsbn": 15, "c5p": 20, "c5n": 20, "c2p": 20, "c2n": 20,
             "c1p": 30, "c1n": 30, "t1p": 10, "t1n": 10, "t2p": 10, "t2n": 10, "t3p": 10, "t3n": 10,
             "s1p": 15, "s1n": 15, "s2p": 15, "s2n": 15, "s3p": 15, "s3n": 15, "pdp": 15, "pdn": 15}
    body += [f"xw{net} {net} 0 cparasitic c={femto}f" for net, femto in wires.items()]
    probes = ["v(ctp,ctn)", "v(s2p,s2n)", "v(ctlp,ctln)", "v(xcp.intp)", "v(xcp.intn)", "v(limp,limn)",
              "v(pdp,pdn)", "v(vbn)"]
    first = [f"stop when time > {stops[0]}"] if len(stops) > 1 else []
    # Gear, because with the trapezoidal rule a slicer preamp's npn stopped the loop with a timestep too
    # small in two typical mismatch samples. In a third sample it moved the lock by 0.003 UI at equal cost.
    body += [".options klu method=gear", ".save " + " ".join(saved_vectors(probes)), ".control", *first,
             f"tran {STEP} {stop} 0 {MAX_STEP} uic", "wrdata loop.dat " + " ".join(probes), f'echo "{HALTED}"',
             ".endc"]
    return run_until_settled(setup, "loop", setup.deck("detector loop", "\n".join(body)), stops, probes, judge)


def vbn_settled(t, vbn, window_start):
    """Last time vbn lies outside VBN_TOLERANCE of its mean over the window; it must come before the window."""
    t = np.asarray(t)
    vbn = np.asarray(vbn)
    final = measure.time_average(t, vbn, window_start, t[-1])
    if not np.isfinite(final) or final <= 0:
        raise SimulationError("vbn is not a positive number in the window")
    outside = np.abs(vbn / final - 1) > VBN_TOLERANCE
    settled = float(t[outside][-1]) if np.any(outside) else float(t[0])
    if settled >= window_start:
        raise SimulationError(f"vbn is still settling at {settled * 1e9:.2f} ns, inside the window")
    return settled


def loop_stop(settings, settle_ui=SETTLE_UI, window_ui=PERIOD_UI):
    return settings["t_start"] + (LEAD_SYMBOLS + settle_ui + window_ui) * UI + settings["centre_delay"]


def loop_symbols(settings, settle_ui=SETTLE_LIMIT_UI):
    """The lane's pattern, continued to the end of the longest loop run."""
    count = int(np.ceil((loop_stop(settings, settle_ui) - settings["t_start"]) / UI)) + 4
    return lane.lane_symbols(max(count, len(settings["symbols"]))).tolist()


def transistor_eye_centre(t, ctle, symbols, t_start, first):
    """Eye centre of the CTLE waveform itself, the smallest of the three eyes at its largest."""
    delays = np.arange(0.3e-9, 3.5e-9, 0.5e-12)
    heights = lane.eye_scan(t, ctle, symbols, t_start, first, delays)
    if not np.any(np.isfinite(heights)) or np.max(heights) <= 0:
        raise SimulationError("the CTLE eye is closed at every delay")
    return float(delays[int(np.argmax(heights))])


def measure_static_phase(setup, settings, params, eye="model", settle_ui=SETTLE_UI):
    """Static phase error at the slicers, locked near the centre and moved by the leak at +-0.5 UI.

    The loop runs on until its phase over the last WINDOW_UI agrees within DRIFT_LIMIT_UI with the
    phase over the same symbols a period earlier, checked every SETTLE_STEP_UI from settle_ui to
    SETTLE_LIMIT_UI, and the error is averaged over the pattern period before that stop.
    """
    from klorx import model

    t_start = settings["t_start"]
    aperture = params["slicer_aperture_s"][1]
    checks = []

    def centre_for(t, ctle, window_start):
        if eye == "model":
            return model.eye_centre(params)
        first = int((window_start - t_start - 2e-9) / UI)
        return transistor_eye_centre(t, ctle, np.array(settings["symbols"]), t_start, first)

    def judge(t, wave, stop):
        edges = measure.crossing_times(t, wave["slicer_clock"], 0.0, rising=True)
        drift = repeat_drift(edges[edges < stop], aperture, t_start,
                             centre_for(t, wave["ctle"], stop - PERIOD_UI * UI), stop)
        checks.append({"settle_ui": int(round((stop - loop_stop(settings, 0)) / UI)), "drift_ui": drift})
        return drift

    stops = settle_stops(settings, settle_ui)
    t, wave, stop = loop_deck(setup, settings, stops, judge)
    window_start = stop - PERIOD_UI * UI
    all_edges = measure.crossing_times(t, wave["slicer_clock"], 0.0, rising=True)
    all_edges = all_edges[all_edges < stop]
    edges = all_edges[all_edges >= window_start]
    centre = centre_for(t, wave["ctle"], window_start)
    error = mean_phase(edges, aperture, t_start, centre)
    vbn_settle = vbn_settled(t, wave["vbn"], window_start)
    drift = checks[-1]["drift_ui"]

    # the loop locks at the model's int_v, near the centre, and its leak shift there is taken off
    # before the leak at +-0.5 UI is added
    int_v = settings["int_v"]
    centre_error = error - leak_shift_ui(params, int_v)
    results = {"centre": {"error_ui": error, "drift_ui": drift, "int_v": int_v,
                          "control_v": measure.time_average(t, wave["control"], window_start, stop)}}
    for name, offset in OFFSETS_UI.items():
        shifted = offset_integrator(params, offset)
        results[name] = {"error_ui": centre_error + leak_shift_ui(params, shifted), "int_v": shifted,
                         "control_v": extrapolated(shifted, params["ctl_int_v"], params["ctl_control_v"])}
    return results, {"eye_centre_s": centre, "reference_s": settings["reference_delay"], "t_start_s": t_start,
                     "vbn_settled_s": vbn_settle, "window_start_s": window_start, "checks": checks,
                     "settled_ui": checks[-1]["settle_ui"]}


FIGURES = ("static_err_ui", "static_err_centre_ui", "static_err_plus_ui", "static_err_minus_ui")


def print_cpu(setup):
    print("pd: ngspice CPU seconds " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in setup.cpu_seconds.items()),
          file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the detector bench: locked static phase error at the slicers")
    parser.add_argument("--params", help="model parameters from this file instead of the block decks "
                                         "(testbench use only)")
    parser.add_argument("--pd-trim", type=int, help="PD_TRIM code in place of the logic's (testbench use only)")
    parser.add_argument("--settle-ui", type=int, default=SETTLE_UI,
                        help="settling symbols before the first drift check (testbench use only)")
    parser.add_argument("--eye", choices=("model", "transistor"), default="model",
                        help="eye centre from the model, or from the run's own CTLE waveform")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = os.environ["SIGNOFF_DIR"]
        vcc = float(os.environ["SIGNOFF_VCC"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"pd: {missing} is not set", file=sys.stderr)
        return 2
    if (args.params or args.pd_trim is not None or args.settle_ui != SETTLE_UI) and "SIGNOFF_SEED" in os.environ:
        print("pd: parameter files and trim codes are for testbench runs outside sign-off", file=sys.stderr)
        return 2
    setup = Setup(run_dir, header, netlist, vcc, vdd, corner)
    try:
        settings = lane.prepare(setup, args.params)
        params = blocks.load(setup.run_dir / "blocks.json")
        if args.pd_trim is not None:
            settings["pd_trim"] = args.pd_trim
            settings.update(lane.lane_timing(params, args.pd_trim, settings["t_start"]))
            settings["preset"] = lane.integrator_preset(setup, settings["int_v"], args.pd_trim,
                                                        lane.hold_release(settings))
        settings["symbols"] = loop_symbols(settings)
        (setup.run_dir / "pd_settings.json").write_text(json.dumps(settings, indent=1))
        results, timing = measure_static_phase(setup, settings, params, args.eye, args.settle_ui)
    except (SimulationError, ValueError, KeyError) as failure:
        print_cpu(setup)
        print(f"pd: {failure}", file=sys.stderr)
        return 1
    print_cpu(setup)
    codes = {"pd_trim": settings["pd_trim"], "term_code": settings["term_code"], "thr_codes": settings["codes"]}

    errors = {name: result["error_ui"] for name, result in results.items()}
    figures = {"static_err_ui": abs(worst(errors.values()))}
    figures.update({f"static_err_{name}_ui": value for name, value in errors.items()})
    report = {"figures": figures, "codes": codes, "eye": args.eye, "points": results, "timing": timing,
              "cpu_s": setup.cpu_seconds}
    (setup.run_dir / "pd.json").write_text(json.dumps(report, indent=1))
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    for name, result in results.items():
        print(f"control_{name}_v = {result['control_v']:.6g}")
    print(f"drift_centre_ui = {results['centre']['drift_ui']:.6g}")
    print(f"vbn_settled_ns = {timing['vbn_settled_s'] * 1e9:.6g}")
    print(f"settled_ui = {timing['settled_ui']}")
    print(f"pd_cpu_s = {sum(setup.cpu_seconds.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
