"""Model parameters of the slice's blocks, from short transistor decks at one corner.

measure_blocks(setup) runs the decks through the setup's header and netlist, so a
sign-off run gives them its corner and its mismatch seed. Every figure is checked
for sense, and a figure that is not finite, has the wrong sign or lies far out of
range raises SimulationError. Units are SI unless the key says UI. Lists that
belong together have equal lengths. Slicer lists are in the order low, middle, high.

Corner and codes

    corner              name of the corner (str)
    vcc_v, vdd_v        supplies of the run (V)
    term_code           TERM_TRIM code used for the front end's AC (0 to 31)
    term_flip_code      code on which a binary search on TERM_CMP ends (0 to 31), as the
                        logic's termination trim finds it
    term_flip_source    "term_replica" when klorx.term_replica.flip_code gave it from the
                        replica and comparator, "ac_50mhz" while they are absent and the code
                        nearest 50 ohm a side at 50 MHz stands in for it

Front end (pads to CTLE output, loaded by three slicers, the limiter and the wires)

    freq_hz             frequencies of the two responses below, 10 MHz to 40 GHz
    ctle_h_re, ctle_h_im
                        H(f) = (ctp - ctn) / (rxp - rxn), real and imaginary parts.
                        Positive at low frequency: the CTLE does not invert.
    z_in_re_ohm, z_in_im_ohm
                        differential input impedance at the pads, termination and CTLE
                        (the pad and ESD capacitance belong to the channel)
    ctle_noise_v_rms    noise of ctp - ctn from .noise, 10 MHz to 40 GHz, with the pads
                        driven from 50 ohm a side (V rms)
    ctle_dc_in_v, ctle_dc_out_v
                        DC transfer from rxp - rxn to ctp - ctn, input rising
    ctle_level_in_v     the four PAM4 levels at the pads, -3, -1, +1, +3 of the bench
                        transmitter (800 mVppd into 100 ohm)
    ctle_level_out_v    ctp - ctn at those levels, from the DC transfer
    ctle_compression    1 - (L+3 - L-3) / (3 (L+1 - L-1)) of the output levels;
                        positive when the outer levels are compressed
    ctle_out_cm_v       common mode of ctp and ctn at zero input (V against ground)

Slicers

    slicer_offset_v     threshold at code 0, referred to the slicer input (ctp - ctn),
                        mismatch included. A positive offset means that the slicer needs
                        a positive input to decide one.
    slicer_dac_step_v   threshold change per code at the slicer input, positive because a
                        higher code raises the threshold
    slicer_aperture_s   time from the rising crossing of the slicer's clock port
                        (clkp - clkn) to the instant at which it samples its input, found
                        to within half of deck.MAX_STEP
    slicer_memory_v     what the slicer keeps of its previous decision, referred to its input:
                        half the difference between its threshold after a zero and after a one,
                        at code 0 on the clock path's running clock, with therm2gray as its
                        load. It grows with the previous input, which is at the outer PAM4
                        level (+-3) here. Positive when the slicer
                        favours repeating its last decision. It decides one when its input plus
                        this memory times +1 (last decision one) or -1 (zero) exceeds its
                        threshold.

Detector (limiter, detector and pump on PAM4 PRBS7 crossings, the detector clocked through
clk_in, the shifter at the centred control and the clock tree, the pump's outputs held at the
integrator's common mode)

    pd_phase_ui         phases run: rising crossing of the detector's clock port against
                        the mean zero crossing of ctp - ctn at the limiter input (UI)
    pd_current_a        mean differential pump current at each phase, scaled to the
                        transition density of PAM4 PRBS7. Positive current flows into intp
                        and out of intn, so it raises intp - intn.
    pd_gain_a_per_ui    slope of pd_current_a against pd_phase_ui at the null (A/UI).
                        Its sign is the circuit's, and the loop is stable when it is
                        opposite to that of int_to_control x ps_gain_ui_per_v.
    pd_null_ui          phase at which pd_current_a is zero on the stable slope, in [0, 1)
    pd_transition_density
                        share of symbol boundaries at which the MSB of PAM4 PRBS7 changes,
                        over the whole pattern
    pd_clock_duty       share of the period in which the detector's clock port (clkp - clkn) is
                        high, from its rising and falling crossings
    pd_trim_present     true when the trim DAC behind PD_TRIM drives the integrator
    pd_trim_a_per_code  differential current into the integrator per PD_TRIM code (A), as
                        pd_current_a, or null when the DAC is absent
    pd_trim_ui_per_code change of the locked detector phase per code (UI), equal to
                        -pd_trim_a_per_code / pd_gain_a_per_ui, or null when absent

Phase shifter (ten cells from clk_in into the clock tree's root buffer)

    ps_control_v        control points, ctlp - ctln (V), at the fractions PS_POINTS of the
                        control path's reach, the one nearest ctl_centre_v moved onto it
    ps_delay_s          delay of the chain at each point, rising crossing at its input to
                        rising crossing at its output
    ps_gain_ui_per_v    slope of ps_delay_s at ctl_centre_v, in UI per volt of control
    ps_kick_s           delay added by the kick input (kickp - kickn driven high as a kick
                        latch drives it) at the centred control
    ps_min_pulse_running_s
                        narrowest single phase of the running 10 GHz reference, at the
                        chain's input between its zero crossings and with the control at its
                        centre, that leaves the output as a phase of its own. Each test phase
                        (blocks_decks.SHORT_WIDTHS) moves every later crossing earlier. The
                        worse of the high and the low phases, or the narrowest test width when
                        every one passes. The model merges every pulse narrower than this.

Control path (integrator, cp_poles and cp_buf with the lane's wire, the pump held and
sinks drawing its mean current at lock; the phase shifter's control inputs are MOS gates
with no DC current, so they are left out)

    ctl_int_v           points of intp - intn (V)
    ctl_control_v       ctlp - ctln at each point, DC
    ctl_leak_a          differential current that the integrator's own sources and the
                        control path draw out of intp and return at intn, at each point.
                        The pump must supply it to hold the control still.
    ctl_centre_v        ctlp - ctln at intp - intn = 0
    int_to_control      DC slope of ctl_control_v against ctl_int_v at the centre
    int_cap_f           differential capacitance between intp and intn at 10 MHz, the
                        poles' capacitors included, so d(intp - intn)/dt = pd_current_a / int_cap_f
    ctl_pole_tau_s      time constants of the two poles from intp - intn to ctlp - ctln,
                        the shorter first
    pump_currents_a     switched current of the legs of U1, U2, U3 and U4, each alone, as a
                        positive number. U1 and U4 sink from intp, U2 and U3 from intn.
    pump_unit_a         unit current of the pump, the mean of the four legs

Clock path (reference through clk_in, phase shifter at the centred control and clock tree, with
the slicers, therm2gray, the detector and the demultiplexers' wires as its loads)

    clk_control_v       control at which the path is given, ctl_centre_v
    clk_slicer_delay_s  delay from a rising crossing of the reference at the bench source
                        to the rising crossing at each slicer's clock port, measured through
                        the whole path in one deck
    clk_pd_delay_s      the same to the detector's clock port

Three further dicts may come along and are not model parameters: cpu_s holds the CPU
seconds of each deck, notes holds the common modes of the control and the
integrator at the centre, which the decks after control_path use, and headroom holds
the worst tail base-collector bias and least tail collector-emitter voltage of each gate
family, [vbc_max, vce_min] in V, from the decks that run that family.
"""
import argparse
import importlib
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from klorx import blocks_decks as decks
from klorx import headroom
from klorx.deck import Setup, SimulationError

