import re

import numpy as np

from klorx import measure
from klorx.blocks_reduce import (aperture, check_range, circular_phase, ctle_levels, dac_step,
                                 detector_current, detector_pattern, edges, high_share, latch_threshold,
                                 matched_delay, mean_chain_delay, narrowest_phase, null_and_gain, parse_echoes,
                                 phase_passes, ramp_threshold, slope_at, transition_density, two_poles, wrap_ui)
from klorx.deck import (CLOCK_RAMP, CLOCK_VPPD, IREF, MAX_STEP, POWER_UP, READY, UI, SimulationError, check_corners,
                        clock_source, code_bits, input_common_mode, on_grid, pwl_source, split_subckts,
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


def ramped(points):
    """PWL corners that rise from zero with the supplies to their first value.

    A level near VCC standing from the start, while VCC itself ramps, forward-biases
    collector junctions and stops the run at its first step.
    """
    points = list(points)
    if points[0][0] != 0 or (len(points) > 1 and points[1][0] <= POWER_UP):
        raise ValueError("a ramped source must start at 0 and keep still through the supply ramp")
    return pwl([(0.0, 0.0), (POWER_UP, points[0][1])] + points[1:])


def front_end_load():
    """Three slicers at code 0 with their clock held, the limiter and the lane's wires on ctp and ctn."""
    zero = tie(code_bits(0, 8))
    lines = ["xlim ctp ctn limp limn vcc 0 vbn limiter",
             "xwlimp limp 0 cparasitic c=10f", "xwlimn limn 0 cparasitic c=10f",
             "xwctp ctp 0 cparasitic c=30f", "xwctn ctn 0 cparasitic c=30f",
             "rhold ckp vcc 1k", "rholdn ckn vcc 1k", "iholdn ckn 0 0.3m"]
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
def front_end_ac(setup, term_code):
    """H(f), Z(f) and output noise of termination and CTLE with their loads."""
    body = [dc_supplies(setup), ".options noopiter",
            "vsrcp srcp 0 dc 0 ac 0.5", "vsrcn srcn 0 dc 0 ac 0.5 180",
            "rsrcp srcp blkp 50", "rsrcn srcn blkn 50", "cblkp blkp rxp 1u", "cblkn blkn rxn 1u",
            f"xterm rxp rxn {tie(term_bits(term_code))} vcc vdd 0 term",
            "xctle rxp rxn ctp ctn vcc 0 vbn ctle", front_end_load()]
    control = [".control", "ac dec 20 10meg 40g",
                "let h = v(ctp,ctn) / v(rxp,rxn)",
                "let z = v(rxp,rxn) / ((v(srcp) - v(blkp)) / 50)",
                "wrdata fe_ac.dat real(h) imag(h) real(z) imag(z)",
                "noise v(ctp,ctn) vsrcp dec 20 10meg 40g",
                "setplot noise2", "let total = onoise_total", 'echo "ctle_noise_v_rms = $&total"',
                "quit", ".endc"]
    text = run(setup, "fe_ac", "front end AC from the pads", "\n".join(body + control))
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
        # the pads move first and the code follows, since both at once stop the run at slow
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
                      step=SLOW_STEP / 4, max_step=SLOW_STEP)]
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


def pump_sources(setup):
    """Three pump copies, each with one switch on and its outputs held."""
    lines = []
    for copy, on in (("a", 1), ("b", 2), ("c", 3)):
        for k in (1, 2, 3):
            high = k == on
            lines += [f"v{copy}{k}p {copy}{k}p 0 dc {setup.vcc if high else setup.vcc - 0.3}",
                      f"v{copy}{k}n {copy}{k}n 0 dc {setup.vcc - 0.3 if high else setup.vcc}"]
        inputs = " ".join(f"{copy}{k}{side}" for k in (1, 2, 3) for side in "pn")
        lines += [f"xpump{copy} {inputs} 0 {copy}op {copy}on vcc vdd 0 vbn cp_pump",
                  f"v{copy}op {copy}op 0 dc {setup.vcc * 0.7}", f"v{copy}on {copy}on 0 dc {setup.vcc * 0.7}"]
    return lines


