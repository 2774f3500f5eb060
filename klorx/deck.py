import os
import re
import subprocess
from pathlib import Path

import numpy as np



ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
UI = 100e-12
IREF = 100e-6
CLOCK_VPPD = 1.2        # open circuit, so 600 mVppd into 50 ohm a side
CLOCK_RAMP = 20e-12
STEP = 0.5e-12
MAX_STEP = 2.5e-12      # off the transmitter's corner spacing, see step_ladder_distance
POWER_UP = 0.2e-9       # supply ramp
READY = 3e-9            # resets released, vbn within 5 % by 2.1 ns at every corner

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
        self.cpu_seconds = {}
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
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.run_dir,
                                       stdout=out, stderr=subprocess.STDOUT)
            # wait4 gives this run's own CPU time while other decks run in other threads
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        content = log.read_text(errors="replace")
        if process.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|"
                                               r"Timestep too small|simulation\(s\) aborted|doAnalyses: .*failed",
                                               content, re.M):
            raise SimulationError(f"{name}: ngspice failed, see {log}")
        return content


# TRANSIENT
def transient(stop, data, probes, step=STEP, max_step=MAX_STEP, method=None):
    """KLU and the largest step for a transient deck that starts without an operating point.

    Only the probes' own vectors are kept. Not for .noise, which KLU breaks.
    """
    options = ".options klu" + (f" method={method}" if method else "")
    return "\n".join([options, ".save " + " ".join(saved_vectors(probes)), ".control",
                      f"tran {step} {stop} 0 {max_step} uic",
                      f"wrdata {data} " + " ".join(probes), "quit", ".endc"]) + "\n"


def saved_vectors(probes):
    """Node voltages and source currents that the probes read, each once."""
    vectors = []
    for probe in probes:
        found = re.fullmatch(r"([vi])\(([^(),\s]+)(?:,([^(),\s]+))?\)", probe.strip().lower())
        if found is None or (found.group(1) == "i" and found.group(3)):
            raise ValueError(f"probe {probe!r} is not v(node), v(node,node) or i(source)")
        kind, first, second = found.groups()
        for name in (first, second):
            if name and f"{kind}({name})" not in vectors:
                vectors.append(f"{kind}({name})")
    return vectors


def step_ladder_distance(interval, max_step):
    """How far, in largest steps, the step ladder after one corner stays from a corner interval later.

    After a source corner ngspice steps 0.1, 0.2, 0.4 and 0.8 of the largest step and then
    whole steps wherever the truncation error allows, so a corner at 1.5 + n steps is reached
    by a sum that rounding can leave one ulp short of it. ngspice then tries to close that gap
    with a step far below its minimum and aborts with 'Timestep too small'. 0 is a direct hit,
    0.5 the farthest miss.
    """
    if interval <= 0 or max_step <= 0:
        raise ValueError("interval and step must be positive")
    position = interval / max_step - 1.5
    if position < 0:
        return 0.5
    return abs(position - round(position))


def on_grid(time, step=MAX_STEP):
    """Snaps a source corner to the largest step, which keeps ngspice's step ladder off it."""
    return round(time / step) * step


def check_corners(times, step=MAX_STEP):
    """Raises where two neighbouring source corners sit where ngspice's steps fall one ulp short."""
    times = np.unique(np.round(np.asarray(times, dtype=float), 16))
    for interval in np.diff(times):
        if interval > 0 and step_ladder_distance(interval, step) < 0.25:
            raise ValueError(f"source corners {interval * 1e12:.3f} ps apart meet the step ladder")


# BENCH SOURCES
def supplies(setup, separate_vdd4=True):
    """Supplies and IREF ramped from zero.

    Every deck starts from zero with ramped supplies (uic), because the operating
    point of the HBT stacks does not converge: the self-heating node goes to NaN.
    Under a load like the lane's tails, vbn comes within 5 % by 1.3 to 2.1 ns and within 0.5 % by
    1.9 to 2.6 ns over the locked and crossed corners (bench/fe_bias.sp), well before READY.
    The integrator's common mode and the trim DAC's reference come up later, within 3.1 to
    4.4 ns and 3.6 to 5.0 ns (bench/cp_cm_tran.sp, bench/cp_trim_tran.sp). The detector bench
    checks that vbn has settled before its window, under the loop's load.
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
        lines += [pwl_source(f"{name}{side}", f"{name}_v{side}", [(t, sign * v) for t, v in points]),
                  f"r{name}{side} {name}_v{side} {name}_r{side} 50",
                  f"c{name}{side} {name}_r{side} {node} 10n ic={-common_mode:g}"]
    return "\n".join(lines) + "\n"


def pwl_source(name, node, points):
    """Behavioural voltage source through PWL corners (time, value), held after the last one.

    A PWL voltage source makes each corner a breakpoint, and ngspice then restarts from a tenth
    of the largest step. A running clock so adds about a quarter more time points while it runs,
    and clocks and the lane's transmitter take this source, which sets no breakpoints.
    """
    times = [t for t, _ in points]
    if not times or times[0] != 0 or np.any(np.diff(times) <= 0):
        raise ValueError("PWL corners must start at 0 and rise in time")
    # pwl() extrapolates past its last corner, so the level is held to a far later time
    points = list(points) + [(2 * times[-1] + 1e-6, points[-1][1])]
    pairs = ", ".join(f"{t:.10g}, {v + 0.0:.9g}" for t, v in points)
    return f"b{name} {node} 0 v = pwl(time, {pairs})"


def code_bits(code, width):
    """Two's complement bits, least significant first."""
    if not -(1 << (width - 1)) <= code < (1 << (width - 1)):
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)
