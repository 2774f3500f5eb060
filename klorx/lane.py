import argparse
import json
import os
import sys

import numpy as np

from klorx import blocks, logic_run, measure, model
from klorx.deck import (BLOCKS, CLOCK_RAMP, POWER_UP, READY, UI, Setup, SimulationError, check_corners, clock_source,
                        code_bits, input_common_mode, on_grid, pwl_source, supplies, tie, transient)
from klorx.prbs import check_symbols, gray_symbols, prbs7
from klorx.txsource import DC_BLOCK, RAMP, SOURCE_R, pwl_points

WORD = 8
BIT_RATE = 20e9
SETTLE_UI = 40
COMPARED_SYMBOLS = 64
LEAD_SYMBOLS = 12          # channel delay and the first symbols' tail, never compared
TRAILING_SYMBOLS = 20      # demultiplexer latency and word alignment
# The transmitter starts inside PRBS7 so that the symbol at the slicers when the comparison starts
# is always this one, and runs with other settling compare the same symbols.
SETTLED_SYMBOL = 52
# The reference starts a whole number of UI before READY, so the slice does not switch while
# its bias settles, and the clock tree and dividers have a nanosecond to run before the reset ends.
CLOCK_START = READY - 10 * UI


def term_bits(code):
    if not 0 <= code < 32:
        raise ValueError(f"termination code {code} is not a 5-bit code")
    return [(code >> bit) & 1 for bit in range(5)]


# MODEL AND LOGIC
def model_codes(setup, params_file=None):
    """Model parameters from the block decks at the setup's corner and the codes that the logic finds on them.

    A failed bring-up is an error of the lane, never a reason to run it on other codes.
    """
    path = setup.run_dir / "blocks.json"
    if params_file is None:
        params = blocks.measure_blocks(setup)
    else:
        params = blocks.load(params_file)
    blocks.save(params, path)

    try:
        bringup = logic_run.run_bringup(path, setup.run_dir / "logic")
    except logic_run.LogicError as failure:
        raise SimulationError(f"bring-up: {failure}") from None
    if bringup.get("status") != "ok":
        raise SimulationError(f"bring-up on the model failed: {bringup.get('status')} "
                              f"(error code {bringup.get('error_code')})")
    for key in ("thr_codes", "term_code", "pd_trim"):
        if key not in bringup:
            raise SimulationError(f"bring-up: no {key} in its result")
    return params, bringup


# INTEGRATOR PRESET
# Both plates of every integrator and pole capacitor are set, because cap_cmim hides its
# capacitor behind a series resistor, and a plate left at 0 V shares its charge at t = 0.
PRESET_NODES = ("int{side}", "xint.{cap}.1", "pole{side}", "xpoles.mid{side}", "xpoles.{cap}.1")
PRESET_STEPS = (0.0, 0.05)   # differential offsets of the two copies, V
PRESET_WINDOW = 0.5e-9
# Every CML input of the preset deck is held, so a 10 ps largest step gives the voltages at the release
# within 0.05 mV of a 2.5 ps step at a third of the cost.
PRESET_MAX_STEP = 10e-12


def preset_lines(prefix, common, differential):
    values = []
    for side, cap, sign in (("p", "xc1", 1), ("n", "xc2", -1)):
        level = common + sign * differential / 2
        values += [f"v({prefix}.{node.format(side=side, cap=cap)})={level:.6f}" for node in PRESET_NODES]
    return ".ic " + " ".join(values)