SLICERS = ("lo", "mid", "hi")

# Kind and length of every key; None is any length of two or more
SCALARS = {
    "vcc_v", "vdd_v", "ctle_noise_v_rms", "ctle_compression", "ctle_out_cm_v",
    "pd_gain_a_per_ui", "pd_null_ui", "pd_transition_density", "ps_gain_ui_per_v", "ps_kick_s",
    "ps_min_pulse_running_s", "ctl_centre_v", "int_to_control", "int_cap_f", "pump_unit_a",
    "clk_control_v", "clk_pd_delay_s", "pd_clock_duty",
}
LISTS = {
    "freq_hz": None, "ctle_h_re": None, "ctle_h_im": None, "z_in_re_ohm": None,
    "z_in_im_ohm": None, "ctle_dc_in_v": None, "ctle_dc_out_v": None, "ctle_level_in_v": 4,
    "ctle_level_out_v": 4, "slicer_offset_v": 3, "slicer_dac_step_v": 3, "slicer_aperture_s": 3,
    "slicer_memory_v": 3,
    "pd_phase_ui": None, "pd_current_a": None, "ps_control_v": None, "ps_delay_s": None,
    "ctl_int_v": None, "ctl_control_v": None, "ctl_leak_a": None, "ctl_pole_tau_s": 2,
    "pump_currents_a": 4, "clk_slicer_delay_s": 3,
}
INTEGERS = {"term_code", "term_flip_code"}
TEXT = {"corner": None, "term_flip_source": ("term_replica", "ac_50mhz")}
OPTIONAL = {"pd_trim_a_per_code", "pd_trim_ui_per_code"}
PAIRS = [("freq_hz", "ctle_h_re", "ctle_h_im", "z_in_re_ohm", "z_in_im_ohm"),
         ("ctle_dc_in_v", "ctle_dc_out_v"), ("pd_phase_ui", "pd_current_a"),
         ("ps_control_v", "ps_delay_s"), ("ctl_int_v", "ctl_control_v", "ctl_leak_a")]
