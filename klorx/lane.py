import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from klorx import measure
from klorx.prbs import check_symbols, gray_symbols, prbs7
from klorx.txsource import tx_netlist

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
UI = 100e-12
WORD = 8
BIT_RATE = 20e9
IREF = 100e-6
CLOCK_VPPD = 1.2        # open circuit, so 600 mVppd into 50 ohm a side
CLOCK_RAMP = 20e-12
SETTLE_UI = 40
COMPARED_SYMBOLS = 64
# Threshold DAC step at the slicer input per corner, from bench/slc_thr.sp
DAC_STEPS = {"typ": 2.501e-3, "slow": 2.726e-3, "fast": 2.234e-3, "slow_cold": 2.679e-3}
STEP = 0.5e-12
MAX_STEP = 1e-12        # 2 ps steps failed to converge after some PWL corners
# Termination code for 50 ohm per corner from bench/fe_rl.sp, until the logic trims it
TERM_CODES = {"typ": 12, "slow": 18, "fast": 8, "slow_cold": 17}
REFERENCE_DELAY = 0.2e-9   # reference phase in the clock path run
POWER_UP = 0.2e-9          # supply ramp
READY = 11e-9              # resets released, bias settled

# Blocks that a behavioural stand-in can replace, and the subcircuits each one brings
BLOCKS = {
    "bias": ["bias"], "term": ["term"], "ctle": ["ctle"], "limiter": ["limiter"],
    "slicer": ["slicer"], "therm2gray": ["therm2gray"], "pd": ["pd"], "cp": ["cp"],
    "ps": ["ps"], "clk_in": ["clk_in"], "clktree": ["clktree"], "demux8": ["demux8"],
    "cml2cmos": ["cml2cmos"], "cmos_demux4": ["cmos_demux4", "cmos_demux4_load"],
}


class SimulationError(RuntimeError):
    pass


# NETLIST PIECES
def split_subckts(text):
    """Maps subcircuit names to their text; lines outside subcircuits go under ''."""
    parts = {"": []}
    current = ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2 or current:
                raise ValueError(f"bad .subckt line: {line}")
            current = words[1].lower()
            parts[current] = []
        parts[current].append(line)
        if words and words[0].lower() == ".ends":
            current = ""
    if current:
        raise ValueError(f"subcircuit {current} has no .ends")
    return {name: "\n".join(lines) + "\n" for name, lines in parts.items()}


class Setup:
    """Corner, includes and run folder shared by every deck of one lane run."""

    def __init__(self, run_dir, header, netlist, vcc, vdd, corner, behavioural=()):
        self.run_dir = Path(run_dir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vcc = vcc
        self.vdd = vdd
        self.corner = corner
        self.behavioural = set(behavioural)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.write_spiceinit()
        self.cells = self.write_cells()

    def write_spiceinit(self):
        osdi = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ngbehavior=hsa"]
        lines += [f"osdi '{osdi}/{name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc")]
        (self.run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def write_cells(self):
        """One file with the leaf cells, the SPICE levels and any stand-ins."""
        replaced = {name for block in self.behavioural for name in BLOCKS[block]}
        text = self.netlist.read_text()
        leaves = split_subckts(text)
        pieces = [body for name, body in leaves.items() if name not in replaced]
        for path in sorted((ROOT / "spice").glob("*.spice")):
            levels = split_subckts(path.read_text())
            pieces += [body for name, body in levels.items() if name and name not in replaced]
        for block in sorted(self.behavioural):
            pieces.append((ROOT / "bench/behavioural" / f"{block}.spice").read_text())
            if block == "cmos_demux4":
                pieces.append((ROOT / "bench/behavioural/cmos_demux4_load.spice").read_text())
        pieces.append((ROOT / "channel/channel.spice").read_text())
        path = self.run_dir / "lane_cells.spice"
        path.write_text("\n".join(pieces))
        return path

    def deck(self, title, body):
        return f"* {title}\n.include {self.header}\n.include {self.cells}\n{body}\n.end\n"

    def run(self, name, text):
        path = self.run_dir / f"{name}.sp"
        path.write_text(text)
        log = self.run_dir / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.run_dir,
                                    stdout=out, stderr=subprocess.STDOUT)
        content = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|"
                                               r"Timestep too small|doAnalyses: .*failed",
                                               content, re.M):
            raise SimulationError(f"{name}: ngspice failed, see {log}")
        return content