def integrator_preset(setup, differential, pd_trim, release):
    """Initial differential voltage of the integrator that gives the wanted one when CP_HOLD is released.

    The nodes start around 0 V with the supplies, and cp_int's common-mode loop brings
    them to their level during the ramp, so only the differential is preset. Two copies
    of the pump and integrator, each loaded by a phase shifter, start at two presets, and
    a straight line through them gives the one that lands on the target. The pump is
    held, as in the lane before the first symbols arrive, and the detector trim runs at
    its code, so its charge until the release is counted.
    """
    body = [supplies(setup, separate_vdd4=False), "xbias iref vbn vcc 0 bias",
            f"vhi hi 0 pwl(0 0 {POWER_UP} {setup.vcc})",
            f"vlo lo 0 pwl(0 0 {POWER_UP} {setup.vcc - 0.3})"]
    probes = []
    for k, step in enumerate(PRESET_STEPS):
        body += [f"xcp{k} lo hi lo hi lo hi lo hi 0 vdd {tie(code_bits(pd_trim, 5))} c{k}p c{k}n vcc vdd 0 vbn cp",
                 f"xload{k} hi lo o{k}p o{k}n c{k}p c{k}n 0 vcc vcc 0 vbn ps",
                 preset_lines(f"xcp{k}", 0.0, differential + step)]
        probes += [f"v(xcp{k}.intp)", f"v(xcp{k}.intn)"]
    if release < READY:
        raise SimulationError("preset: CP_HOLD is released before READY")
    stop = release + PRESET_WINDOW / 2
    body.append(transient(stop, "preset.dat", probes, max_step=PRESET_MAX_STEP))
    setup.run("preset", setup.deck("integrator preset", "\n".join(body)))

    columns = [f"{side}{k}" for k in range(len(PRESET_STEPS)) for side in "pn"]
    t, waves = measure.read_wrdata(setup.run_dir / "preset.dat", columns)
    reached = []
    for k in range(len(PRESET_STEPS)):
        # centred on the release, so the trim's steady slope averages out
        p = measure.time_average(t, waves[f"p{k}"], release - PRESET_WINDOW / 2, stop)
        n = measure.time_average(t, waves[f"n{k}"], release - PRESET_WINDOW / 2, stop)
        reached.append(p - n)
    return solve_preset(differential, PRESET_STEPS, reached, differential)


def solve_preset(start, steps, reached, target):
    """Differential preset that reaches the target, from the two copies' responses."""
    if len(reached) != 2 or not np.all(np.isfinite(reached)):
        raise SimulationError("preset: need the differential voltage of two copies")
    slope = (reached[1] - reached[0]) / (steps[1] - steps[0])
    if slope < 0.5:
        raise SimulationError(f"preset: the integrator barely follows its preset (slope {slope:.3f})")
    preset = start + steps[0] + (target - reached[0]) / slope
    return {"common": 0.0, "differential": float(preset), "reached": float(reached[0]), "slope": float(slope)}


# TIMING FROM THE MODEL
def lane_timing(params, pd_trim, t_start):
    """Reference phase and the integrator voltage at lock for it.

    The reference is placed so that the centred integrator would sample at the
    model's eye centre, which keeps the locked integrator voltage small.
    """
    aperture = params["slicer_aperture_s"][1]
    centre_delay = model.eye_centre(params)
    reference = reference_phase(params["clk_slicer_delay_s"][1], t_start + centre_delay - aperture)
    try:
        lock = model.locked_state(params, reference_delay_s=reference, t_start_s=t_start, pd_trim=pd_trim)
    except ValueError as failure:
        raise SimulationError(f"model: {failure}") from None
    return {"aperture": aperture, "centre_delay": centre_delay, "reference_delay": reference,
            "int_v": lock["int_v"], "control_v": lock["control_v"], "model_phase_ui": lock["phase_ui"],
            "model_sampling_delay": lock["sampling_delay_s"]}


def reference_phase(path_delay, wanted):
    """Delay of the reference clock that puts the slicers' instant at the wanted time, modulo one UI."""
    if not np.isfinite(path_delay) or path_delay <= 0:
        raise SimulationError(f"clock: path delay {path_delay} is not a delay")
    return on_grid((wanted - path_delay) % UI + CLOCK_START)


