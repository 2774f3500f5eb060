import re

import numpy as np

from klorx import headroom, measure
from klorx.blocks_reduce import (aperture, check_range, circular_phase, ctle_levels, dac_step,
                                 detector_current, detector_pattern, duty_cycle, edges, high_share, latch_threshold,
                                 matched_delay, narrowest_phase, null_and_gain, parse_echoes, bracketing_pair,
                                 phase_passes, ramp_threshold, slope_at, stage_delay_sum, transition_density, two_poles,
                                 wrap_ui)
from klorx.deck import (CLOCK_RAMP, CLOCK_VPPD, IREF, MAX_STEP, POWER_UP, READY, STEP, UI, SimulationError,
                        check_corners, clock_source, code_bits, input_common_mode, on_grid, pwl_source, split_subckts,
                        step_ladder_distance, supplies, tie, transient)

TX_STEP_V = 0.4 / 3                     # one PAM4 step at the pads, 800 mVppd into 100 ohm
START = READY + 1e-9                    # vbn within 0.5 %, tails within 1 % at the locked corners; measuring starts


# BENCH PIECES
def dc_supplies(setup):
    """Supplies and IREF at their values, for decks that start from an operating point."""
    return "\n".join([f"vvcc vcc 0 dc {setup.vcc}", f"vvdd vdd 0 dc {setup.vdd}",
                      f"vbench bench 0 dc {setup.vcc}", f"iiref bench iref dc {IREF}",
                      "xbias iref vbn vcc 0 bias"]) + "\n"


def ramped_supplies(setup):
    """Supplies ramped from zero and the bias cell, which has settled by START."""
    return supplies(setup, separate_vdd4=False) + "xbias iref vbn vcc 0 bias\n"


def term_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"termination code {code} is not 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.10g} {v:.6g}" for t, v in points) + ")"


def ramped_corners(points):
    """PWL corners that rise from zero with the supplies to their first value.

    A level near VCC standing from the start, while VCC itself ramps, forward-biases
    collector junctions and stops the run at its first step.
    """
    points = list(points)
    if points[0][0] != 0 or (len(points) > 1 and points[1][0] <= POWER_UP):
        raise ValueError("a ramped source must start at 0 and keep still through the supply ramp")
    return [(0.0, 0.0), (POWER_UP, points[0][1])] + points[1:]


def ramped(points):
    return pwl(ramped_corners(points))


def front_end_load(ramped_hold=False):
    """Three slicers at code 0 with their clock held, the limiter and the lane's wires on ctp and ctn.

    A transient from ramped supplies needs the hold current ramped with them: at fast a full 0.3 mA
    from the first step pulls ckn below ground and stops the run in a slicer tail.
    """
    zero = tie(code_bits(0, 8))
    hold = f"pwl(0 0 {POWER_UP} 0.3m)" if ramped_hold else "0.3m"
    lines = ["xlim ctp ctn limp limn vcc 0 vbn limiter",
             "xwlimp limp 0 cparasitic c=10f", "xwlimn limn 0 cparasitic c=10f",
             "xwctp ctp 0 cparasitic c=30f", "xwctn ctn 0 cparasitic c=30f",
             "rhold ckp vcc 1k", "rholdn ckn vcc 1k", f"iholdn ckn 0 {hold}"]
    for k in range(3):
        lines.append(f"xs{k} ctp ctn ckp ckn {zero} o{k}p o{k}n vcc vdd 0 vbn slicer")
    return "\n".join(lines) + "\n"


def run(setup, name, title, body):
    return setup.run(name, setup.deck(title, body))


# TERMINATION
def term_search(setup):
    """Code nearest 50 ohm a side from the termination alone at 50 MHz.

    The CTLE's input is left out, because its bases add under 0.2 % at 50 MHz and its
    HBT operating point would cost a gmin search for every code.
    """
    bits = [f"vtb{b} tb{b} 0 dc 0" for b in range(5)]
    body = [f"vvcc vcc 0 dc {setup.vcc}", f"vvdd vdd 0 dc {setup.vdd}",
            "iprobe rxp rxn dc 0 ac 1", *bits, "xterm rxp rxn tb0 tb1 tb2 tb3 tb4 vcc vdd 0 term"]
    control = [".control", "let best = 0", "let best_err = 1e9", "let code = 0", "while code < 32",
               *[f"alter vtb{b} dc = {setup.vdd} * (floor(code/{1 << b}) - 2*floor(code/{2 << b}))"
                 for b in range(5)],
               "ac lin 1 50meg 50meg",
               "let ohm = real(v(rxn) - v(rxp)) / 2", 'echo "ohm_$&code = $&ohm"',
               "let err = abs(ohm - 50)",
               "if err < best_err", "let best_err = err", "let best = code", "end",
               "let code = code + 1", "end", 'echo "term_flip_code = $&best"', "quit", ".endc"]
    text = run(setup, "term", "termination code nearest 50 ohm", "\n".join(body + control))
    figures = parse_echoes(text, ["term_flip_code"] + [f"ohm_{code}" for code in range(32)])
    ohms = [figures[f"ohm_{code}"] for code in range(32)]
    check_range("termination", ohms, 25.0, 100.0)
    if np.any(np.diff(ohms) >= 0):
        raise SimulationError("term: the resistance does not fall as the code rises")
    return int(figures["term_flip_code"])


# FRONT-END AC
START_STEP = 25e-12                     # largest step of the start-up, which has no fast edges


def last_point(raw):
    """Node voltages at the last point of an ASCII rawfile, by name."""
    lines = raw.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as missing:
        raise SimulationError("rawfile: no variable count, variable list or values") from missing
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise SimulationError(f"rawfile: bad variable line {line!r}")
        names.append((words[1], words[2]))
    values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if not values or len(values) % count:
        raise SimulationError(f"rawfile: {len(values)} values for {count} variables")
    try:
        last = [float(value) for value in values[-count:]]
    except ValueError as garbled:
        raise SimulationError("rawfile: a value is not a number") from garbled
    if not np.all(np.isfinite(last)):
        raise SimulationError("rawfile: a node voltage is not a number")
    return {name: value for (name, kind), value in zip(names, last) if kind == "voltage"}


def nodesets(voltages):
    """.nodeset lines for the circuit's nodes.

    Device-internal nodes (with '#') take none, and thermal nodes (.t, .dt) get none because a
    node set on them sends the HBTs' temperature to NaN in gmin stepping.
    """
    nodes = {}
    for name, value in voltages.items():
        found = re.fullmatch(r"v\(([^()#]+)\)", name)
        if found and not re.search(r"\.d?t$", found.group(1)):
            nodes[found.group(1)] = value
    if not nodes:
        raise SimulationError("no node voltages to start from")
    names = sorted(nodes)
    return "\n".join(".nodeset " + " ".join(f"v({name})={nodes[name]:.6g}" for name in names[k:k + 8])
                     for k in range(0, len(names), 8)) + "\n"


