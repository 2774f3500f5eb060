import math
import re

import numpy as np
from scipy.optimize import least_squares

from klorx.deck import UI, SimulationError
from klorx.prbs import gray_symbols, msb_lsb, prbs7

PRBS7_PERIOD = 127


# NGSPICE LOGS
def parse_echoes(text, names):
    """Values of `name = number` lines in an ngspice log, each found exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SimulationError(f"{name}: found {len(found)} times in the log")
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError(f"{name}: {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name}: {value} is not finite")
        values[name] = value
    return values


# CHECKS
def check_range(name, value, low, high):
    """Raises unless every value is finite and within [low, high]."""
    values = np.atleast_1d(np.asarray(value, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationError(f"{name}: not finite")
    if np.any(values < low) or np.any(values > high):
        raise SimulationError(f"{name}: {values.tolist()} outside {low:g} to {high:g}")
    return value


# CROSSINGS
def edges(t, v, rising=True):
    """Zero crossings of v in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (after[index] - before[index])


# FRONT END
def ctle_levels(dc_in, dc_out, levels_in):
    """Output levels at the given inputs, and the compression of the outer levels."""
    dc_in = np.asarray(dc_in, dtype=float)
    dc_out = np.asarray(dc_out, dtype=float)
    if np.any(np.diff(dc_in) <= 0):
        raise SimulationError("ctle: the DC input must rise")
    if np.any(np.diff(dc_out) <= 0):
        raise SimulationError("ctle: the DC transfer is not monotonic")
    if min(levels_in) < dc_in[0] or max(levels_in) > dc_in[-1]:
        raise SimulationError("ctle: the PAM4 levels lie outside the DC sweep")
    out = np.interp(levels_in, dc_in, dc_out)
    inner = out[2] - out[1]
    if inner <= 0:
        raise SimulationError("ctle: inner levels out of order")
    compression = 1 - (out[3] - out[0]) / (3 * inner)
    return [float(v) for v in out], float(compression)


def ramp_threshold(t, signal, output, begin, turn, end, latest=80e-12):
    """Threshold and latency of a comparator from one rising and one falling ramp of its input.

    The output crosses zero once on each ramp, a latency after the input passed the
    threshold, so the input at the two crossings lies the same distance either side of it.
    """
    t = np.asarray(t, dtype=float)
    signal = np.asarray(signal, dtype=float)
    output = np.asarray(output, dtype=float)
    found = []
    for first, last, rising in ((begin, turn, True), (turn, end, False)):
        keep = (t >= first) & (t <= last)
        crossings = edges(t[keep], output[keep], rising=rising)
        if len(crossings) != 1:
            raise SimulationError(f"ramp: the output crosses {len(crossings)} times on a {'rising' if rising else 'falling'} ramp")
        found.append(float(np.interp(crossings[0], t, signal)))
    slope = (np.interp(turn, t, signal) - np.interp(begin, t, signal)) / (turn - begin)
    if slope <= 0:
        raise SimulationError("ramp: the input does not rise on the first ramp")
    latency = (found[0] - found[1]) / (2 * slope)
    if not 0 <= latency <= latest:
        raise SimulationError(f"ramp: {latency * 1e12:.1f} ps between input and output")
    return (found[0] + found[1]) / 2, latency


def dac_step(codes, thresholds):
    """Least-squares threshold step per code, which must be positive and roughly linear."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if len(codes) < 2 or codes.shape != thresholds.shape or len(set(codes)) != len(codes):
        raise SimulationError("dac: need two or more distinct codes")
    slope, intercept = np.polyfit(codes, thresholds, 1)
    if slope <= 0:
        raise SimulationError(f"dac: step {slope:.3g} V is not positive")
    # mismatch leaves a few steps of error at the sign bit, so only far worse is refused
    residual = np.max(np.abs(thresholds - (slope * codes + intercept)))
    if residual > 8 * slope:
        raise SimulationError(f"dac: {residual * 1e3:.2f} mV off a straight line")
    return float(slope)


# SLICER APERTURE
def aperture(offsets, decisions):
    """Sampling instant after the clock crossing, from clock edges against a drifting pulse train.

    offsets[k] is the clock crossing minus the pulse's rising crossing at the slicer input
    for clock edge k, and decisions[k] is true where the slicer decided high. The slicer
    catches the pulse once the instant (clock edge plus aperture) lies after the rising
    crossing, so decisions go from low to high exactly once as the offset grows, at
    minus the aperture.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != decisions.shape or len(offsets) < 4:
        raise SimulationError("aperture: need equal lists of four or more tests")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    rises = np.nonzero(~decisions[:-1] & decisions[1:])[0]
    if len(rises) != 1:
        raise SimulationError(f"aperture: decisions turn high {len(rises)} times, expected once")
    k = rises[0]
    if offsets[k + 1] - offsets[k] > 0.1 * UI:
        raise SimulationError("aperture: the tests leave a gap at the sampling instant")
    return float(-(offsets[k] + offsets[k + 1]) / 2)