# THE LANE
def lane_deck(setup, settings, stop):
    """The transistor lane on the logic's codes, its integrator preset to the model's lock.

    CP_RST stays low throughout, because the reset would short the preset integrator.
    CP_HOLD is asserted until the first symbols reach the detector, because before
    them its static state drives the pump to one side.
    """
    symbols = np.array(settings["symbols"])
    thr_lo, thr_mid, thr_hi = (tie(code_bits(code, 8)) for code in settings["codes"])
    outputs = " ".join(f"m{k}p m{k}n" for k in range(WORD)) + " " + \
        " ".join(f"l{k}p l{k}n" for k in range(WORD))
    common_mode = input_common_mode(setup)
    preset = settings["preset"]
    release = hold_release(settings)
    check_corners(source_corners(settings, stop))
    body = [supplies(setup), transmitter(symbols, settings["t_start"], common_mode),
            "xch txp txn rxp rxn channel",
            clock_source("ck", "clkp", "clkn", settings["reference_delay"], stop, common_mode),
            f"vrst rst_n 0 pwl(0 0 {READY} 0 {READY + 20e-12} {setup.vdd})",
            f"vhold cphold 0 pwl(0 0 {POWER_UP} {setup.vdd} {release} {setup.vdd} {release + 20e-12} 0)",
            f"xdut rxp rxn clkp clkn iref rst_n {tie(term_bits(settings['term_code']))}",
            f"+ {tie(code_bits(settings['pd_trim'], 5))} 0 cphold",
            f"+ {thr_lo}", f"+ {thr_mid}", f"+ {thr_hi}",
            f"+ {outputs}", "+ d0 d1 d2 d3 clk312 vcc vdd vdd4 0 klorx_lane",
            preset_lines("xdut.xcp", preset["common"], preset["differential"])]
    probes = ["v(xdut.ctp,xdut.ctn)", "v(xdut.s2p,xdut.s2n)", "v(xdut.ctlp,xdut.ctln)", "i(vvcc)", "i(vvdd)",
              "i(vvdd4)", "v(xdut.xcp.intp)", "v(xdut.xcp.intn)"]
    probes += [f"v(m{k}p,m{k}n)" for k in range(WORD)] + [f"v(l{k}p,l{k}n)" for k in range(WORD)]
    body.append(transient(stop, "lane.dat", probes))
    setup.run("lane", setup.deck("klorx lane", "\n".join(body)))
    return measure.read_wrdata(setup.run_dir / "lane.dat", LANE_COLUMNS)


def transmitter(symbols, t_start, common_mode):
    """The bench transmitter of klorx.txsource onto txp and txn, from sources that set no breakpoints."""
    points = pwl_points(symbols, t_start)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines += [pwl_source(f"tx{side}", f"tx_v{side}", [(t, sign * v / 2) for t, v in points]),
                  f"rtx{side} tx_v{side} tx_r{side} {SOURCE_R:g}",
                  f"ctx{side} tx_r{side} tx{side} {DC_BLOCK:g} ic={-common_mode:g}"]
    return "\n".join(lines) + "\n"


def hold_release(settings):
    """End of CP_HOLD: two UI after the first symbol's eye centre at the slicers, on the step grid."""
    return on_grid(settings["t_start"] + settings["centre_delay"] + 2 * UI)


def source_corners(settings, stop):
    """Every PWL corner of the lane's sources, for check_corners."""
    symbols = np.array(settings["symbols"])
    corners = list(pwl_points(symbols, settings["t_start"], UI, RAMP, 1.0)[:, 0])
    reference = settings["reference_delay"]
    edges = reference + UI / 2 * np.arange(int((stop - reference) / (UI / 2)) + 1)
    corners += [reference, reference + CLOCK_RAMP / 2] + list(edges - CLOCK_RAMP / 2) + list(edges + CLOCK_RAMP / 2)
    release = hold_release(settings)
    return corners + [POWER_UP, READY, READY + 20e-12, release, release + 20e-12]


def lane_stop(settings):
    """End of the lane run: the compared words after settling, one word for alignment, then half a
    word and one UI, so that decided_bits finds the last sample inside its window."""
    settled = settings["t_start"] + (LEAD_SYMBOLS + SETTLE_UI) * UI + settings["centre_delay"]
    return settled + (COMPARED_SYMBOLS + WORD) * UI + WORD * UI / 2 + UI


LANE_COLUMNS = ["ctle", "clock", "control", "ivcc", "ivdd", "ivdd4", "intp", "intn"] + \
    [f"m{k}" for k in range(WORD)] + [f"l{k}" for k in range(WORD)]