def front_end_ac(setup, term_code):
    """H(f), Z(f) and output noise of termination and CTLE with their loads.

    The operating point starts from node sets taken at the end of a short start-up transient of
    the same circuit, because from scratch gmin and source stepping fail in some mismatch samples.
    """
    port = ["vsrcp srcp 0 dc 0 ac 0.5", "vsrcn srcn 0 dc 0 ac 0.5 180",
            "rsrcp srcp blkp 50", "rsrcn srcn blkn 50", "cblkp blkp rxp 1u", "cblkn blkn rxn 1u"]
    front = [f"xterm rxp rxn {tie(term_bits(term_code))} vcc vdd 0 term", "xctle rxp rxn ctp ctn vcc 0 vbn ctle"]

    # Start-up without the port, whose DC blocks are open at the operating point but would hold
    # the pads near ground for microseconds of the transient.
    control = [".control", f"tran {10 * STEP} {START} {START - 10 * START_STEP} {START_STEP} uic",
               "set filetype=ascii", "write fe_start.raw", "quit", ".endc"]
    run(setup, "fe_start", "front end start-up for the AC operating point",
        "\n".join([ramped_supplies(setup), ".options klu", *front, front_end_load(ramped_hold=True), *control]))
    start = nodesets(last_point((setup.run_dir / "fe_start.raw").read_text()))

    # AC and noise
    control = [".control", "ac dec 20 10meg 40g",
               "let h = v(ctp,ctn) / v(rxp,rxn)",
               "let z = v(rxp,rxn) / ((v(srcp) - v(blkp)) / 50)",
               "wrdata fe_ac.dat real(h) imag(h) real(z) imag(z)",
               "noise v(ctp,ctn) vsrcp dec 20 10meg 40g",
               "setplot noise2", "let total = onoise_total", 'echo "ctle_noise_v_rms = $&total"',
               "quit", ".endc"]
    text = run(setup, "fe_ac", "front end AC from the pads",
               "\n".join([dc_supplies(setup), ".options noopiter", start, *port, *front, front_end_load(), *control]))
    figures = parse_echoes(text, ["ctle_noise_v_rms"])
    freq, waves = measure.read_wrdata(setup.run_dir / "fe_ac.dat", ["h_re", "h_im", "z_re", "z_im"])
    if freq[0] > 10.5e6 or freq[-1] < 39e9:
        raise SimulationError("fe_ac: the sweep does not span 10 MHz to 40 GHz")
    result = {"freq_hz": freq.tolist(), "ctle_h_re": waves["h_re"].tolist(),
              "ctle_h_im": waves["h_im"].tolist(), "z_in_re_ohm": waves["z_re"].tolist(),
              "z_in_im_ohm": waves["z_im"].tolist(), "ctle_noise_v_rms": figures["ctle_noise_v_rms"]}
    check_range("ctle H at 10 MHz", waves["h_re"][0], 0.05, 5.0)
    check_range("|ctle H|", np.hypot(waves["h_re"], waves["h_im"]), 0.0, 10.0)
    check_range("Z at 10 MHz", waves["z_re"][0], 60.0, 160.0)
    check_range("ctle noise", figures["ctle_noise_v_rms"], 1e-5, 0.02)
    return result


# CTLE DC TRANSFER AND SLICER THRESHOLDS
SLOW_STEP = 10e-12                       # largest step of the slow sweeps
DC_LEVELS = (-0.6, -0.5, -0.4, -0.3, -0.2, -TX_STEP_V, -0.1, 0.0, 0.1, TX_STEP_V, 0.2, 0.3, 0.4, 0.5, 0.6)
DC_HOLD = 0.4e-9
EDGE = 50e-12
# Pad ranges of the threshold ramps, wide enough for 80 mV of offset: code 0 near zero,
# codes -64 and +64 near 165 mV at the slicer
THRESHOLD_RAMPS = {-64: (-0.45, -0.05), 0: (-0.12, 0.12), 64: (0.05, 0.45)}
RAMP_TIME = 1e-9
MOVE_TIME = 0.2e-9


def slicer_thresholds(setup, term_code):
    """CTLE transfer from a staircase at the pads, then each slicer's threshold at three codes.

    The pads are driven from 50 ohm a side through the bench's DC blocks, whose droop does
    not matter because levels and thresholds are read at the pads and slicer inputs. The clock ports
    are held so that each master latch tracks, and a threshold is the slicer input at which
    the master's output crosses zero, averaged over a rising and a falling ramp so that the
    latch's delay cancels.
    """
    def thevenin(pad):
        return 2 * pad

    t = START
    corners = [(0.0, 0.0), (t, 0.0)]
    samples = []
    previous = 0.0
    for level in DC_LEVELS:
        corners += [(t, thevenin(previous)), (t + EDGE, thevenin(level))]
        t += DC_HOLD
        samples.append(t - SLOW_STEP)
        previous = level
    ramps = {}
    code_changes = []
    for code, (low, high) in THRESHOLD_RAMPS.items():
        # the pads move first and the code follows, since both at once stop the run at slow; and
        # with trapezoidal steps the code's own edge stopped it at fast_hot_low, so the deck uses Gear
        corners += [(t, thevenin(previous)), (t + MOVE_TIME, thevenin(low))]
        code_changes.append((t + MOVE_TIME, code))
        t += 2 * MOVE_TIME
        corners += [(t, thevenin(low)), (t + RAMP_TIME, thevenin(high)), (t + 2 * RAMP_TIME, thevenin(low))]
        ramps[code] = (t, t + RAMP_TIME, t + 2 * RAMP_TIME)
        t += 2 * RAMP_TIME
        previous = low
    stop = t + 0.1e-9
    corners = [(on_grid(time, SLOW_STEP), value) for time, value in corners]
    check_corners([time for time, _ in corners], SLOW_STEP)

    # threshold codes, the same for all three slicers
    codes = []
    for b in range(8):
        points = [(0.0, 0.0)]
        for when, code in code_changes:
            bit = code_bits(code, 8)[b]
            points += [(on_grid(when, SLOW_STEP), points[-1][1]), (on_grid(when + EDGE, SLOW_STEP), setup.vdd * bit)]
        codes.append(f"vthr{b} thr{b} 0 {pwl(points)}")
    slicers = [f"xs{k} ctp ctn ckp ckn {' '.join(f'thr{b}' for b in range(8))} o{k}p o{k}n vcc vdd 0 vbn slicer"
               for k in range(3)]
    low, high = held_levels(setup)
    common_in = input_common_mode(setup)
    body = [ramped_supplies(setup),
            f"vsrcp srcp 0 {pwl([(time, value / 2) for time, value in corners])}",
            f"vsrcn srcn 0 {pwl([(time, -value / 2) for time, value in corners])}",
            "rsrcp srcp blkp 50", "rsrcn srcn blkn 50",
            f"cblkp blkp rxp 10n ic={-common_in:g}", f"cblkn blkn rxn 10n ic={-common_in:g}",
            f"xterm rxp rxn {tie(term_bits(term_code))} vcc vdd 0 term",
            "xctle rxp rxn ctp ctn vcc 0 vbn ctle",
            "xlim ctp ctn limp limn vcc 0 vbn limiter",
            "xwlimp limp 0 cparasitic c=10f", "xwlimn limn 0 cparasitic c=10f",
            "xwctp ctp 0 cparasitic c=30f", "xwctn ctn 0 cparasitic c=30f",
            f"vckp ckp 0 {ramped([(0, low)])}", f"vckn ckn 0 {ramped([(0, high)])}", *codes, *slicers,
            transient(stop, "slicer.dat", ["v(rxp,rxn)", "v(ctp,ctn)", "v(ctp)", "v(ctn)"] +
                      [f"v(xs{k}.xff.mp,xs{k}.xff.mn)" for k in range(3)],
                      step=SLOW_STEP / 4, max_step=SLOW_STEP, method="gear")]
    run(setup, "slicer", "CTLE transfer and slicer thresholds", "\n".join(body))
    time, waves = measure.read_wrdata(setup.run_dir / "slicer.dat", ["pads", "out", "ctp", "ctn", "m0", "m1", "m2"])

    pads = measure.sample(time, waves["pads"], samples)
    out = measure.sample(time, waves["out"], samples)
    common = float(measure.sample(time, (waves["ctp"] + waves["ctn"]) / 2, [samples[DC_LEVELS.index(0.0)]])[0])
    levels_in = [level * TX_STEP_V for level in (-3, -1, 1, 3)]
    levels_out, compression = ctle_levels(pads, out, levels_in)

    thresholds = [[], [], []]
    for code in THRESHOLD_RAMPS:
        for k in range(3):
            try:
                threshold, _ = ramp_threshold(time, waves["out"], waves[f"m{k}"], *ramps[code])
            except SimulationError as failure:
                raise SimulationError(f"slicer {k} at code {code}: {failure}") from None
            thresholds[k].append(threshold)
    code_list = list(THRESHOLD_RAMPS)
    offsets = [row[code_list.index(0)] for row in thresholds]
    steps = [dac_step(code_list, row) for row in thresholds]
    check_range("ctle_out_cm_v", common, setup.vcc - 1.0, setup.vcc - 0.1)
    check_range("slicer_offset_v", offsets, -0.08, 0.08)
    check_range("slicer_dac_step_v", steps, 1e-3, 5e-3)
    check_range("ctle_compression", compression, -0.1, 0.3)
    check_range("ctle outer level", levels_out[3], 0.05, 1.0)
    return {"ctle_dc_in_v": pads.tolist(), "ctle_dc_out_v": out.tolist(),
            "ctle_level_in_v": levels_in, "ctle_level_out_v": levels_out,
            "ctle_compression": compression, "ctle_out_cm_v": common,
            "slicer_offset_v": offsets, "slicer_dac_step_v": steps}