# SLICER MEMORY
def latch_threshold(inputs, outputs, linear):
    """Input at which a latch's output crosses zero, from tests on a staircase of inputs.

    outputs[k, j] is the latch's differential output at probe j after the clock edge of test k,
    the probes in time order. Along the staircase the output at the last probe must turn from
    negative to positive exactly once. The crossing is interpolated between the two tests
    either side of it, at the latest probe at which both still lie within +-linear, where
    regeneration has amplified the difference without bending it. A test close to the threshold
    can stay near zero until the other has left that range, and then the first probe from which
    the two stay on their final sides is taken, where the near one is still small.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) < 3 or outputs.ndim != 2 or outputs.shape[0] != len(inputs):
        raise SimulationError("latch: need an output row for each of three or more tests")
    if not np.all(np.isfinite(outputs)) or np.any(np.diff(inputs) <= 0):
        raise SimulationError("latch: the inputs must rise and the outputs be finite")
    high = outputs[:, -1] > 0
    turns = np.nonzero(high[:-1] != high[1:])[0]
    if len(turns) != 1 or high[turns[0]]:
        raise SimulationError(f"latch: the output turns {len(turns)} times along the staircase, "
                              "expected once from low to high")
    k = turns[0]
    below, above = outputs[k], outputs[k + 1]
    apart = (below <= 0) & (above > 0)
    settled = np.flip(np.cumprod(np.flip(apart))).astype(bool)
    usable = np.nonzero(settled & (np.maximum(-below, above) <= linear))[0]
    j = usable[-1] if len(usable) else np.nonzero(settled)[0][0]
    return float(inputs[k] - below[j] * (inputs[k + 1] - inputs[k]) / (above[j] - below[j]))


# DETECTOR
def transition_density(symbols=None):
    """Share of symbol boundaries at which the MSB changes, over whole PRBS7 periods."""
    if symbols is None:
        symbols = gray_symbols(prbs7(4 * PRBS7_PERIOD))[:PRBS7_PERIOD + 1]
    msb, _ = msb_lsb(symbols)
    if len(msb) < 2:
        raise SimulationError("density: need two or more symbols")
    return float(np.mean(msb[1:] != msb[:-1]))


def bracketing_pair(phases, currents):
    """Indices of the two neighbouring phases, in phase order, whose currents change sign.

    Without a change of sign, the neighbours with the smallest currents, so that the null is
    extrapolated from the nearest side. Two changes of sign would mean both nulls were run.
    """
    phases = np.asarray(phases, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(phases) < 2 or phases.shape != currents.shape or not np.all(np.isfinite(phases)) \
            or not np.all(np.isfinite(currents)):
        raise SimulationError("detector: need two or more finite phases and currents")
    order = np.argsort(phases)
    ordered = currents[order]
    changes = [k for k in range(len(order) - 1) if ordered[k] * ordered[k + 1] <= 0]
    if len(changes) > 1:
        raise SimulationError("detector: the current changes sign more than once over the phases run")
    if changes:
        k = changes[0]
    else:
        k = int(np.argmin([max(abs(ordered[j]), abs(ordered[j + 1])) for j in range(len(order) - 1)]))
    return int(order[k]), int(order[k + 1])


def null_and_gain(phases, currents):
    """Zero and slope of a straight line through the detector's mean currents."""
    phases = np.asarray(phases, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(phases) < 2 or phases.shape != currents.shape or len(set(phases)) != len(phases):
        raise SimulationError("detector: need two or more distinct phases")
    slope, intercept = np.polyfit(phases, currents, 1)
    if slope == 0 or not np.isfinite(slope):
        raise SimulationError("detector: no slope")
    null = -intercept / slope
    span = phases.max() - phases.min()
    if not phases.min() - 0.25 * span <= null <= phases.max() + 0.25 * span:
        raise SimulationError(f"detector: null {null:.3f} UI lies outside the phases run")
    if len(phases) > 2:
        residual = np.max(np.abs(currents - (slope * phases + intercept)))
        if residual > 0.25 * abs(slope) * span:
            raise SimulationError("detector: currents far off a straight line")
    return float(null), float(slope)


def wrap_ui(value):
    return float(value % 1.0)


# PHASE SHIFTER
def stage_delay_sum(t, stages, start, stop):
    """Sum of every stage's own delay, each taken on the first rising edge that reaches it after start.

    After a control step every cell settles at once, so the stages need not see the same edge,
    and a window lasts one period instead of the chain's delay. Each stage's partner edge at the
    next stage must come within a UI and before stop.
    """
    crossings = [edges(t, v, rising=True) for v in stages]
    if len(crossings) < 2:
        raise SimulationError("chain: need two or more stages")
    total = 0.0
    for index in range(len(stages) - 1):
        here = crossings[index][crossings[index] >= start]
        if len(here) == 0 or here[0] >= stop:
            raise SimulationError(f"chain: no rising edge at stage {index} in the window")
        after = crossings[index + 1][crossings[index + 1] > here[0]]
        if len(after) == 0 or after[0] - here[0] > UI:
            raise SimulationError(f"chain: stage {index + 1} gave no rising edge within a UI of stage {index}'s")
        if after[0] > stop:
            raise SimulationError(f"chain: the edge at stage {index + 1} comes after the window")
        total += after[0] - here[0]
    return float(total)


def high_share(t, v, start, stop):
    """Share of the time from start to stop in which v is positive."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise SimulationError("share: window outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, t, np.asarray(v, dtype=float)) > 0))


def duty_cycle(t, v, start, stop):
    """Share of the period in which v is positive, from its rising and falling crossings in a window.

    Each period runs from one rising crossing to the next and must hold exactly one falling crossing,
    and the periods must agree within a quarter, so that a runt fails.
    """
    rising = edges(t, v, rising=True)
    falling = edges(t, v, rising=False)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 3:
        raise SimulationError(f"duty: {len(rising)} rising crossings in the window, three or more needed")
    highs = []
    for first, second in zip(rising[:-1], rising[1:]):
        between = falling[(falling > first) & (falling < second)]
        if len(between) != 1:
            raise SimulationError(f"duty: {len(between)} falling crossings in the period from {first * 1e9:.4f} ns")
        highs.append(between[0] - first)
    period = (rising[-1] - rising[0]) / (len(rising) - 1)
    if np.ptp(np.diff(rising)) > 0.25 * period:
        raise SimulationError("duty: the periods in the window differ by more than a quarter")
    return float(np.mean(highs) / period)


def pulse_widths(t, v, start, stop):
    """Widths of positive pulses of v that begin and end inside the window."""
    rising = edges(t, v, rising=True)
    falling = edges(t, v, rising=False)
    rising = rising[(rising > start) & (rising < stop)]
    widths = []
    for rise in rising:
        after = falling[falling > rise]
        if len(after) and after[0] < stop:
            widths.append(float(after[0] - rise))
    return widths


def phase_passes(t, chain_in, chain_out, start, end, high, delay):
    """Width of one phase at a chain's input, and whether it leaves the output as a phase of its own.

    start and end are the phase's crossings at the input as the source places them, high is
    true for a high phase, and delay is the chain's delay. The neighbouring phases of the same
    sense lie half a UI or more away, so a window a third of a UI wider at each end holds only
    this one. An output split into two phases does not count as passed.
    """
    sign = 1.0 if high else -1.0
    margin = UI / 3
    found = pulse_widths(t, sign * np.asarray(chain_in), start - margin, end + margin)
    if len(found) != 1:
        raise SimulationError(f"phases: {len(found)} phases at the chain input from {start * 1e9:.4f} ns")
    out = pulse_widths(t, sign * np.asarray(chain_out), start + delay - margin, end + delay + margin)
    return found[0], len(out) == 1


def narrowest_phase(widths, passed):
    """Narrowest test phase that passed, every wider one passing too.

    When every phase passed, the narrowest one is returned, which bounds the limit from above.
    """
    widths = np.asarray(widths, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if widths.ndim != 1 or widths.shape != passed.shape or len(widths) < 2:
        raise SimulationError("phases: need equal lists of two or more phases")
    order = np.argsort(widths)[::-1]
    widths, passed = widths[order], passed[order]
    if not passed[0]:
        raise SimulationError(f"phases: even the widest, {widths[0] * 1e12:.1f} ps, was lost")
    if passed.all():
        return float(widths[-1])
    first_lost = int(np.argmin(passed))
    if passed[first_lost:].any():
        raise SimulationError("phases: a narrower phase passed after a wider one was lost")
    return float(widths[first_lost - 1])


# CONTROL PATH
def slope_at(x, y, at):
    """Central difference of y against x at the sample nearest to `at`."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise SimulationError("slope: x must rise")
    k = int(np.argmin(np.abs(x - at)))
    if not 0 < k < len(x) - 1:
        raise SimulationError("slope: the point has no sample on either side")
    return float((y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1]))