def cp_held(setup):
    """cp with its pump held and not reset, and the trim code at zero."""
    low, high = held_levels(setup)
    return [*[f"vu{k}p u{k}p 0 dc {low}" for k in (1, 2, 3)], *[f"vu{k}n u{k}n 0 dc {high}" for k in (1, 2, 3)],
            f"vhold hold 0 dc {setup.vdd}", "vrst rst 0 dc 0", *[f"vtrim{b} tr{b} 0 dc 0" for b in range(5)],
            "xcp u1p u1n u2p u2n u3p u3n rst hold tr0 tr1 tr2 tr3 tr4 ctlp ctln vcc vdd 0 vbn cp",
            "xwctlp ctlp 0 cparasitic c=20f", "xwctln ctln 0 cparasitic c=20f"]


def pump_currents(setup):
    """Switched current of U1, U2 and U3, each from its own copy of the pump."""
    body = [dc_supplies(setup), ".options noopiter", *pump_sources(setup)]
    control = [".control", "op",
               "let pump1 = -i(vaop)", "let pump2 = -i(vbon)", "let pump3 = -i(vcop)",
               'echo "pump_u1_a = $&pump1"', 'echo "pump_u2_a = $&pump2"', 'echo "pump_u3_a = $&pump3"',
               "quit", ".endc"]
    text = run(setup, "pump", "pump switch currents", "\n".join(body + control))
    figures = parse_echoes(text, ["pump_u1_a", "pump_u2_a", "pump_u3_a"])
    return [figures[f"pump_u{k}_a"] for k in (1, 2, 3)]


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
    # the pump's mean current at lock is drawn by sinks, so the integrator's sources carry it
    sink = rho * (pumps[0] + pumps[1] / 2 + pumps[2]) / 3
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
    unit = (pumps[0] + pumps[1] / 2 + pumps[2]) / 3
    check_range("int_to_control", gain, 0.2, 5.0)
    check_range("ctl_centre_v", centre, -0.2, 0.2)
    check_range("ctl_leak_a", leak, -50e-6, 50e-6)
    check_range("int_cap_f", capacitance, 50e-15, 10e-12)
    check_range("ctl_pole_tau_s", taus, 10e-12, 50e-9)
    check_range("pump_currents_a", pumps, 10e-6, 2e-3)
    if not 1.5 < pumps[1] / max(pumps[0], pumps[2]) < 2.5:
        raise SimulationError(f"pump: U2 {pumps[1]:.3g} A is not about twice U1 and U3")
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
PS_EXIT = 0.5e-9                         # a measured edge has left the chain at the slowest control
PS_EXIT_LOW = 0.4e-9                     # the same below the centre, where the chain is under 0.35 ns
PS_SETTLE_BACK = 0.6e-9                  # after the largest step, from the top of the sweep to the centre
PS_RAMP = 50e-12
CLOCK_START = READY - 10 * UI
PS_CLOCK_START = START - 5 * UI         # five periods settle the chain before the first window
PS_CELLS = 10
PS_STAGES = ["ip,in"] + [f"xps.d{k}p,xps.d{k}n" for k in range(1, PS_CELLS)] + ["pp,pn"]
# Each width moves every later crossing earlier by half a UI less the width. check_corners refuses
# moves of 0.7 to 1.8 ps past a multiple of 2.5 ps, which put source corners on ngspice's step ladder.
SHORT_WIDTHS = (49.5e-12, 48e-12, 47e-12, 45e-12, 42.5e-12)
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