# CONTROL PATH, PUMP AND TRIM
CONTROL_SWEEP = (-0.5, 0.5, 0.1)


def trim_connected(setup):
    """True when a device inside cp reaches any of the trim ports."""
    cp = split_subckts(setup.cells.read_text()).get("cp")
    if cp is None:
        raise SimulationError("no cp subcircuit in the cells")
    body = [line for line in cp.splitlines()[1:] if line.strip() and not line.lstrip().startswith("*")]
    return any(re.search(rf"\btrim{b}\b", line) for line in body for b in range(5))


# Pump leg of each XOR, and the output that its collector sinks from
PUMP_OUTPUTS = {1: "p", 2: "n", 3: "n", 4: "p"}


def pump_sources(setup):
    """Four pump copies, each with one switch on and its outputs held."""
    lines = []
    for copy, on in zip("abcd", PUMP_OUTPUTS):
        for k in PUMP_OUTPUTS:
            high = k == on
            lines += [f"v{copy}{k}p {copy}{k}p 0 dc {setup.vcc if high else setup.vcc - 0.3}",
                      f"v{copy}{k}n {copy}{k}n 0 dc {setup.vcc - 0.3 if high else setup.vcc}"]
        inputs = " ".join(f"{copy}{k}{side}" for k in PUMP_OUTPUTS for side in "pn")
        lines += [f"xpump{copy} {inputs} 0 {copy}op {copy}on vcc vdd 0 vbn cp_pump",
                  f"v{copy}op {copy}op 0 dc {setup.vcc * 0.7}", f"v{copy}on {copy}on 0 dc {setup.vcc * 0.7}"]
    return lines


def pump_unit(pumps):
    """Unit current of the pump, the mean of its four legs, which must agree within a quarter."""
    pumps = np.asarray(pumps, dtype=float)
    if pumps.shape != (len(PUMP_OUTPUTS),) or not np.all(np.isfinite(pumps)) or np.any(pumps <= 0):
        raise SimulationError(f"pump: {len(PUMP_OUTPUTS)} positive leg currents expected, got {pumps.tolist()}")
    if pumps.max() > 1.25 * pumps.min():
        raise SimulationError("pump: the legs differ by more than 25 % (" +
                              ", ".join(f"U{k} {i:.3g} A" for k, i in zip(PUMP_OUTPUTS, pumps)) + ")")
    return float(pumps.mean())


def cp_held(setup):
    """cp with its pump held and not reset, and the trim code at zero."""
    low, high = held_levels(setup)
    return [*[f"vu{k}p u{k}p 0 dc {low}" for k in PUMP_OUTPUTS], *[f"vu{k}n u{k}n 0 dc {high}" for k in PUMP_OUTPUTS],
            f"vhold hold 0 dc {setup.vdd}", "vrst rst 0 dc 0", *[f"vtrim{b} tr{b} 0 dc 0" for b in range(5)],
            "xcp u1p u1n u2p u2n u3p u3n u4p u4n rst hold tr0 tr1 tr2 tr3 tr4 ctlp ctln vcc vdd 0 vbn cp",
            "xwctlp ctlp 0 cparasitic c=20f", "xwctln ctln 0 cparasitic c=20f"]


def pump_currents(setup):
    """Switched current of U1 to U4, each from its own copy of the pump."""
    body = [dc_supplies(setup), ".options noopiter", *pump_sources(setup)]
    control = [".control", "op"]
    for copy, (k, side) in zip("abcd", PUMP_OUTPUTS.items()):
        control += [f"let pump{k} = -i(v{copy}o{side})", f'echo "pump_u{k}_a = $&pump{k}"']
    control += ["quit", ".endc"]
    text = run(setup, "pump", "pump switch currents", "\n".join(body + control))
    figures = parse_echoes(text, [f"pump_u{k}_a" for k in PUMP_OUTPUTS])
    return [figures[f"pump_u{k}_a"] for k in PUMP_OUTPUTS]