# BENCH SOURCES
def supplies(setup, separate_vdd4=True):
    """Supplies and IREF ramped from zero.

    Every deck starts from zero with ramped supplies (uic), because the operating
    point of the HBT stacks does not converge: the self-heating node goes to NaN.
    The bias cell then needs about 10 ns to charge its compensation capacitors,
    so nothing is measured before READY.
    """
    def ramp(value):
        return f"pwl(0 0 {POWER_UP} {value})"

    lines = [f"vvcc vcc 0 {ramp(setup.vcc)}", f"vvdd vdd 0 {ramp(setup.vdd)}"]
    if separate_vdd4:
        lines.append(f"vvdd4 vdd4 0 {ramp(setup.vdd)}")
    lines += [f"vbench bench 0 {ramp(setup.vcc)}", f"iiref bench iref {ramp(IREF)}"]
    return "\n".join(lines) + "\n"


def input_common_mode(setup):
    """Common mode that the data and clock inputs' terminations settle to, for the DC blocks."""
    return setup.vcc - 0.5


def clock_source(name, node_p, node_n, delay, stop, common_mode):
    """10 GHz reference from 50 ohm a side through the bench's DC blocks.

    It rests at its mid level until the first edge, and the DC blocks start charged
    to the input's common mode. Rising crossings fall at delay + n UI.
    """
    if not 0 <= delay < stop - UI:
        raise ValueError("the reference must start at or after 0 and toggle before the stop time")
    half = CLOCK_VPPD / 4
    points = [(0.0, 0.0), (delay, 0.0), (delay + CLOCK_RAMP / 2, half)]
    edge = delay + UI / 2
    level = half
    while edge < stop:
        points += [(edge - CLOCK_RAMP / 2, level), (edge + CLOCK_RAMP / 2, -level)]
        level = -level
        edge += UI / 2
    lines = []
    for side, sign, node in (("p", 1, node_p), ("n", -1, node_n)):
        pairs = " ".join(f"{t:.6g} {sign * v + 0.0:.6g}" for t, v in points)
        lines += [f"v{name}{side} {name}_v{side} 0 pwl({pairs})",
                  f"r{name}{side} {name}_v{side} {name}_r{side} 50",
                  f"c{name}{side} {name}_r{side} {node} 10n ic={-common_mode:g}"]
    return "\n".join(lines) + "\n"


def code_bits(code, width):
    """Two's complement bits, least significant first."""
    if not -(1 << (width - 1)) <= code < (1 << (width - 1)):
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def term_bits(corner):
    if corner not in TERM_CODES:
        raise ValueError(f"no termination code for corner {corner}")
    return [(TERM_CODES[corner] >> bit) & 1 for bit in range(5)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)