def ps_deck(setup, controls, centre, common):
    """Chain delay at each control, the kick at the centre, clk_in's delay and the narrowest running phase.

    Each window measures one rising edge launched PS_SETTLE after its control step, and the next
    step waits until that edge has left the chain. The sweep runs upwards, then the centre comes
    again and the kick is switched on there. After the sweep's edge at the centre the running
    reference carries single shortened phases, high ones first, and a phase passes when it leaves
    the chain's output as a phase of its own.
    """
    controls = sorted(controls)
    centre = controls[int(np.argmin(np.abs(np.subtract(controls, centre))))]
    plan = [(control, False) for control in controls] + [(centre, False), (centre, True)]

    # WINDOWS AND SHORTENED PHASES
    shortened = {}

    def crossing(index):
        return PS_CLOCK_START + index * UI / 2 - sum(UI / 2 - w for k, w in shortened.items() if k < index)

    index = int(round((START - PS_CLOCK_START) / (UI / 2)))
    launched, steps = [crossing(index)], []
    for j in range(1, len(plan)):
        clear = launched[-1]
        if j == controls.index(centre) + 1:
            # the chain rings for a while after the step into the centre, so the phases wait two periods
            short = index + 4
            for sense in (0, 1):
                for width in SHORT_WIDTHS:
                    shortened[short] = width
                    short += SHORT_SPACING
                short += SHORT_GAP
            clear = crossing(max(shortened) + 1)
        steps.append(clear + (PS_EXIT_LOW if plan[j - 1][0] < centre else PS_EXIT))
        settle = PS_SETTLE_BACK if j == len(plan) - 2 else PS_SETTLE
        while crossing(index) < steps[-1] + settle or index % 2:
            index += 1
        launched.append(crossing(index))
    stop = launched[-1] + PS_EXIT

    # SOURCES
    source, times, rising = running_clock(PS_CLOCK_START, stop + UI, shortened)
    low, high = held_levels(setup)
    points, kick = [(0.0, plan[0][0])], [(0.0, high)]
    for j, step in enumerate(steps, 1):
        points += [(step, plan[j - 1][0]), (step + PS_RAMP, plan[j][0])]
        if plan[j][1] != plan[j - 1][1]:
            kick += [(step, low if plan[j - 1][1] else high), (step + PS_RAMP, low if plan[j][1] else high)]
    check_corners([t for t, _ in points + source + kick])
    common_in = input_common_mode(setup)
    reference = []
    for side, sign, node in (("p", 1, "kp"), ("n", -1, "kn")):
        reference += [f"vck{side} ck_v{side} 0 {pwl([(t, sign * v) for t, v in source])}",
                      f"rck{side} ck_v{side} ck_r{side} 50", f"cck{side} ck_r{side} {node} 10n ic={-common_in:g}"]
    body = [ramped_supplies(setup), *reference, "xin kp kn ip in vcc 0 vbn clk_in",
            *control_sources(common, points),
            # kick driven like a CML latch output through 150 ohm, on for the last window
            f"vkickp kicksp 0 {ramped([(time, low + high - level) for time, level in kick])}",
            f"vkickn kicksn 0 {ramped(kick)}",
            "rkickp kicksp kickp 150", "rkickn kicksn kickn 150",
            "xps ip in pp pn ctlp ctln kickp kickn vcc 0 vbn ps",
            "xld1 pp pn ldp ldn vcc 0 vbn clk_buf", "xld2 pp pn ldp ldn vcc 0 vbn clk_buf",
            "xwpp pp 0 cparasitic c=10f", "xwpn pn 0 cparasitic c=10f",
            transient(stop, "ps.dat", [f"v({stage})" for stage in PS_STAGES])]
    run(setup, "ps", "phase shifter delay, kick and shortened phases", "\n".join(body))
    t, waves = measure.read_wrdata(setup.run_dir / "ps.dat", PS_STAGES)
    stages = [waves[stage] for stage in PS_STAGES]

    # clk_in from the reference's rising crossings before the first window
    reference_edges = START - UI * np.arange(3)
    clk_in_delay = matched_delay(reference_edges, edges(t, waves["ip,in"]), 0.3 * UI)
    check_range("clk_in delay", clk_in_delay, 1e-12, 0.8 * UI)

    # delay against control, and the kick
    delays = []
    for j, edge in enumerate(launched):
        try:
            delay = mean_chain_delay(t, stages, edge, edge + UI)
        except SimulationError as failure:
            shares = ", ".join(f"{high_share(t, v, edge, edge + 4 * UI):.2f}" for v in stages)
            raise SimulationError(f"ps at control {plan[j][0]:+.4f} V: {failure} (share of time high from the "
                                  f"input to the output: {shares})") from None
        if j < len(steps) and edge + clk_in_delay + delay > steps[j]:
            raise SimulationError(f"ps: the edge of window {j} was still in the chain at the next step")
        delays.append(delay)
    sweep = delays[:len(controls)]
    kick = delays[-1] - delays[-2]
    check_range("ps_delay_s", sweep, 50e-12, 1e-9)
    check_range("ps_kick_s", kick, 5e-12, 0.2e-9)
    if abs(delays[-2] - sweep[controls.index(centre)]) > 2e-12:
        raise SimulationError("ps: the delay at the centre differs between two windows")
    if np.any(np.diff(sweep) <= 0):
        raise SimulationError("ps: the delay does not rise with the control")
    gain = slope_at(controls, sweep, centre) / UI

    # shortened phases, the worse of the two senses
    limits = []
    for sense in (True, False):
        found = [phase_passes(t, waves["ip,in"], waves["pp,pn"], times[k] + clk_in_delay,
                              times[k + 1] + clk_in_delay, sense, sweep[controls.index(centre)])
                 for k in sorted(shortened) if rising[k] == sense]
        limits.append(narrowest_phase([width for width, _ in found], [passed for _, passed in found]))
    narrowest = max(limits)
    check_range("ps_min_pulse_running_s", narrowest, 10e-12, UI / 2)
    return {"ps_control_v": controls, "ps_delay_s": sweep, "ps_kick_s": kick, "ps_gain_ui_per_v": gain,
            "ps_min_pulse_running_s": narrowest, "clk_in_delay_s": clk_in_delay}