def two_poles(freq, response):
    """Time constants of K / ((1 + s tau1)(1 + s tau2)) fitted where the gain is within 20 dB of DC."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 6 or freq.shape != response.shape or not np.all(np.isfinite(response)):
        raise SimulationError("poles: need six or more finite points")
    dc = response[0]
    if dc.real <= 0:
        raise SimulationError("poles: the DC gain is not positive")
    keep = np.abs(response) > abs(dc) / 10
    if keep.sum() < 6:
        raise SimulationError("poles: too few points above -20 dB")
    w = 2 * np.pi * freq[keep]
    measured = response[keep]

    def error(logs):
        tau1, tau2 = np.exp(logs)
        model = dc.real / ((1 + 1j * w * tau1) * (1 + 1j * w * tau2))
        ratio = measured / model
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    # first guess from the low-frequency phase, -w (tau1 + tau2)
    total = -np.angle(measured[1] / dc) / w[1]
    if total <= 0:
        raise SimulationError("poles: the phase does not lag")
    fit = least_squares(error, np.log([0.4 * total, 0.6 * total]))
    taus = sorted(float(v) for v in np.exp(fit.x))
    if np.max(np.abs(fit.fun)) > 0.2:
        raise SimulationError("poles: two real poles do not fit the response")
    return taus


def quiet_window(symbols, settle):
    """Symbol boundaries (k0, k1) that frame whole detector transitions.

    A boundary k qualifies when the MSB does not change at k - 1 or k - 2, so no pump
    pulse of an earlier transition runs into a window that starts or ends 0.25 UI
    before it. The longest window after `settle` symbols is returned.
    """
    msb, _ = msb_lsb(symbols)
    changes = np.concatenate([[False], msb[1:] != msb[:-1]])
    quiet = [k for k in range(max(settle, 2), len(symbols) - 1) if not changes[k - 1] and not changes[k - 2]]
    if len(quiet) < 2:
        raise SimulationError("detector: no quiet boundaries in the pattern")
    return quiet[0], quiet[-1], int(changes[quiet[0]:quiet[-1]].sum())


def detector_pattern(count=48, settle=6):
    """A stretch of PAM4 PRBS7 whose quiet window is longest, then richest in transitions."""
    pattern = gray_symbols(prbs7(2 * (PRBS7_PERIOD + count)))
    best = None
    for offset in range(PRBS7_PERIOD):
        symbols = pattern[offset:offset + count]
        try:
            k0, k1, transitions = quiet_window(symbols, settle)
        except SimulationError:
            continue
        key = (k1 - k0, transitions, -offset)
        if best is None or key > best[0]:
            best = (key, offset, symbols, k0, k1, transitions)
    if best is None:
        raise SimulationError("detector: no stretch with a quiet window")
    return best[1:]


def circular_phase(clock_edges, crossings):
    """Mean delay from each data crossing to the next clock edge, in UI, wrapped to [0, 1)."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) == 0 or len(clock_edges) == 0:
        raise SimulationError("phase: no crossings or no clock edges")
    index = np.searchsorted(clock_edges, crossings)
    if np.any(index >= len(clock_edges)):
        raise SimulationError("phase: a crossing has no clock edge after it")
    delays = (clock_edges[index] - crossings) / UI
    angle = np.angle(np.mean(np.exp(2j * np.pi * delays)))
    return float((angle / (2 * np.pi)) % 1.0)