# APERTURE OF THE SLICER
def slicer_aperture(setup, offsets_ps=tuple(range(-16, 81, 8))):
    """Time at which a slicer samples its input, from its clock port's rising crossing.

    Each copy gets an input step at another time against the same clock edge; the
    latest step that is still caught marks the sampling instant.
    """
    edge = READY + 5 * UI
    stop = edge + 2.5 * UI
    body = [supplies(setup, separate_vdd4=False), "xbias iref vbn vcc 0 bias",
            clock_source("ck", "ckp", "ckn", 0.1e-9, stop, input_common_mode(setup)),
            "xck ckp ckn cip cin vcc 0 vbn clk_in"]
    zero = tie(code_bits(0, 8))
    for k, offset in enumerate(offsets_ps):
        start = edge + offset * 1e-12 - 10e-12
        body += [f"vs{k}p a{k}p 0 pwl(0 0 {POWER_UP} {setup.vcc - 0.45} {start} {setup.vcc - 0.45} "
                 f"{start + 20e-12} {setup.vcc - 0.35})",
                 f"vs{k}n a{k}n 0 pwl(0 0 {POWER_UP} {setup.vcc - 0.35} {start} {setup.vcc - 0.35} "
                 f"{start + 20e-12} {setup.vcc - 0.45})",
                 f"rs{k}p a{k}p s{k}p 100", f"rs{k}n a{k}n s{k}n 100",
                 f"xs{k} s{k}p s{k}n cip cin {zero} o{k}p o{k}n vcc vdd 0 vbn slicer"]
    probes = " ".join(f"v(o{k}p,o{k}n)" for k in range(len(offsets_ps)))
    body += [".control", f"tran {STEP} {stop} 0 {MAX_STEP} uic", "wrdata aperture.dat v(cip,cin) " + probes,
             "quit", ".endc"]
    setup.run("aperture", setup.deck("slicer aperture", "\n".join(body)))
    columns = ["clock"] + [f"o{k}" for k in range(len(offsets_ps))]
    t, waves = measure.read_wrdata(setup.run_dir / "aperture.dat", columns)
    rising = measure.crossing_times(t, waves["clock"], 0.0, rising=True)
    clock_edge = rising[(rising > edge) & (rising < edge + UI)]
    if len(clock_edge) != 1:
        raise SimulationError("aperture: no single clock edge at the slicers")
    caught = []
    for k, offset in enumerate(offsets_ps):
        decided = measure.sample(t, waves[f"o{k}"], [clock_edge[0] + 60e-12])[0]
        caught.append(decided > 0)
    caught = np.array(caught)
    if caught.all() or not caught.any():
        raise SimulationError("aperture: the step sweep did not bracket the sampling instant")
    last = np.nonzero(caught)[0].max()
    if not caught[:last + 1].all():
        raise SimulationError("aperture: caught steps are not contiguous")
    step_mid = edge + offsets_ps[last] * 1e-12
    return step_mid - clock_edge[0]


# FRONT END: EYE CENTRE AND LEVELS
def front_end(setup, symbols, t_start, stop):
    """CTLE output for the symbols sent, loaded by the slicer and limiter inputs."""
    zero = tie(code_bits(0, 8))
    body = [supplies(setup, separate_vdd4=False), "xbias iref vbn vcc 0 bias",
            tx_netlist(symbols, "txp", "txn", t_start, block_ic=input_common_mode(setup)),
            "xch txp txn rxp rxn channel",
            f"xterm rxp rxn {tie(term_bits(setup.corner))} vcc vdd 0 term",
            "xctle rxp rxn ctp ctn vcc 0 vbn ctle", "xlim ctp ctn limp limn vcc 0 vbn limiter",
            "xwlimp limp 0 cparasitic c=10f", "xwlimn limn 0 cparasitic c=10f",
            "xwctp ctp 0 cparasitic c=30f", "xwctn ctn 0 cparasitic c=30f",
            "rhold ckp vcc 1k", "rholdn ckn vcc 1k", "iholdn ckn 0 0.3m"]
    for k in range(3):
        body.append(f"xs{k} ctp ctn ckp ckn {zero} o{k}p o{k}n vcc vdd 0 vbn slicer")
    body += [".control", f"tran {STEP} {stop} 0 {MAX_STEP} uic", "wrdata front_end.dat v(ctp,ctn)", "quit", ".endc"]
    setup.run("front_end", setup.deck("front end eye", "\n".join(body)))
    return measure.read_wrdata(setup.run_dir / "front_end.dat", ["ctle"])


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


def level_means(t, v, symbols, t_start, first, delay):
    index = np.arange(first, len(symbols))
    times = t_start + index * UI + delay
    keep = times < t[-1]
    samples = measure.sample(t, v, times[keep])
    sent = symbols[index[keep]]
    means = {}
    for level in (-3, -1, 1, 3):
        if not np.any(sent == level):
            raise ValueError(f"no sample at level {level}")
        means[level] = float(samples[sent == level].mean())
    return means