# DETECTOR
PD_RAMP = 30e-12
PD_SYMBOLS = 24
PD_SOURCE_R = 100


def pam4_source(name, node_p, node_n, symbols, start, levels, common):
    """PAM4 at the CTLE's output levels and common mode, from PD_SOURCE_R a side."""
    values = [levels[(int(symbol) + 3) // 2] for symbol in symbols]
    corners = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            edge = start + k * UI - PD_RAMP / 2
            corners += [(edge, values[k - 1]), (edge + PD_RAMP, values[k])]
    lines = []
    for side, sign, node in (("p", 1, node_p), ("n", -1, node_n)):
        points = [(t, common + sign * v / 2) for t, v in corners]
        lines += [f"v{name}{side} {name}_{side} 0 {ramped(points)}", f"r{name}{side} {name}_{side} {node} {PD_SOURCE_R}"]
    return lines, [t for t, _ in corners]


def phased_clock(start, delays, segment, stop):
    """Corners of a reference like clock_source's whose phase steps at each segment's start.

    Edges fall at start + delays[j] + n UI / 2 within segment j, so a step lengthens one
    half period and the clock never loses an edge.
    """
    half = CLOCK_VPPD / 4
    first = start + delays[0]
    corners = [(0.0, 0.0), (first, 0.0), (first + CLOCK_RAMP / 2, half)]
    level = half
    n = 1
    while True:
        nominal = start + n * UI / 2
        index = min(max(int((nominal - START) // segment), 0), len(delays) - 1)
        edge = nominal + delays[index]
        if edge >= stop:
            break
        corners += [(edge - CLOCK_RAMP / 2, level), (edge + CLOCK_RAMP / 2, -level)]
        level = -level
        n += 1
    return corners


def detector(setup, delays, levels, data_common, int_common):
    """Mean differential pump current on PAM4 PRBS7 at a few phases of the detector's clock.

    The same stretch of pattern is sent once for each phase, and the clock's phase steps
    between them. The limiter sees PAM4 at the CTLE's levels, the detector's clock comes
    through clk_in and a tree buffer, and the pump's outputs are held at the integrator's
    common mode.
    """
    _, pattern, k0, k1, transitions = detector_pattern(PD_SYMBOLS)
    segment = len(pattern) * UI
    symbols = np.tile(pattern, len(delays))
    start = START
    stop = start + len(symbols) * UI + UI
    data, data_corners = pam4_source("dat", "ctp", "ctn", symbols, start, levels, data_common)
    clock = phased_clock(CLOCK_START, delays, segment, stop)
    check_corners(data_corners + [t for t, _ in clock])
    common_in = input_common_mode(setup)
    reference = []
    for side, sign, node in (("p", 1, "kp"), ("n", -1, "kn")):
        reference += [pwl_source(f"ck{side}", f"ck_v{side}", [(t, sign * v) for t, v in clock]),
                      f"rck{side} ck_v{side} ck_r{side} 50", f"cck{side} ck_r{side} {node} 10n ic={-common_in:g}"]
    body = [ramped_supplies(setup), *data,
            "xwctp ctp 0 cparasitic c=30f", "xwctn ctn 0 cparasitic c=30f",
            "xlim ctp ctn limp limn vcc 0 vbn limiter",
            "xwlimp limp 0 cparasitic c=10f", "xwlimn limn 0 cparasitic c=10f",
            *reference, "xin kp kn ip in vcc 0 vbn clk_in", "xbuf ip in pdp pdn vcc 0 vbn clk_buf",
            "xwpdp pdp 0 cparasitic c=15f", "xwpdn pdn 0 cparasitic c=15f",
            "xpd limp limn pdp pdn u1p u1n u2p u2n u3p u3n vcc 0 vbn pd",
            "xpump u1p u1n u2p u2n u3p u3n 0 intp intn vcc vdd 0 vbn cp_pump",
            f"vintp intp 0 {ramped([(0, int_common)])}", f"vintn intn 0 {ramped([(0, int_common)])}",
            transient(stop, "pd.dat", ["v(ctp,ctn)", "v(pdp,pdn)", "i(vintp)", "i(vintn)"])]
    run(setup, "pd", "detector and pump at a few clock phases", "\n".join(body))
    t, waves = measure.read_wrdata(setup.run_dir / "pd.dat", ["data", "clock", "ip", "in"])

    all_crossings = np.sort(np.concatenate([edges(t, waves["data"], True), edges(t, waves["data"], False)]))
    clock_edges = edges(t, waves["clock"], True)
    points = []
    for j in range(len(delays)):
        begin = start + j * segment + (k0 - 0.25) * UI
        end = start + j * segment + (k1 - 0.25) * UI
        crossings = all_crossings[(all_crossings > begin) & (all_crossings < end)]
        if len(crossings) != transitions:
            raise SimulationError(f"pd: {len(crossings)} data crossings in window {j}, {transitions} expected")
        phase = circular_phase(clock_edges, crossings)
        # a held source's current is what the pump drives into its node
        current = detector_current(t, waves["ip"], waves["in"], begin, end, transitions, transition_density())
        points.append((phase, current))
    return detector_result(points)


def detector_result(points):
    """Gain and null of detector and pump from (phase, current) at a few clock phases."""
    points = sorted(points)
    phases = [p for p, _ in points]
    currents = [c for _, c in points]
    null, gain = null_and_gain(phases, currents)
    check_range("pd_null_ui", null, 0.0, 1.0)
    check_range("|pd_gain_a_per_ui|", abs(gain), 1e-6, 1e-2)
    return {"pd_phase_ui": phases, "pd_current_a": currents, "pd_null_ui": wrap_ui(null),
            "pd_gain_a_per_ui": gain, "pd_transition_density": transition_density()}


# CLOCK PATH, SLICER APERTURE AND MEMORY
APERTURE_PERIOD = UI + MAX_STEP          # drifts one largest step a clock period against the clock
# The drift repeats every UI / MAX_STEP tests. Only drift steps 33 to 46 are run: at all four corners
# the slicers' instant falls between steps 38 and 40, which leaves about five tests either side.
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
    and the slots at +-level carry None. clock_tree sends the outer PAM4 level, where the memory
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
    """Data from PD_SOURCE_R a side around the common mode, from corners (time, differential)."""
    lines = []
    for side, sign, node in (("p", 1, node_p), ("n", -1, node_n)):
        points = [(t, common + sign * v / 2) for t, v in corners]
        lines += [f"v{name}{side} {name}_{side} 0 {ramped(points)}", f"r{name}{side} {name}_{side} {node} {PD_SOURCE_R}"]
    return lines


def clock_deck_data(level, outer):
    """Data corners, memory slots, the end of the aperture tests and the stop time of the clock deck."""
    data_start = START + 5 * UI
    first_test = data_start + APERTURE_FIRST * MAX_STEP
    aperture_stop = first_test + (APERTURE_TESTS + 1) * APERTURE_PERIOD
    first_slot = data_start + MEMORY_PHASE + np.ceil((aperture_stop - data_start - MEMORY_PHASE) / UI) * UI
    slots = memory_slots(first_slot, outer)
    corners = stepped_corners(drifting_square(first_test, APERTURE_TESTS, level), slots, -level)
    return corners, slots, aperture_stop, slots[-1][0] + 2 * UI


def clock_corners(stop):
    """Corners of the reference from CLOCK_START, for the step ladder's check."""
    return [CLOCK_START + n * UI / 2 + side * CLOCK_RAMP / 2 for n in range(int(stop / (UI / 2)) + 1)
            for side in (-1, 1)]


def clock_tree(setup, level, outer, data_common):
    """Delay through the clock tree to the slicer and detector clocks, each slicer's aperture and memory.

    clk_in drives the tree here. The path from the reference adds clk_in's delay and the
    phase shifter's at the centred control, both from ps_deck, where clk_in drives the chain
    and the chain drives the tree's root buffers. The memory tests follow the aperture tests,
    so the figures of the aperture window come from the same waveforms as without them.
    """
    reference = CLOCK_START
    data_start = START + 5 * UI
    corners, slots, aperture_stop, stop = clock_deck_data(level, outer)
    data = differential_source("dat", "dp", "dn", corners, data_common)
    check_corners([t for t, _ in corners] + clock_corners(stop))
    zero = tie(code_bits(0, 8))
    body = [ramped_supplies(setup),
            clock_source("ck", "kp", "kn", reference, stop, input_common_mode(setup)),
            "xin kp kn ip in vcc 0 vbn clk_in",
            "xwipp ip 0 cparasitic c=10f", "xwinn in 0 cparasitic c=10f",
            f"vrstn rst_n 0 {pwl([(0, 0), (READY, 0), (READY + 20e-12, setup.vdd)])}",
            "xtree ip in rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd 0 vbn clktree",
            "xpdload pdp pdn repp repn vcc 0 vbn pd_buf",
            *[f"xw{net} {net} 0 cparasitic c={c}" for net, c in
              (("s1p", "15f"), ("s1n", "15f"), ("s2p", "15f"), ("s2n", "15f"), ("s3p", "15f"), ("s3n", "15f"),
               ("pdp", "15f"), ("pdn", "15f"), ("c5p", "20f"), ("c5n", "20f"), ("c2p", "20f"), ("c2n", "20f"),
               ("c1p", "30f"), ("c1n", "30f"))],
            *data, "xwdp dp 0 cparasitic c=30f", "xwdn dn 0 cparasitic c=30f",
            *[f"xs{k} dp dn s{k + 1}p s{k + 1}n {zero} o{k}p o{k}n vcc vdd 0 vbn slicer" for k in range(3)],
            transient(stop, "clock.dat", ["v(ip,in)", "v(s1p,s1n)", "v(s2p,s2n)", "v(s3p,s3n)", "v(pdp,pdn)",
                                          "v(dp,dn)", "v(o0p,o0n)", "v(o1p,o1n)", "v(o2p,o2n)"] +
                      [f"v(xs{k}.xff.mp,xs{k}.xff.mn)" for k in range(3)])]
    run(setup, "clock", "clock tree, slicer aperture and memory", "\n".join(body))
    names = ["tree", "s1", "s2", "s3", "pd", "data", "o0", "o1", "o2", "m0", "m1", "m2"]
    t, waves = measure.read_wrdata(setup.run_dir / "clock.dat", names)

    # the tree's own delay from its input's rising crossings, each well under a UI
    tree_in = edges(t, waves["tree"])
    tree_in = tree_in[(tree_in > START) & (tree_in < aperture_stop - UI)]
    delays = {}
    for port in ("s1", "s2", "s3", "pd"):
        outputs = edges(t, waves[port])
        first = outputs[outputs > tree_in[0]][0] - tree_in[0]
        delays[port] = matched_delay(tree_in, outputs, first)

    apertures = []
    data_rising = edges(t, waves["data"], rising=True)
    for k in range(3):
        clock_edges = edges(t, waves[f"s{k + 1}"], rising=True)
        clock_edges = clock_edges[(clock_edges > data_start) & (clock_edges < aperture_stop - UI)]
        offsets, decisions = [], []
        for edge in clock_edges:
            near = data_rising[(data_rising > edge - 0.6 * UI) & (data_rising <= edge + 0.4 * UI)]
            if len(near) != 1:
                continue
            offsets.append(edge - near[0])
            decisions.append(measure.sample(t, waves[f"o{k}"], [edge + 0.6 * UI])[0] > 0)
        try:
            apertures.append(aperture(offsets, decisions))
        except SimulationError as failure:
            span = f" over {min(offsets) * 1e12:.1f} to {max(offsets) * 1e12:.1f} ps" if offsets else ""
            raise SimulationError(f"slicer {k} aperture{span}: {failure}") from None
    slicer_delays = [delays["s1"], delays["s2"], delays["s3"]]
    check_range("tree delay to the slicers", slicer_delays, 5e-12, UI)
    check_range("tree delay to the detector", delays["pd"], 5e-12, UI)
    check_range("slicer_aperture_s", apertures, -0.3 * UI, 0.5 * UI)

    memory = []
    for k in range(3):
        try:
            memory.append(slicer_memory(t, waves["data"], waves[f"s{k + 1}"], waves[f"m{k}"], apertures[k], slots))
        except SimulationError as failure:
            raise SimulationError(f"slicer {k} memory: {failure}") from None
    check_range("slicer_memory_v", memory, -2e-3, 0.04)
    return {"tree_slicer_delay_s": slicer_delays, "tree_pd_delay_s": delays["pd"], "slicer_aperture_s": apertures,
            "slicer_memory_v": memory}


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