def window_charge(t, current, start, stop):
    """Charge of a current over a window, trapezoidal on ngspice's uneven steps."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise SimulationError("charge: window outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def detector_current(t, into_p, into_n, begin, end, transitions, density):
    """Mean differential pump current, scaled from the window's transitions to the given density.

    into_p and into_n are the currents that the pump drives into intp and intn; their
    half difference is the current that flows in at intp and out at intn.
    """
    if transitions <= 0:
        raise SimulationError("detector: no transitions in the window")
    charge = window_charge(t, (np.asarray(into_p) - np.asarray(into_n)) / 2, begin, end)
    return charge / transitions * density / UI


def matched_delay(reference, outputs, first_guess):
    """Mean delay from each reference edge to the output edge nearest reference + first_guess."""
    reference = np.asarray(reference, dtype=float)
    outputs = np.sort(np.asarray(outputs, dtype=float))
    if len(reference) == 0 or len(outputs) == 0:
        raise SimulationError("delay: no edges")
    delays = []
    for edge in reference:
        index = int(np.argmin(np.abs(outputs - (edge + first_guess))))
        delay = outputs[index] - edge
        if abs(delay - first_guess) > UI / 2:
            raise SimulationError("delay: an edge has no partner within half a UI")
        delays.append(delay)
    delays = np.array(delays)
    if np.ptp(delays) > 0.05 * UI:
        raise SimulationError(f"delay: edges spread by {np.ptp(delays) * 1e12:.1f} ps")
    return float(delays.mean())