def threshold_codes(levels, step):
    """Slicer codes halfway between neighbouring levels."""
    if not levels[-3] < levels[-1] < levels[1] < levels[3]:
        raise ValueError("levels must rise from -3 to +3")
    thresholds = [(levels[-3] + levels[-1]) / 2, (levels[-1] + levels[1]) / 2,
                  (levels[1] + levels[3]) / 2]
    return [int(round(th / step)) for th in thresholds]


# CLOCK PATH: DELAY AGAINST CONTROL
CLOCK_STOP = READY + 6 * UI


def clock_delay(setup, control):
    """Delay modulo one UI from a reference rising crossing to a slicer's clock port.

    The tree drives three slicer clock inputs as in the lane, and the control is
    held where the reset integrator leaves it.
    """
    zero = tie(code_bits(0, 8))
    body = [supplies(setup, separate_vdd4=False), "xbias iref vbn vcc 0 bias",
            f"vrst rst_n 0 pwl(0 0 {READY} 0 {READY + 20e-12} {setup.vdd})",
            f"vlo lo 0 pwl(0 0 {POWER_UP} {setup.vcc - 0.4})",
            clock_source("ck", "kp", "kn", REFERENCE_DELAY, CLOCK_STOP, input_common_mode(setup)),
            f"vcp cp 0 pwl(0 0 {POWER_UP} {setup.vcc - 1.1 + control / 2:.6f})",
            f"vcn cn 0 pwl(0 0 {POWER_UP} {setup.vcc - 1.1 - control / 2:.6f})",
            "xin kp kn ip in vcc 0 vbn clk_in",
            "xps ip in pp pn cp cn 0 vcc vcc 0 vbn ps",
            "xtree pp pn rst_n ap an bp bn dp dn qp qn fp fn gp gn hp hn vcc vdd 0 vbn clktree"]
    for slot, clock in enumerate("abd"):
        body.append(f"xl{slot} lo lo {clock}p {clock}n {zero} y{slot}p y{slot}n vcc vdd 0 vbn slicer")
    body += [".control", f"tran {STEP} {CLOCK_STOP} 0 {MAX_STEP} uic", "wrdata clock.dat v(bp,bn)",
             "quit", ".endc"]
    setup.run("clock", setup.deck("clock path delay", "\n".join(body)))
    t, waves = measure.read_wrdata(setup.run_dir / "clock.dat", ["clock"])
    reference = REFERENCE_DELAY + int(READY / UI) * UI
    edges = measure.crossing_times(t, waves["clock"], 0.0, rising=True)
    edges = edges[edges > reference]
    if len(edges) == 0:
        raise SimulationError("clock: no slicer clock edge after the reference")
    return float(edges[0] - reference)


# CHARGE PUMP: CONTROL AT THE INTEGRATOR'S CENTRE
def centre_control(setup):
    """Buffered control (ctlp - ctln) with the integrator reset, loaded by a phase shifter."""
    stop = READY + 10 * UI
    body = [supplies(setup, separate_vdd4=False), "xbias iref vbn vcc 0 bias",
            f"vhi hi 0 pwl(0 0 {POWER_UP} {setup.vcc})",
            f"vlo lo 0 pwl(0 0 {POWER_UP} {setup.vcc - 0.3})",
            f"xcp lo hi lo hi lo hi vdd 0 {tie([0] * 5)} ctlp ctln vcc vdd 0 vbn cp",
            "xload hi lo outp outn ctlp ctln 0 vcc vcc 0 vbn ps",
            ".control", f"tran {STEP} {stop} 0 {MAX_STEP} uic", "wrdata centre.dat v(ctlp,ctln)", "quit", ".endc"]
    setup.run("centre", setup.deck("control at the integrator centre", "\n".join(body)))
    t, waves = measure.read_wrdata(setup.run_dir / "centre.dat", ["control"])
    return measure.time_average(t, waves["control"], READY, stop)


def reference_phase(path_delay, wanted):
    """Delay of the reference clock that puts the slicers' instant at the wanted time, modulo one UI."""
    if not np.isfinite(path_delay) or path_delay <= 0:
        raise SimulationError(f"clock: path delay {path_delay} is not a delay")
    return (wanted - path_delay) % UI + 2 * UI