def control_path(setup):
    """DC transfer, leak, poles and capacitance from the integrator to the control, pump and trim.

    The phase shifter is left out, because its operating point costs a gmin search of
    about half a minute and every point of a DC sweep another. Its control inputs are MOS
    gates, which draw no DC current. The pump copies run in a deck of their own, because
    every point of the sweep is a gmin search and they would double its cost.
    """
    rho = transition_density()
    trim = trim_connected(setup)
    pumps = pump_currents(setup)
    unit = pump_unit(pumps)
    # the pump's mean current at lock is drawn by sinks, so the integrator's sources carry it
    sink = rho * unit
    body = [dc_supplies(setup), ".options noopiter", *cp_held(setup),
            f"isinkp xcp.intp 0 dc {sink:.9g}", f"isinkn xcp.intn 0 dc {sink:.9g}",
            "vint xcp.intp xcp.intn dc 0 ac 1"]
    control = [".control",
               f"dc vint {CONTROL_SWEEP[0]} {CONTROL_SWEEP[1]} {CONTROL_SWEEP[2]}",
               "wrdata control_dc.dat v(ctlp,ctln) i(vint) 0.5*(v(ctlp)+v(ctln)) 0.5*(v(xcp.intp)+v(xcp.intn))",
               "ac dec 20 1meg 10g",
               "wrdata control_ac.dat real(v(ctlp,ctln)) imag(v(ctlp,ctln)) real(i(vint)) imag(i(vint))"]
    if trim:
        control += ["op", "let centre = i(vint)", 'set centre = "$&centre"']
        for code in (-16, 15):
            bits = code_bits(code, 5)
            control += [f"alter vtrim{b} dc = {setup.vdd * bit}" for b, bit in enumerate(bits)]
            control += ["op", "let trim = i(vint) - $centre",
                        f'echo "trim_{code + 16}_a = $&trim"']
    control += ["quit", ".endc"]
    text = run(setup, "control", "integrator to control and trim", "\n".join(body + control))
    figures = parse_echoes(text, ["trim_0_a", "trim_31_a"] if trim else [])

    vint, dc = measure.read_wrdata(setup.run_dir / "control_dc.dat", ["control", "current", "ctl_cm", "int_cm"])
    control_v = dc["control"]
    leak = -dc["current"]
    if np.any(np.diff(control_v) <= 0):
        raise SimulationError("control: the control does not rise with the integrator")
    centre = float(np.interp(0.0, vint, control_v))
    gain = slope_at(vint, control_v, 0.0)
    freq, ac = measure.read_wrdata(setup.run_dir / "control_ac.dat", ["h_re", "h_im", "i_re", "i_im"])
    taus = two_poles(freq, ac["h_re"] + 1j * ac["h_im"])
    # i(vint) flows from intp through the source into intn, so the circuit's admittance is -i(vint) per volt
    at = int(np.argmin(np.abs(freq - 10e6)))
    capacitance = float(-ac["i_im"][at] / (2 * np.pi * freq[at]))
    check_range("int_to_control", gain, 0.2, 5.0)
    check_range("ctl_centre_v", centre, -0.2, 0.2)
    check_range("ctl_leak_a", leak, -50e-6, 50e-6)
    check_range("int_cap_f", capacitance, 50e-15, 10e-12)
    check_range("ctl_pole_tau_s", taus, 10e-12, 50e-9)
    check_range("pump_currents_a", pumps, 10e-6, 2e-3)
    result = {"ctl_int_v": vint.tolist(), "ctl_control_v": control_v.tolist(), "ctl_leak_a": leak.tolist(),
              "ctl_centre_v": centre, "int_to_control": gain, "int_cap_f": capacitance,
              "ctl_pole_tau_s": taus, "pump_currents_a": pumps, "pump_unit_a": unit,
              "pd_trim_present": trim, "ctl_cm_v": float(np.interp(0.0, vint, dc["ctl_cm"])),
              "int_cm_v": float(np.interp(0.0, vint, dc["int_cm"]))}
    if trim:
        per_code = (figures["trim_31_a"] - figures["trim_0_a"]) / 31
        if per_code == 0:
            raise SimulationError("trim: the DAC moves no current")
        result["pd_trim_a_per_code"] = per_code
    else:
        result["pd_trim_a_per_code"] = None
    return result


# TRANSIENT PIECES
def control_sources(common, points):
    """ctlp and ctln around their common mode, as PWL corners (time, differential)."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        corners = [(t, common + sign * v / 2) for t, v in points]
        lines.append(f"vctl{side} ctl{side} 0 {ramped(corners)}")
    return lines


def held_levels(setup):
    """Levels of a CML input held low, positive side first."""
    return setup.vcc - 0.3, setup.vcc


# PHASE SHIFTER: DELAY AGAINST CONTROL, KICK AND SHORTENED PHASES
PS_SETTLE = 0.35e-9                      # the delay still creeps for about 0.3 ns after a control step
PS_EXIT = 0.5e-9                         # the last shortened phase has left the chain
PS_WINDOW = 0.2e-9                       # a rising edge at every stage, and its partner at the next
PS_RAMP = 50e-12
PS_DRIVE_SWEEP = (-0.8, 0.8, 0.04)       # differential at the buffer's inputs, V; every point is a gmin search
# Largest miss of a window's control before it counts as a fault (V). The table takes the control as
# the cells saw it, so a miss only moves its points.
PS_CONTROL_ERROR = 60e-3
CLOCK_START = READY - 10 * UI
PS_CLOCK_START = START - 5 * UI         # five periods settle the chain before the first window
PS_CELLS = 10
PS_STAGES = ["ip,in"] + [f"xps.d{k}p,xps.d{k}n" for k in range(1, PS_CELLS)] + ["pp,pn"]
# Tail devices of ps_cell as (collector, emitter), every base on vbn, probed in the first and last cell
PS_TAILS = (("slow1_t", "slow1_te"), ("slow2_t", "slow2_te"), ("slow3_t", "slow3_te"), ("steer_t", "steer_te"),
            ("kick_t", "kick_te"), ("pre_t", "pre_te"), ("out_t", "out_te"))
PS_TAIL_CELLS = (1, PS_CELLS)
# Both widths passed at the four corners, so the narrower is the figure, and the wider one catches
# a chain that starts to lose phases.
SHORT_WIDTHS = (45e-12, 42.5e-12)
SHORT_SPACING = 4                        # half periods from one shortened phase to the next of its sense
SHORT_GAP = 3                            # further half periods between the high and the low series


def ps_points(reach, centre, fractions):
    """Control points at the given fractions of the control path's reach, the nearest moved onto the centre.

    A centre added beside a point 0.1 mV away would leave the gain's central difference lopsided.
    """
    points = np.sort(np.round(reach * np.asarray(fractions, dtype=float), 4))
    points[int(np.argmin(np.abs(points - centre)))] = centre
    if np.any(np.diff(points) <= 0):
        raise SimulationError("ps: the control points do not rise")
    return [float(p) for p in points]


def running_clock(start, stop, shortened):
    """Corners, crossing times and senses of the reference with single shortened phases.

    Crossings fall every half UI from start, the first rising. shortened maps a crossing's
    index to the width of the phase that follows it, and every later crossing moves earlier by
    the difference. A phase narrower than the clock's ramp peaks short of the full level.
    """
    times, rising = [], []
    shift = 0.0
    index = 0
    while start + index * UI / 2 - shift < stop:
        times.append(start + index * UI / 2 - shift)
        rising.append(index % 2 == 0)
        shift += UI / 2 - shortened.get(index, UI / 2)
        index += 1
    half = CLOCK_VPPD / 4
    corners = [(0.0, 0.0), (times[0], 0.0), (times[0] + CLOCK_RAMP / 2, half)]
    for k in range(1, len(times)):
        level = half if rising[k] else -half
        width = times[k] - times[k - 1]
        if width < CLOCK_RAMP:
            corners[-1] = (times[k - 1] + width / 2, -level * width / CLOCK_RAMP)
        else:
            corners.append((times[k] - CLOCK_RAMP / 2, -level))
        corners.append((times[k] + CLOCK_RAMP / 2, level))
    return corners, np.array(times), np.array(rising)


def ps_plan(controls, centre):
    """Windows (control, kick) in run order and the indices of the centre and the kick windows.

    The sweep rises to the centre, takes the kick there, and goes on upwards, so every step
    is one point of the sweep and none needs the long settling of a jump back to the centre.
    """
    controls = sorted(controls)
    centre = controls[int(np.argmin(np.abs(np.subtract(controls, centre))))]
    middle = controls.index(centre)
    plan = [(control, False) for control in controls[:middle + 1]] + [(centre, True)] + \
           [(control, False) for control in controls[middle + 1:]]
    return plan, middle, middle + 1


CONTROL_BUFFER = "xbuf polep polen ctlp ctln vcc 0 vbn cp_buf"


def ps_buffer(common):
    """cp_buf driven from icm and drive, placed first after the bias cell.

    cp places its buffer first too, so a mismatch sample draws the same buffer in the control
    path's deck, in ps_drive and in ps_deck, and all three see the same control.
    """
    return [f"vicm icm 0 dc {common:.6g}", "vdrive drive 0 dc 0",
            "epolep polep icm drive 0 0.5", "epolen icm polen drive 0 0.5", CONTROL_BUFFER]


def ps_drive(setup, controls, common, input_common):
    """Differential at cp_buf's inputs that gives each control at its outputs, from a DC sweep.

    The chain's control inputs are MOS gates, so the buffer's DC transfer holds under the chain.
    Its inputs sit at the integrator's common mode from the control-path deck, and its output
    common mode must match that deck's within 20 mV, or the two decks would not see the same control.
    """
    body = [dc_supplies(setup), ".options noopiter", *ps_buffer(input_common)]
    control = [".control", f"dc vdrive {PS_DRIVE_SWEEP[0]} {PS_DRIVE_SWEEP[1]} {PS_DRIVE_SWEEP[2]}",
               "wrdata ps_drive.dat v(ctlp,ctln) 0.5*(v(ctlp)+v(ctln))", "quit", ".endc"]
    run(setup, "ps_drive", "buffer transfer for the phase-shifter deck", "\n".join(body + control))
    drive, dc = measure.read_wrdata(setup.run_dir / "ps_drive.dat", ["control", "common"])
    return drive_points(drive, dc["control"], dc["common"], controls, common)


def drive_points(drive, control, output_common, controls, common):
    """Drives for the controls from the buffer's transfer (drive, control, output common mode)."""
    drive, control = np.asarray(drive, dtype=float), np.asarray(control, dtype=float)
    if len(drive) < 2 or np.any(np.diff(drive) <= 0) or np.any(np.diff(control) <= 0):
        raise SimulationError("ps drive: the control does not rise with the buffer's input")
    if min(controls) < control[0] or max(controls) > control[-1]:
        raise SimulationError(f"ps drive: the buffer reaches {control[0]:+.3f} to {control[-1]:+.3f} V, "
                              f"not {min(controls):+.3f} to {max(controls):+.3f} V")
    at_centre = float(np.interp(0.0, control, np.asarray(output_common, dtype=float)))
    if abs(at_centre - common) > 0.02:
        raise SimulationError(f"ps drive: the buffer's common mode {at_centre:.3f} V is not the control "
                              f"path's {common:.3f} V")
    return [float(np.interp(target, control, drive)) for target in controls]