KEYS = SCALARS | set(LISTS) | INTEGERS | set(TEXT) | OPTIONAL | {"pd_trim_present"}


# PARAMETER FILES
def check_params(params):
    """Raises ValueError unless params holds every key with a finite value of its kind."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be a dict")
    missing = KEYS - set(params)
    if missing:
        raise ValueError(f"missing keys: {sorted(missing)}")
    unknown = set(params) - KEYS - {"cpu_s", "notes", "headroom"}
    if unknown:
        raise ValueError(f"unknown keys: {sorted(unknown)}")
    for family, pair in params.get("headroom", {}).items():
        if not isinstance(pair, (list, tuple)) or len(pair) != 2 or \
                not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in pair):
            raise ValueError(f"headroom {family}: {pair!r} is not [vbc_max, vce_min]")

    def number(key, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{key}: {value!r} is not a finite number")

    for key in SCALARS:
        number(key, params[key])
    for key, length in LISTS.items():
        value = params[key]
        if not isinstance(value, list) or len(value) < (length or 2) or \
                (length is not None and len(value) != length):
            raise ValueError(f"{key}: expected a list of {length or 'two or more'} numbers")
        for item in value:
            number(key, item)
    for group in PAIRS:
        if len({len(params[key]) for key in group}) != 1:
            raise ValueError(f"{', '.join(group)}: lengths differ")
    for key in INTEGERS:
        if isinstance(params[key], bool) or not isinstance(params[key], int) or not 0 <= params[key] <= 31:
            raise ValueError(f"{key}: {params[key]!r} is not a code from 0 to 31")
    for key, allowed in TEXT.items():
        if not isinstance(params[key], str) or (allowed and params[key] not in allowed):
            raise ValueError(f"{key}: {params[key]!r} is not allowed")
    if not isinstance(params["pd_trim_present"], bool):
        raise ValueError("pd_trim_present must be true or false")
    for key in OPTIONAL:
        if params["pd_trim_present"]:
            number(key, params[key])
        elif params[key] is not None:
            raise ValueError(f"{key} must be null while the trim DAC is absent")
    return params


def save(params, path):
    check_params(params)
    Path(path).write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    return check_params(params)


# MEASUREMENT
# Phase-shifter control points as fractions of the control's reach. The model interpolates
# between them, and the gain at the centre is a central difference over its two neighbours.
PS_POINTS = (-1.0, -0.4, -0.2, 0.0, 0.2, 0.4, 1.0)


def term_flip(setup):
    """TERM_CMP flip code from the replica and comparator when they exist, else the 50 MHz search."""
    try:
        term_replica = importlib.import_module("klorx.term_replica")
    except ModuleNotFoundError as missing:
        if missing.name != "klorx.term_replica":
            raise
        return decks.term_search(setup), "ac_50mhz"
    return int(term_replica.flip_code(setup)), "term_replica"


def measure_blocks(setup, term_code=None):
    """Every model parameter at the setup's corner, from decks run two at a time."""
    earlier = set(setup.cpu_seconds)
    with ThreadPoolExecutor(max_workers=2) as pool:
        flip_job = pool.submit(term_flip, setup)
        control_job = pool.submit(decks.control_path, setup)
        # The shifter deck and then the clock deck are the longest chain, so the shifter goes first
        control = control_job.result()
        reach = float(np.max(np.abs(control["ctl_control_v"])))
        points = decks.ps_points(reach, control["ctl_centre_v"], PS_POINTS)
        ps_job = pool.submit(decks.ps_deck, setup, points, control["ctl_centre_v"], control["ctl_cm_v"],
                             control["int_cm_v"])

        flip, source = flip_job.result()
        code = flip if term_code is None else term_code
        slicer_job = pool.submit(decks.slicer_thresholds, setup, code)
        front_job = pool.submit(decks.front_end_ac, setup, code)

        slicer = slicer_job.result()
        levels = slicer["ctle_level_out_v"]
        shifter = ps_job.result()
        centre_delay = float(np.interp(control["ctl_centre_v"], shifter["ps_control_v"], shifter["ps_delay_s"]))
        clock_job = pool.submit(decks.clock_deck, setup, ((levels[2] - levels[1]) / 2, (levels[3] - levels[0]) / 2),
                                levels, slicer["ctle_out_cm_v"], control, centre_delay)

        params = {"corner": setup.corner, "vcc_v": setup.vcc, "vdd_v": setup.vdd, "term_code": code,
                  "term_flip_code": flip, "term_flip_source": source}
        found = {}
        for result in (front_job.result(), shifter, clock_job.result(), slicer, control):
            for family, pair in result.pop("headroom", {}).items():
                if family in found:
                    raise SimulationError(f"headroom of {family} comes from two decks")
                found[family] = [float(pair[0]), float(pair[1])]
            params.update(result)

    params["clk_control_v"] = params["ctl_centre_v"]
    notes = {key: params.pop(key) for key in ("ctl_cm_v", "int_cm_v")}
    if params["pd_trim_present"]:
        params["pd_trim_ui_per_code"] = -params["pd_trim_a_per_code"] / params["pd_gain_a_per_ui"]
    else:
        params["pd_trim_ui_per_code"] = None
    check_loop(params)
    params["notes"] = notes
    if found:
        params["headroom"] = found
    params["cpu_s"] = {name: seconds for name, seconds in sorted(setup.cpu_seconds.items()) if name not in earlier}
    return check_params(params)