# THE LANE
def lane_deck(setup, symbols, t_start, clock_delay, codes, stop):
    thr_lo, thr_mid, thr_hi = (tie(code_bits(code, 8)) for code in codes)
    outputs = " ".join(f"m{k}p m{k}n" for k in range(WORD)) + " " + \
        " ".join(f"l{k}p l{k}n" for k in range(WORD))
    common_mode = input_common_mode(setup)
    body = [supplies(setup), tx_netlist(symbols, "txp", "txn", t_start, block_ic=common_mode),
            "xch txp txn rxp rxn channel",
            clock_source("ck", "clkp", "clkn", clock_delay, stop, common_mode),
            f"vrst rst_n 0 pwl(0 0 {READY} 0 {READY + 20e-12} {setup.vdd})",
            f"vcprst cprst 0 pwl(0 0 {POWER_UP} {setup.vdd} {READY} {setup.vdd} {READY + 20e-12} 0)",
            f"xdut rxp rxn clkp clkn iref rst_n {tie(term_bits(setup.corner))} {tie([0] * 5)} cprst 0",
            f"+ {thr_lo}", f"+ {thr_mid}", f"+ {thr_hi}",
            f"+ {outputs}", "+ d0 d1 d2 d3 clk312 vcc vdd vdd4 0 klorx_lane"]
    probes = ["v(xdut.ctp,xdut.ctn)", "v(xdut.s2p,xdut.s2n)", "v(xdut.c1p,xdut.c1n)",
              "v(xdut.ctlp,xdut.ctln)", "i(vvcc)", "i(vvdd)", "i(vvdd4)"]
    probes += [f"v(m{k}p,m{k}n)" for k in range(WORD)] + [f"v(l{k}p,l{k}n)" for k in range(WORD)]
    body += [".control", f"tran {STEP} {stop} 0 {MAX_STEP} uic", "wrdata lane.dat " + " ".join(probes),
             "quit", ".endc"]
    setup.run("lane", setup.deck("klorx lane", "\n".join(body)))
    return measure.read_wrdata(setup.run_dir / "lane.dat", LANE_COLUMNS)


LANE_COLUMNS = ["ctle", "clock", "c1", "control", "ivcc", "ivdd", "ivdd4"] + \
    [f"m{k}" for k in range(WORD)] + [f"l{k}" for k in range(WORD)]


def decided_bits(t, v, start, stop, period=WORD * UI):
    """Bits of one demultiplexer output, sampled mid-bit from its own crossings."""
    crossings = np.concatenate([measure.crossing_times(t, v, 0.0, True),
                                measure.crossing_times(t, v, 0.0, False)])
    crossings = crossings[(crossings > start) & (crossings < stop)]
    if len(crossings) < 2:
        raise SimulationError("a demultiplexer output hardly toggles")
    angle = 2 * np.pi * (crossings % period) / period
    phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) / (2 * np.pi) * period
    first = start - start % period + phase + period / 2
    times = np.arange(first, stop, period)
    return times, (measure.sample(t, v, times) > 0).astype(int)


def words_in_order(t, waves, start, stop):
    """Bits of whole words per slot, in the fixed slot order.

    Slot 0 frames the words. Every other slot takes its samples from the first one
    at or after slot 0's first sample, so slot k of word j follows slot k - 1.
    """
    sampled = {name: decided_bits(t, waves[name], start, stop)
               for name in [f"{bit}{k}" for bit in "ml" for k in range(WORD)]}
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