def ps_deck(setup, controls, centre, common, input_common):
    """Chain delay at each control, the kick at the centre, clk_in's delay and the narrowest running phase.

    Each window opens PS_SETTLE after its control step and takes every stage's delay on the first
    rising edge that reaches it. After the window at the centre the running reference carries
    single shortened phases, high ones first, and a phase passes when it leaves the chain's output
    as a phase of its own. The kick is switched on for the next window, still
    at the centre. The control comes from cp_buf as in the slice, its inputs driven around the
    integrator's common mode, and the table gives each window's control as the cells saw it.
    """
    controls = sorted(controls)
    plan, middle, kicked = ps_plan(controls, centre)
    centre = plan[middle][0]
    drives = dict(zip(controls, ps_drive(setup, controls, common, input_common)))

    # WINDOWS AND SHORTENED PHASES
    shortened = {}

    def crossing(index):
        return PS_CLOCK_START + index * UI / 2 - sum(UI / 2 - w for k, w in shortened.items() if k < index)

    windows, steps = [START], []
    for j in range(1, len(plan)):
        clear = windows[-1] + PS_WINDOW
        if j == kicked:
            # the phases run at the centre after its window, and leave the chain before the kick
            short = 0
            while crossing(short) < clear or short % 2:
                short += 1
            for sense in (0, 1):
                for width in SHORT_WIDTHS:
                    shortened[short] = width
                    short += SHORT_SPACING
                short += SHORT_GAP
            clear = crossing(max(shortened) + 1) + PS_EXIT
        steps.append(on_grid(clear))
        windows.append(steps[-1] + PS_RAMP + PS_SETTLE)
    stop = windows[-1] + PS_WINDOW

    # SOURCES
    # The reference sets no breakpoints, which saves about a fifth of the time points.
    source, times, rising = running_clock(PS_CLOCK_START, stop + UI, shortened)
    low, high = held_levels(setup)
    points, kick = [(0.0, drives[plan[0][0]])], [(0.0, high)]
    for j, step in enumerate(steps, 1):
        points += [(step, drives[plan[j - 1][0]]), (step + PS_RAMP, drives[plan[j][0]])]
        if plan[j][1] != plan[j - 1][1]:
            kick += [(step, low if plan[j - 1][1] else high), (step + PS_RAMP, low if plan[j][1] else high)]
    check_corners([t for t, _ in points + kick])
    common_in = input_common_mode(setup)
    reference = []
    for side, sign, node in (("p", 1, "kp"), ("n", -1, "kn")):
        reference += [pwl_source(f"ck{side}", f"ck_v{side}", [(t, sign * v) for t, v in source]),
                      f"rck{side} ck_v{side} ck_r{side} 50", f"cck{side} ck_r{side} {node} 10n ic={-common_in:g}"]
    tails = [f"v(xps.x{cell}.{node})" for cell in PS_TAIL_CELLS for pair in PS_TAILS for node in pair]
    body = [ramped_supplies(setup),
            # the buffer first after the bias cell, as in ps_drive and cp
            CONTROL_BUFFER,
            *[f"vpole{side} pole{side} icm {ramped([(t, sign * v / 2) for t, v in points])}"
              for side, sign in (("p", 1), ("n", -1))],
            f"vicm icm 0 {ramped([(0, input_common)])}",
            *reference, "xin kp kn ip in vcc 0 vbn clk_in",
            "xwctlp ctlp 0 cparasitic c=20f", "xwctln ctln 0 cparasitic c=20f",
            # kick driven like a CML latch output through 150 ohm
            f"vkickp kicksp 0 {ramped([(time, low + high - level) for time, level in kick])}",
            f"vkickn kicksn 0 {ramped(kick)}",
            "rkickp kicksp kickp 150", "rkickn kicksn kickn 150",
            "xps ip in pp pn ctlp ctln kickp kickn vcc 0 vbn ps",
            "xld1 pp pn ldp ldn vcc 0 vbn clk_buf", "xld2 pp pn ldp ldn vcc 0 vbn clk_buf",
            "xwpp pp 0 cparasitic c=10f", "xwpn pn 0 cparasitic c=10f",
            transient(stop, "ps.dat", [f"v({stage})" for stage in PS_STAGES] + ["v(ctlp,ctln)", "v(vbn)"] + tails)]
    run(setup, "ps", "phase shifter delay, kick and shortened phases", "\n".join(body))
    tail_names = [f"x{cell}_{node}" for cell in PS_TAIL_CELLS for pair in PS_TAILS for node in pair]
    t, waves = measure.read_wrdata(setup.run_dir / "ps.dat", PS_STAGES + ["control", "vbn"] + tail_names)
    stages = [waves[stage] for stage in PS_STAGES]

    # clk_in from the reference's rising crossings before the first window
    reference_edges = START - UI * np.arange(3)
    clk_in_delay = matched_delay(reference_edges, edges(t, waves["ip,in"]), 0.3 * UI)
    check_range("clk_in delay", clk_in_delay, 1e-12, 0.8 * UI)

    # delay against control, and the kick
    delays, seen = [], []
    for j, start in enumerate(windows):
        end = min(start + PS_WINDOW, steps[j] if j < len(steps) else stop)
        try:
            delays.append(stage_delay_sum(t, stages, start, end))
        except SimulationError as failure:
            shares = ", ".join(f"{high_share(t, v, start, end):.2f}" for v in stages)
            raise SimulationError(f"ps at control {plan[j][0]:+.4f} V: {failure} (share of time high from the "
                                  f"input to the output: {shares})") from None
        # the control as the stages saw it, a few mV from the DC sweep's at the ends of the sweep
        seen.append(float(measure.time_average(t, waves["control"], start, end)))
        if abs(seen[-1] - plan[j][0]) > PS_CONTROL_ERROR:
            raise SimulationError(f"ps: window {j} ran at control {seen[-1]:+.4f} V, not {plan[j][0]:+.4f} V")
    sweep = [delay for j, delay in enumerate(delays) if j != kicked]
    controls = [control for j, control in enumerate(seen) if j != kicked]
    if np.any(np.diff(controls) <= 0):
        raise SimulationError("ps: the control seen at the cells does not rise")
    kick = delays[kicked] - delays[middle]
    check_range("ps_delay_s", sweep, 50e-12, 1e-9)
    check_range("ps_kick_s", kick, 5e-12, 0.2e-9)
    if np.any(np.diff(sweep) <= 0):
        raise SimulationError("ps: the delay does not rise with the control")
    gain = slope_at(controls, sweep, centre) / UI

    # shortened phases, the worse of the two senses
    limits = []
    for sense in (True, False):
        found = [phase_passes(t, waves["ip,in"], waves["pp,pn"], times[k] + clk_in_delay,
                              times[k + 1] + clk_in_delay, sense, sweep[middle])
                 for k in sorted(shortened) if rising[k] == sense]
        limits.append(narrowest_phase([width for width, _ in found], [passed for _, passed in found]))
    narrowest = max(limits)
    check_range("ps_min_pulse_running_s", narrowest, 10e-12, UI / 2)

    # tails over the windows, from the first to the end
    inside = t >= windows[0]
    tails = [(waves[f"x{cell}_{collector}"][inside], waves["vbn"][inside], waves[f"x{cell}_{emitter}"][inside])
             for cell in PS_TAIL_CELLS for collector, emitter in PS_TAILS]
    return {"ps_control_v": controls, "ps_delay_s": sweep, "ps_kick_s": kick, "ps_gain_ui_per_v": gain,
            "ps_min_pulse_running_s": narrowest,
            "headroom": {"ps_cell": headroom.family_headroom(tails)}}