def output_crossings(t, v, start, stop):
    crossings = np.concatenate([measure.crossing_times(t, v, 0.0, True),
                                measure.crossing_times(t, v, 0.0, False)])
    return crossings[(crossings > start) & (crossings < stop)]


def crossing_phase(crossings, period=WORD * UI):
    """Mean position of the crossings within the period, averaged on the circle."""
    angle = 2 * np.pi * (np.asarray(crossings) % period) / period
    return (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) / (2 * np.pi) * period


def decided_bits(t, v, start, stop, period=WORD * UI, phase=None):
    """Bits of one demultiplexer output, sampled mid-bit from its own crossings or a given phase."""
    if phase is None:
        crossings = output_crossings(t, v, start, stop)
        if len(crossings) < 2:
            raise SimulationError("a demultiplexer output hardly toggles")
        phase = crossing_phase(crossings, period)
    first = start - start % period + phase + period / 2
    times = np.arange(first, stop, period)
    return times, (measure.sample(t, v, times) > 0).astype(int)


SHARED_PHASE_SPREAD = 0.1   # of a word period


def words_in_order(t, waves, start, stop):
    """Bits of whole words per slot, in the fixed slot order.

    Slot 0 frames the words. Every other slot takes its samples from the first one
    at or after slot 0's first sample, so slot k of word j follows slot k - 1.
    Over 64 compared symbols a slot can hold one level throughout. Such a slot takes
    the phase of all the others, which is allowed only while they switch together.
    """
    names = [f"{bit}{k}" for bit in "ml" for k in range(WORD)]
    crossings = {name: output_crossings(t, waves[name], start, stop) for name in names}
    toggling = [name for name in names if len(crossings[name]) >= 2]
    shared = None
    if len(toggling) < len(names):
        if not toggling:
            raise SimulationError("no demultiplexer output toggles")
        phases = np.array([crossing_phase(crossings[name]) for name in toggling])
        shared = crossing_phase(np.concatenate([crossings[name] for name in toggling]))
        spread = np.abs((phases - shared + WORD * UI / 2) % (WORD * UI) - WORD * UI / 2)
        if spread.max() > SHARED_PHASE_SPREAD * WORD * UI:
            raise SimulationError("a demultiplexer output hardly toggles, and the others do not switch together")
    sampled = {name: decided_bits(t, waves[name], start, stop,
                                  phase=None if name in toggling else shared)
               for name in names}
    frame = sampled["m0"][0][1]
    streams = {}
    for name, (times, bits) in sampled.items():
        streams[name] = bits[int(np.searchsorted(times, frame - UI / 2)):]
    count = min(len(bits) for bits in streams.values())
    msb = [streams[f"m{k}"][:count] for k in range(WORD)]
    lsb = [streams[f"l{k}"][:count] for k in range(WORD)]
    return msb, lsb


def sampled_eye(samples, edges, symbols, t_start, centre_delay):
    """Smallest eye of samples taken at the edges, at the symbol alignment that opens it most."""
    lag = int(round((edges[0] - t_start - centre_delay) / UI))
    best = None
    for shift in range(lag - 2, lag + 3):
        index = np.arange(len(edges)) + shift
        if index[0] < 0 or index[-1] >= len(symbols):
            continue
        try:
            _, smallest = measure.eye_heights(samples, symbols[index])
        except ValueError:
            continue
        if best is None or smallest > best[0]:
            best = (smallest, shift)
    if best is None:
        raise SimulationError("eye: no alignment of samples to symbols")
    return best


def lane_symbols(count=LEAD_SYMBOLS + SETTLE_UI + COMPARED_SYMBOLS + TRAILING_SYMBOLS):
    """PAM4 PRBS7 as the transmitter sends it, from the symbol that puts SETTLED_SYMBOL at the settled time."""
    first = SETTLED_SYMBOL - LEAD_SYMBOLS - SETTLE_UI
    if first < 0:
        raise ValueError("SETTLED_SYMBOL lies inside the lead and settling symbols")
    return gray_symbols(prbs7(2 * (first + count)))[first:]