def prepare(setup):
    """Settings of the lane from short runs at the same corner.

    The aperture and front-end runs go in parallel with the two clock runs, each
    its own ngspice process on one thread.
    """
    symbols = gray_symbols(prbs7(2 * (SETTLE_UI + COMPARED_SYMBOLS + 4 * WORD)))
    t_start = READY
    short = symbols[:48]
    with ThreadPoolExecutor(max_workers=3) as pool:
        aperture_run = pool.submit(slicer_aperture, setup)
        front_end_run = pool.submit(front_end, setup, short, t_start, t_start + 48 * UI + 1.5e-9)
        control = centre_control(setup)
        path = clock_delay(setup, control)
        aperture = aperture_run.result()
        t_fe, waves_fe = front_end_run.result()

    # eye centre and levels at the CTLE output, front end alone
    delays = np.arange(0.3e-9, 1.6e-9, 1e-12)
    heights = eye_scan(t_fe, waves_fe["ctle"], short, t_start, 12, delays)
    centre_delay = float(delays[int(np.argmax(heights))])
    levels = level_means(t_fe, waves_fe["ctle"], short, t_start, 12, centre_delay)

    # reference phase that puts the slicers' instant on the eye centre with the integrator centred
    reference = reference_phase(path, t_start + centre_delay - aperture)

    return {"symbols": symbols.tolist(), "t_start": t_start, "aperture": aperture,
            "centre_delay": centre_delay, "levels": {str(k): v for k, v in levels.items()},
            "codes": threshold_codes(levels, DAC_STEPS[setup.corner]), "clock_delay": path,
            "control": control, "reference_delay": reference}


def analyse(setup, settings, t, waves):
    """Errors, compared bits, eye, energy and sampling phase of a finished lane run."""
    symbols = np.array(settings["symbols"])
    t_start = settings["t_start"]
    aperture = settings["aperture"]
    centre_delay = settings["centre_delay"]

    # bits at the CML outputs after settling
    settled = t_start + (SETTLE_UI + 12) * UI + centre_delay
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

    # sampling phase against the eye centre of the same waveform
    index = np.arange(len(edges)) + shift
    sampled_delay = float(np.mean(edges - (t_start + index * UI)))
    delays = np.arange(sampled_delay - 0.6 * UI, sampled_delay + 0.6 * UI, 0.5e-12)
    heights = eye_scan(t, waves["ctle"], symbols[:int(index[-1]) + 1], t_start, int(index[0]), delays)
    eye_centre = float(delays[int(np.argmax(heights))])

    window = (settled, t[-1])
    powers = [(measure.time_average(t, waves["ivcc"], *window), setup.vcc, 1),
              (measure.time_average(t, waves["ivdd"], *window), setup.vdd, 1),
              (measure.time_average(t, waves["ivdd4"], *window), setup.vdd, 16)]

    return {"errors": errors, "bits": bits, "eye_mv": eye * 1e3,
            "pj_per_bit": measure.energy_pj_per_bit(powers, BIT_RATE),
            "phase_err_ui": (sampled_delay - eye_centre) / UI, "settled_ps": settled * 1e12,
            "eye_centre_delay_ps": eye_centre * 1e12, "sampled_delay_ps": sampled_delay * 1e12,
            "aperture_ps": aperture * 1e12, "word_offset": offset,
            "supply_currents_ma": [abs(current) * 1e3 for current, _, _ in powers]}


FIGURES = ("errors", "bits", "eye_mv", "pj_per_bit", "phase_err_ui")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the lane bench: PRBS7 PAM4 through channel and pads into the transistor slice")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by their stand-ins (testbench use only)")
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
    if behavioural and "SIGNOFF_SEED" in os.environ:
        print("lane: stand-ins are for testbench runs outside sign-off", file=sys.stderr)
        return 2
    setup = Setup(run_dir, header, netlist, vcc, vdd, corner, behavioural)
    settings_path = setup.run_dir / "lane_settings.json"
    try:
        if args.analyse:
            settings = json.loads(settings_path.read_text())
            t, waves = measure.read_wrdata(setup.run_dir / "lane.dat", LANE_COLUMNS)
        else:
            settings = prepare(setup)
            settings_path.write_text(json.dumps(settings, indent=1))
            stop = settings["t_start"] + len(settings["symbols"]) * UI + 1.0e-9
            t, waves = lane_deck(setup, np.array(settings["symbols"]), settings["t_start"],
                                 settings["reference_delay"], settings["codes"], stop)
        result = analyse(setup, settings, t, waves)
    except (SimulationError, ValueError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        return 1
    (setup.run_dir / "lane.json").write_text(json.dumps(result, indent=1))
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