# DETECTOR
PD_RAMP = 30e-12
PD_SYMBOLS = 24
PD_SOURCE_R = 100
# The detector's data is placed so that its clock port rises PD_NULL_GUESS after the data
# crossings, moved by each of PD_STEPS in turn. The null lies near 0.6 UI at typical. The clock's
# duty cycle (0.44 to 0.58 in typical mismatch samples, after the tree's restorer) moves it by -(D - 0.5) UI, and the pump's
# and latches' mismatch move it further, so three phases 17.5 ps apart are run around it.
# The third costs no time, because the slicer tests outlast it, and the null is taken between the
# two that bracket it.
PD_NULL_GUESS = 0.6 * UI
PD_STEPS = (-17.5e-12, 0.0, 17.5e-12)
PATH_BUFFERS = 13e-12                   # clk_in and the tree's root and detector buffers, typical


def pam4_source(name, node_p, node_n, symbols, start, levels, common, offsets=None):
    """PAM4 at the CTLE's output levels and common mode, from PD_SOURCE_R a side.

    Symbol k starts at start + k UI + offsets[k], so a step in the offsets moves the data's phase.
    """
    offsets = np.zeros(len(symbols)) if offsets is None else np.asarray(offsets, dtype=float)
    if len(offsets) != len(symbols):
        raise ValueError("pam4: one offset a symbol")
    values = [levels[(int(symbol) + 3) // 2] for symbol in symbols]
    corners = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            edge = start + k * UI + offsets[k] - PD_RAMP / 2
            corners += [(edge, values[k - 1]), (edge + PD_RAMP, values[k])]
    return differential_source(name, node_p, node_n, corners, common), [t for t, _ in corners]


def detector_offsets(chain_delay):
    """Data offset of each detector segment, on the largest step, from the chain's delay at the centre.

    The reference's rising crossings and the symbols both start on whole UIs, so the detector's
    port rises chain_delay + PATH_BUFFERS after a symbol start, give or take whole UIs.
    """
    base = (chain_delay + PATH_BUFFERS - PD_NULL_GUESS) % UI
    return [on_grid(base - step) for step in PD_STEPS]


def detector_points(t, data, clock, into_p, into_n, start, segment, offsets, quiet):
    """(phase, current) of each segment, from the data crossings and the detector's clock port."""
    k0, k1, transitions = quiet
    all_crossings = np.sort(np.concatenate([edges(t, data, True), edges(t, data, False)]))
    clock_edges = edges(t, clock, True)
    points = []
    for j, offset in enumerate(offsets):
        begin = start + j * segment + (k0 - 0.25) * UI + offset
        end = start + j * segment + (k1 - 0.25) * UI + offset
        crossings = all_crossings[(all_crossings > begin) & (all_crossings < end)]
        if len(crossings) != transitions:
            raise SimulationError(f"pd: {len(crossings)} data crossings in window {j}, {transitions} expected")
        phase = circular_phase(clock_edges, crossings)
        # a held source's current is what the pump drives into its node
        current = detector_current(t, into_p, into_n, begin, end, transitions, transition_density())
        points.append((phase, current))
    return points


def detector_result(points):
    """Gain and null of detector and pump from (phase, current) at a few clock phases."""
    points = sorted(points)
    phases = [p for p, _ in points]
    currents = [c for _, c in points]
    pair = list(bracketing_pair(phases, currents))
    null, gain = null_and_gain([phases[k] for k in pair], [currents[k] for k in pair])
    check_range("pd_null_ui", null, 0.0, 1.0)
    check_range("|pd_gain_a_per_ui|", abs(gain), 1e-6, 1e-2)
    return {"pd_phase_ui": phases, "pd_current_a": currents, "pd_null_ui": wrap_ui(null),
            "pd_gain_a_per_ui": gain, "pd_transition_density": transition_density()}


# TAIL HEADROOM
# Collector and emitter of every tail of each three-level gate family in the clock deck; every
# base is vbn. The pump's legs each have eight parallel tail units with emitters of their own.
PUMP_LEGS = {leg: (f"leg{leg}_t", [f"leg{leg}_te{unit}" for unit in range(1, 9)]) for leg in (1, 2, 3, 4)}
HEADROOM_TAILS = {
    "slc_master": [(f"xs{k}.xff.mc", f"xs{k}.xff.te_tm") for k in range(3)],
    "t2g_xor": [("xt2g.xlsb.lt", "xt2g.xlsb.te_t1")],
    "clk_div2": [(f"xtree.xdiv{k}.{tail}", f"xtree.xdiv{k}.{tail}_e") for k in (1, 2, 3) for tail in ("mc", "sc")],
    "pd_latch": [(f"xpd.{latch}.tail", f"xpd.{latch}.tail_e") for latch in ("xu4m", "xu4s", "xu5", "xu6", "xu7")],
    "pd_xor": [(f"xpd.xu{k}.tail", f"xpd.xu{k}.tail_e") for k in (1, 2, 3, 4)],
    "cp_pump": [(f"xpump.{collector}", f"xpump.{emitter}") for collector, emitters in PUMP_LEGS.values()
                for emitter in emitters],
}


def headroom_nodes(tails=HEADROOM_TAILS):
    """Every node that the families' headroom reads, vbn first, each once."""
    nodes = ["vbn"]
    for pairs in tails.values():
        for pair in pairs:
            nodes += [node for node in pair if node not in nodes]
    return nodes


def tail_headroom(t, waves, begin, end, tails=HEADROOM_TAILS):
    """{family: (vbc_max, vce_min)} over [begin, end] from node voltages keyed by node name."""
    inside = (np.asarray(t) >= begin) & (np.asarray(t) <= end)
    if inside.sum() < 2:
        raise SimulationError("headroom: the window holds no time points")
    found = {}
    for family, pairs in tails.items():
        try:
            found[family] = headroom.family_headroom(
                [(waves[collector][inside], waves["vbn"][inside], waves[emitter][inside])
                 for collector, emitter in pairs])
        except KeyError as missing:
            raise SimulationError(f"headroom of {family}: node {missing} was not saved") from None
    return found


# CLOCK PATH, SLICER APERTURE AND MEMORY
APERTURE_PERIOD = UI + MAX_STEP          # drifts one largest step a clock period against the clock
# The drift repeats every UI / MAX_STEP tests. Only drift steps 33 to 46 are run: at all four corners
# the slicers' instant falls between steps 38 and 40, which leaves about five tests either side.
# The data is moved later by the chain's delay, so this holds with the chain in the path.
APERTURE_FIRST = 33
APERTURE_TESTS = 14
APERTURE_RAMP = 20e-12
# Memory tests change level half a UI from drift step 39, where the slicers sample.
MEMORY_PHASE = (39 * MAX_STEP + UI / 2) % UI
# Test levels span offsets of three mismatch sigmas (about 12 mV each) plus the memory either way.
MEMORY_STEP = 9e-3
MEMORY_LEVELS = 13
MEMORY_PROBES = np.arange(0.0, 0.45 * UI, 1e-12)     # master output probed after the clock crossing
MEMORY_LINEAR = 0.1                       # master output (V) up to which regeneration stays linear
MEMORY_MARGIN = 0.2 * UI                  # from the sampling instant to the slot's level changes


def drifting_square(start, count, level):
    """Corners (time, differential) of one pulse a test, each a largest step later against the clock."""
    corners = [(0.0, -level)]
    for k in range(count):
        rise = start + k * APERTURE_PERIOD
        fall = rise + 50e-12
        corners += [(rise - APERTURE_RAMP / 2, -level), (rise + APERTURE_RAMP / 2, level),
                    (fall - APERTURE_RAMP / 2, level), (fall + APERTURE_RAMP / 2, -level)]
    return corners


def memory_slots(start, level):
    """Slots (start, level, previous side) of the memory tests, one UI each.

    Every test level is sent twice, once after a UI at +level and once after a UI at -level,
    and the slots at +-level carry None. clock_deck sends the outer PAM4 level, where the memory
    is largest, because it grows with the previous input.
    """
    tests = MEMORY_STEP * (np.arange(MEMORY_LEVELS) - MEMORY_LEVELS // 2)
    plan = []
    for test in tests:
        for side in (1, -1):
            plan += [(side * level, None), (float(test), side)]
    return [(start + k * UI, value, side) for k, (value, side) in enumerate(plan)]


def stepped_corners(corners, slots, end_level):
    """Corners extended by one level a slot, with APERTURE_RAMP edges, and end_level after the last."""
    corners = list(corners)
    level = corners[-1][1]
    ends = [(slot[0], slot[1]) for slot in slots] + [(slots[-1][0] + UI, end_level)]
    for start, value in ends:
        corners += [(start - APERTURE_RAMP / 2, level), (start + APERTURE_RAMP / 2, value)]
        level = value
    return corners


def differential_source(name, node_p, node_n, corners, common):
    """Data from PD_SOURCE_R a side around the common mode, from corners (time, differential).

    The sources set no breakpoints, because a breakpoint at every corner of a long test
    pattern restarts ngspice's step from a tenth of the largest one.
    """
    lines = []
    for side, sign, node in (("p", 1, node_p), ("n", -1, node_n)):
        points = ramped_corners([(t, common + sign * v / 2) for t, v in corners])
        lines += [pwl_source(f"{name}{side}", f"{name}_{side}", points),
                  f"r{name}{side} {name}_{side} {node} {PD_SOURCE_R}"]
    return lines


def clock_deck_data(level, outer, shift=0.0):
    """Data corners, memory slots, the end of the aperture tests and the stop time of the slicer tests.

    shift moves every test later, by the chain's delay past whole UIs.
    """
    data_start = START + 5 * UI + shift
    first_test = data_start + APERTURE_FIRST * MAX_STEP
    aperture_stop = first_test + (APERTURE_TESTS + 1) * APERTURE_PERIOD
    first_slot = data_start + MEMORY_PHASE + np.ceil((aperture_stop - data_start - MEMORY_PHASE) / UI) * UI
    slots = memory_slots(first_slot, outer)
    corners = stepped_corners(drifting_square(first_test, APERTURE_TESTS, level), slots, -level)
    return corners, slots, aperture_stop, slots[-1][0] + 2 * UI


TREE_PORTS = ("s1", "s2", "s3", "pd")
CLOCK_WAVES = ["ip,in", "pp,pn", "s1p,s1n", "s2p,s2n", "s3p,s3n", "pdp,pdn", "dp,dn", "o0p,o0n", "o1p,o1n",
               "o2p,o2n", "xs0.xff.mp,xs0.xff.mn", "xs1.xff.mp,xs1.xff.mn", "xs2.xff.mp,xs2.xff.mn", "ctp,ctn"]
CLOCK_NAMES = ["in", "chain", "s1", "s2", "s3", "pd", "data", "o0", "o1", "o2", "m0", "m1", "m2", "pd_data"]


def clock_deck(setup, slicer_levels, pam4_levels, data_common, control, chain_delay):
    """Path delays, slicer aperture and memory, detector gain and null and tail headroom on the real clock.

    The reference passes clk_in, the ten-cell shifter at the centred control and the clock tree,
    as in the slice. The slicers take test data and drive therm2gray. The limiter and detector
    take PAM4 at the CTLE's levels, and the pump's outputs are held at the integrator's common mode.
    The detector's data steps its phase once, since one clock serves every test. The memory
    tests follow the aperture tests, so the figures of the aperture window come from the same
    waveforms as without them.

    slicer_levels is (level, outer), the inner and outer PAM4 levels of the slicer tests.
    control holds ctl_centre_v, ctl_cm_v and int_cm_v.
    """
    level, outer = slicer_levels
    shift = on_grid(chain_delay % UI)
    corners, slots, aperture_stop, slicer_stop = clock_deck_data(level, outer, shift)
    _, pattern, k0, k1, transitions = detector_pattern(PD_SYMBOLS)
    segment = len(pattern) * UI
    offsets = detector_offsets(chain_delay)
    symbols = np.tile(pattern, len(offsets))
    pd_data, _ = pam4_source("pdd", "ctp", "ctn", symbols, START, pam4_levels, data_common,
                             np.repeat(offsets, len(pattern)))
    stop = max(slicer_stop, START + len(symbols) * UI + max(offsets) + UI)

    low, high = held_levels(setup)
    zero = tie(code_bits(0, 8))
    wires = (("pp", "10f"), ("pn", "10f"), ("s1p", "15f"), ("s1n", "15f"), ("s2p", "15f"), ("s2n", "15f"),
             ("s3p", "15f"), ("s3n", "15f"), ("pdp", "15f"), ("pdn", "15f"), ("c5p", "20f"), ("c5n", "20f"),
             ("c2p", "20f"), ("c2n", "20f"), ("c1p", "30f"), ("c1n", "30f"), ("dp", "30f"), ("dn", "30f"),
             ("o0p", "10f"), ("o0n", "10f"), ("o1p", "10f"), ("o1n", "10f"), ("o2p", "10f"), ("o2n", "10f"),
             ("msbp", "15f"), ("msbn", "15f"), ("lsbp", "15f"), ("lsbn", "15f"), ("ctp", "30f"), ("ctn", "30f"),
             ("limp", "10f"), ("limn", "10f"))
    nodes = headroom_nodes()
    body = [ramped_supplies(setup),
            # CLOCK PATH
            clock_source("ck", "kp", "kn", CLOCK_START, stop, input_common_mode(setup)),
            "xin kp kn ip in vcc 0 vbn clk_in",
            *control_sources(control["ctl_cm_v"], [(0.0, control["ctl_centre_v"])]),
            f"vkickp kicksp 0 {ramped([(0, low)])}", f"vkickn kicksn 0 {ramped([(0, high)])}",
            "rkickp kicksp kickp 150", "rkickn kicksn kickn 150",
            "xps ip in pp pn ctlp ctln kickp kickn vcc 0 vbn ps",
            f"vrstn rst_n 0 {pwl([(0, 0), (READY, 0), (READY + 20e-12, setup.vdd)])}",
            "xtree pp pn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd 0 vbn clktree",
            *[f"xw{net} {net} 0 cparasitic c={c}" for net, c in wires],
            # SLICERS AND THERM2GRAY
            *differential_source("dat", "dp", "dn", corners, data_common),
            *[f"xs{k} dp dn s{k + 1}p s{k + 1}n {zero} o{k}p o{k}n vcc vdd 0 vbn slicer" for k in range(3)],
            "xt2g o0p o0n o1p o1n o2p o2n msbp msbn lsbp lsbn vcc 0 vbn therm2gray",
            # DETECTOR AND PUMP
            *pd_data,
            "xlim ctp ctn limp limn vcc 0 vbn limiter",
            "xpd limp limn pdp pdn u1p u1n u2p u2n u3p u3n u4p u4n vcc 0 vbn pd",
            "xpump u1p u1n u2p u2n u3p u3n u4p u4n 0 intp intn vcc vdd 0 vbn cp_pump",
            f"vintp intp 0 {ramped([(0, control['int_cm_v'])])}", f"vintn intn 0 {ramped([(0, control['int_cm_v'])])}",
            transient(stop, "clock.dat", [f"v({wave})" for wave in CLOCK_WAVES] + ["i(vintp)", "i(vintn)"] +
                      [f"v({node})" for node in nodes])]
    run(setup, "clock", "clock path, slicer aperture and memory, detector", "\n".join(body))
    t, waves = measure.read_wrdata(setup.run_dir / "clock.dat", CLOCK_NAMES + ["into_p", "into_n"] + nodes)

    # PATH DELAYS
    # each leg from its own input's rising crossings, then the whole path directly
    earliest, latest = np.ceil((START - CLOCK_START) / UI), np.floor((aperture_stop - CLOCK_START) / UI) - 2
    reference = CLOCK_START + UI * np.arange(earliest, latest)
    clk_in = matched_delay(reference, edges(t, waves["in"]), 0.3 * UI)
    chain_in = reference + clk_in
    chain = matched_delay(chain_in, edges(t, waves["chain"]), chain_delay)
    tree_in = chain_in + chain
    delays = {}
    for port in TREE_PORTS:
        outputs = edges(t, waves[port])
        first = outputs[outputs > tree_in[0]][0] - tree_in[0]
        tree = matched_delay(tree_in, outputs, first)
        check_range(f"tree delay to {port}", tree, 2e-12, UI)
        delays[port] = matched_delay(reference, outputs, clk_in + chain + tree)
    check_range("clk_in delay", clk_in, 1e-12, 0.8 * UI)
    if abs(chain - chain_delay) > 0.1 * UI:
        raise SimulationError(f"clock: the chain's delay {chain * 1e12:.1f} ps differs from the shifter "
                              f"deck's {chain_delay * 1e12:.1f} ps")
    duty = duty_cycle(t, waves["pd"], START, stop - UI)
    check_range("pd_clock_duty", duty, 0.35, 0.65)

    # SLICER APERTURE AND MEMORY
    apertures = []
    data_rising = edges(t, waves["data"], rising=True)
    for k in range(3):
        clock_edges = edges(t, waves[f"s{k + 1}"], rising=True)
        clock_edges = clock_edges[(clock_edges > START + 5 * UI + shift) & (clock_edges < aperture_stop - UI)]
        offsets_s, decisions = [], []
        for edge in clock_edges:
            near = data_rising[(data_rising > edge - 0.6 * UI) & (data_rising <= edge + 0.4 * UI)]
            if len(near) != 1:
                continue
            offsets_s.append(edge - near[0])
            decisions.append(measure.sample(t, waves[f"o{k}"], [edge + 0.6 * UI])[0] > 0)
        try:
            apertures.append(aperture(offsets_s, decisions))
        except SimulationError as failure:
            span = f" over {min(offsets_s) * 1e12:.1f} to {max(offsets_s) * 1e12:.1f} ps" if offsets_s else ""
            raise SimulationError(f"slicer {k} aperture{span}: {failure}") from None
    check_range("slicer_aperture_s", apertures, -0.3 * UI, 0.5 * UI)
    memory = []
    for k in range(3):
        try:
            memory.append(slicer_memory(t, waves["data"], waves[f"s{k + 1}"], waves[f"m{k}"], apertures[k], slots))
        except SimulationError as failure:
            raise SimulationError(f"slicer {k} memory: {failure}") from None
    check_range("slicer_memory_v", memory, -2e-3, 0.04)

    # DETECTOR
    points = detector_points(t, waves["pd_data"], waves["pd"], waves["into_p"], waves["into_n"], START, segment,
                             offsets, (k0, k1, transitions))
    result = detector_result(points)
    result.update({"clk_slicer_delay_s": [delays["s1"], delays["s2"], delays["s3"]], "clk_pd_delay_s": delays["pd"],
                   "pd_clock_duty": duty, "slicer_aperture_s": apertures, "slicer_memory_v": memory,
                   "headroom": tail_headroom(t, waves, START, stop)})
    return result


def slicer_memory(t, data, clock, master, aperture_s, slots):
    """Half the difference between a slicer's thresholds after a low and after a high decision.

    Each test is taken at the clock edge whose sampling instant falls in its slot, at least
    MEMORY_MARGIN from the slot's level changes, and the input is read there at the slicer.
    """
    clock_edges = edges(t, clock, rising=True)
    tests = {1: [], -1: []}
    for start, _, side in slots:
        if side is None:
            continue
        inside = clock_edges[(clock_edges + aperture_s > start) & (clock_edges + aperture_s < start + UI)]
        if len(inside) != 1:
            raise SimulationError(f"{len(inside)} sampling instants in the slot at {start * 1e9:.4f} ns")
        instant = inside[0] + aperture_s
        if min(instant - start, start + UI - instant) < MEMORY_MARGIN:
            raise SimulationError(f"the sampling instant lies {(instant - start) * 1e12:.1f} ps into its slot")
        tests[side].append((float(np.interp(instant, t, data)), np.interp(inside[0] + MEMORY_PROBES, t, master)))
    thresholds = {}
    for side, found in tests.items():
        found.sort(key=lambda test: test[0])
        thresholds[side] = latch_threshold([x for x, _ in found], [row for _, row in found], MEMORY_LINEAR)
    return (thresholds[-1] - thresholds[1]) / 2