def prepare(setup, params_file=None):
    """Settings of the lane from the block decks, the model and the logic at the setup's corner."""
    params, bringup = model_codes(setup, params_file)
    symbols = lane_symbols()
    t_start = READY
    pd_trim = int(bringup["pd_trim"])
    timing = lane_timing(params, pd_trim, t_start)

    notes = params.get("notes", {})
    if "int_cm_v" not in notes:
        raise SimulationError("blocks: the integrator's locked common mode is missing from the notes")
    preset = integrator_preset(setup, timing["int_v"], pd_trim, hold_release({**timing, "t_start": t_start}))

    settings = {"symbols": symbols.tolist(), "t_start": t_start, "codes": [int(c) for c in bringup["thr_codes"]],
                "term_code": int(bringup["term_code"]), "pd_trim": pd_trim, "kick_code": bringup.get("kick_code"),
                "bringup_cycles": bringup.get("cycles"), "int_cm_v": notes["int_cm_v"], "preset": preset}
    settings.update(timing)
    return settings


def eye_scan(t, v, symbols, t_start, first, delays):
    """Smallest eye height against the delay from a symbol's start at the transmitter."""
    symbols = check_symbols(symbols)
    heights = []
    index = np.arange(first, len(symbols))
    for delay in delays:
        times = t_start + index * UI + delay
        keep = times < t[-1]
        if keep.sum() < 16:
            heights.append(-np.inf)
            continue
        samples = measure.sample(t, v, times[keep])
        try:
            heights.append(measure.eye_heights(samples, symbols[index[keep]])[1])
        except ValueError:
            heights.append(-np.inf)
    return np.array(heights)


def model_agreement(model_mv, lane_mv):
    """|model - lane| / lane of the smallest eye, in percent."""
    if not np.isfinite(model_mv) or not np.isfinite(lane_mv) or lane_mv <= 0:
        raise SimulationError(f"model_agree: eyes of {model_mv} and {lane_mv} mV cannot be compared")
    return abs(model_mv - lane_mv) / lane_mv * 100


CONTROL_STEADY_UI = 0.05   # largest move of the sampling phase over the compared symbols


def control_drift_ui(t, control, start, stop, gain_ui_per_v, span=WORD * UI):
    """Move of the sampling phase from the first to the last word of the window, from the control."""
    if stop - start < 2 * span:
        raise SimulationError("control: window shorter than two words")
    first = measure.time_average(t, control, start, start + span)
    last = measure.time_average(t, control, stop - span, stop)
    return (last - first) * gain_ui_per_v