def check_loop(params):
    """Raises unless the detector's slope closes a stable loop through the control and the shifter."""
    loop = params["pd_gain_a_per_ui"] * params["int_to_control"] * params["ps_gain_ui_per_v"]
    if loop >= 0:
        raise SimulationError("the detector's null is the unstable one: clock later gives more delay")


def headroom_figures(params):
    """tail_vbc_FAMILY_v and tail_vce_FAMILY_v of every gate family the decks measured."""
    return headroom.figures({family: tuple(pair) for family, pair in params.get("headroom", {}).items()})


# COMMAND BENCH
FIGURES = ("term_flip_code", "ctle_compression", "ctle_noise_v_rms", "pd_gain_a_per_ui", "pd_null_ui", "pd_clock_duty",
           "ps_gain_ui_per_v", "ps_kick_s", "ps_min_pulse_running_s", "ctl_centre_v", "int_to_control", "int_cap_f",
           "pump_unit_a", "clk_pd_delay_s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block decks at the sign-off corner, saved as model parameters")
    parser.add_argument("out", help="JSON file for the parameters")
    parser.add_argument("--term-code", type=int, help="termination code for the front end's AC")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = os.environ["SIGNOFF_DIR"]
        vcc = float(os.environ["SIGNOFF_VCC"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"blocks: {missing} is not set", file=sys.stderr)
        return 2
    setup = Setup(run_dir, header, netlist, vcc, vdd, corner)
    try:
        params = measure_blocks(setup, args.term_code)
    except (SimulationError, ValueError) as failure:
        print(f"blocks: {failure}", file=sys.stderr)
        return 1
    save(params, args.out)
    for name in FIGURES:
        print(f"{name} = {params[name]:.6g}")
    for k, slicer in enumerate(SLICERS):
        print(f"slicer_offset_{slicer}_v = {params['slicer_offset_v'][k]:.6g}")
        print(f"slicer_aperture_{slicer}_s = {params['slicer_aperture_s'][k]:.6g}")
        print(f"slicer_memory_{slicer}_v = {params['slicer_memory_v'][k]:.6g}")
    for name, value in params["notes"].items():
        print(f"{name} = {value:.6g}")
    for name, value in headroom_figures(params).items():
        print(f"{name} = {value:.4g}")
    for name, seconds in params["cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.3g}")
    print(f"blocks_cpu_s = {sum(params['cpu_s'].values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