def analyse(setup, settings, params, t, waves):
    """Errors, compared bits, eye, energy, sampling phase and model agreement of a finished lane run."""
    symbols = np.array(settings["symbols"])
    t_start = settings["t_start"]
    aperture = settings["aperture"]
    centre_delay = settings["centre_delay"]

    # bits at the CML outputs after settling
    settled = t_start + (SETTLE_UI + LEAD_SYMBOLS) * UI + centre_delay
    msb, lsb = words_in_order(t, waves, settled, t[-1] - WORD * UI / 2)
    words = COMPARED_SYMBOLS // WORD
    msb = [s[:words] for s in msb]
    lsb = [s[:words] for s in lsb]
    errors, bits, offset = measure.compare_words(msb, lsb, symbols)

    # eye at the slicer inputs at the recovered clock
    edges = measure.crossing_times(t, waves["clock"], 0.0, rising=True) + aperture
    last_sent = t_start + (len(symbols) - 3) * UI + centre_delay
    edges = edges[(edges > settled) & (edges < min(t[-1] - UI, last_sent))]
    samples = measure.sample(t, waves["ctle"], edges)
    eye, shift = sampled_eye(samples, edges, symbols, t_start, centre_delay)

    # the model's eye on the same symbols at the same instants
    try:
        model_eye = model.smallest_eye_mv(params, symbols, edges - t_start)
    except ValueError as failure:
        raise SimulationError(f"model: {failure}") from None

    # sampling phase against the eye centre of the same waveform
    index = np.arange(len(edges)) + shift
    sampled_delay = float(np.mean(edges - (t_start + index * UI)))
    delays = np.arange(sampled_delay - 0.6 * UI, sampled_delay + 0.6 * UI, 0.5e-12)
    heights = eye_scan(t, waves["ctle"], symbols[:int(index[-1]) + 1], t_start, int(index[0]), delays)
    eye_centre = float(delays[int(np.argmax(heights))])

    # the control must hold still, or the run did not start at lock
    drift = control_drift_ui(t, waves["control"], settled, edges[-1], params["ps_gain_ui_per_v"])
    if abs(drift) > CONTROL_STEADY_UI:
        raise SimulationError(f"control: the sampling phase moves {drift:+.3f} UI over the compared symbols")

    window = (settled, t[-1])
    powers = [(measure.time_average(t, waves["ivcc"], *window), setup.vcc, 1),
              (measure.time_average(t, waves["ivdd"], *window), setup.vdd, 1),
              (measure.time_average(t, waves["ivdd4"], *window), setup.vdd, 16)]
    integrator = [measure.time_average(t, wave, *window)
                  for wave in (waves["intp"] - waves["intn"], waves["intp"], waves["intn"])]

    return {"errors": errors, "bits": bits, "eye_mv": eye * 1e3,
            "pj_per_bit": measure.energy_pj_per_bit(powers, BIT_RATE),
            "phase_err_ui": (sampled_delay - eye_centre) / UI,
            "model_agree_pct": model_agreement(model_eye, eye * 1e3), "model_eye_mv": model_eye,
            "sampled_symbols": len(edges), "control_drift_ui": drift,
            "int_v": integrator[0], "int_cm_v": (integrator[1] + integrator[2]) / 2,
            "settled_ps": settled * 1e12, "eye_centre_delay_ps": eye_centre * 1e12,
            "sampled_delay_ps": sampled_delay * 1e12, "aperture_ps": aperture * 1e12, "word_offset": offset,
            "supply_currents_ma": [abs(current) * 1e3 for current, _, _ in powers]}


FIGURES = ("errors", "bits", "eye_mv", "pj_per_bit", "phase_err_ui", "model_agree_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the lane bench: PRBS7 PAM4 through channel and pads into the "
                                                 "transistor slice, on the codes the logic finds on the model")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by their stand-ins (testbench use only)")
    parser.add_argument("--params", help="model parameters from this file instead of the block decks "
                                         "(testbench use only)")
    parser.add_argument("--analyse", action="store_true",
                        help="measure the lane run already in the run folder again")
    args = parser.parse_args(argv)
    behavioural = [b for b in args.behavioural.split(",") if b]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks: {sorted(unknown)}")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = os.environ["SIGNOFF_DIR"]
        vcc = float(os.environ["SIGNOFF_VCC"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"lane: {missing} is not set", file=sys.stderr)
        return 2
    if (behavioural or args.params) and "SIGNOFF_SEED" in os.environ:
        print("lane: stand-ins and parameter files are for testbench runs outside sign-off", file=sys.stderr)
        return 2
    setup = Setup(run_dir, header, netlist, vcc, vdd, corner, behavioural)
    settings_path = setup.run_dir / "lane_settings.json"
    try:
        if args.analyse:
            settings = json.loads(settings_path.read_text())
            t, waves = measure.read_wrdata(setup.run_dir / "lane.dat", LANE_COLUMNS)
        else:
            settings = prepare(setup, args.params)
            settings_path.write_text(json.dumps(settings, indent=1))
            t, waves = lane_deck(setup, settings, lane_stop(settings))
        params = blocks.load(setup.run_dir / "blocks.json")
        result = analyse(setup, settings, params, t, waves)
    except (SimulationError, ValueError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        return 1
    result["cpu_s"] = setup.cpu_seconds
    (setup.run_dir / "lane.json").write_text(json.dumps(result, indent=1))
    print("lane: ngspice CPU seconds " + ", ".join(f"{name} {seconds:.0f}"
                                                 for name, seconds in setup.cpu_seconds.items()), file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    for name, value in blocks.headroom_figures(params).items():
        print(f"{name} = {value:.4g}")
    print(f"pd_clock_duty = {params['pd_clock_duty']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
