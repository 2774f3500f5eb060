import math
from bisect import bisect_right
from collections import deque

import numpy as np
from scipy.optimize import brentq

from klorx import model
from klorx.model_eye import UI

HALF = UI / 2
CELLS = 10
KICK_CODES = 63             # full scale of HANDBACK, which gives ps_kick_s
KICK_MARGIN = UI / 4        # the kick reaches a cell this long before the chosen edge
RELEASE = 2 * UI            # an output edge is final once a later one lies this far beyond it
NORMAL_BLOCK = 8192         # standard normals drawn from the generator at a time

CONTROLS = {
    "thr_lo": (-128, 127), "thr_mid": (-128, 127), "thr_hi": (-128, 127), "term_trim": (0, 31),
    "pd_trim": (-16, 15), "cp_rst": None, "cp_hold": None, "kick_up": (0, 3), "kick_dn": (0, 3),
    "handback": (0, 63), "swap_in": None, "swap_out": None,
}
IDLE = {"thr_lo": -40, "thr_mid": 0, "thr_hi": 40, "term_trim": 16, "pd_trim": 0, "cp_rst": False,
        "cp_hold": False, "kick_up": 0, "kick_dn": 0, "handback": 0, "swap_in": False, "swap_out": False}


def check_controls(controls):
    if not isinstance(controls, dict):
        raise ValueError("controls must be a dict")
    missing = set(CONTROLS) - set(controls)
    unknown = set(controls) - set(CONTROLS)
    if missing or unknown:
        raise ValueError(f"controls: missing {sorted(missing)}, unknown {sorted(unknown)}")
    out = {}
    for name, limits in CONTROLS.items():
        value = controls[name]
        if limits is None:
            if not isinstance(value, (bool, np.bool_, int, np.integer)) or value not in (0, 1):
                raise ValueError(f"{name}: {value!r} is not a boolean")
            out[name] = bool(value)
        else:
            if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) \
                    or not limits[0] <= value <= limits[1]:
                raise ValueError(f"{name}: {value!r} is not a code from {limits[0]} to {limits[1]}")
            out[name] = int(value)
    return out


def kick_delay(controls, params):
    """Delay that the enabled kicks add to the chain: KICK_DN slows, KICK_UP speeds."""
    enabled = bin(controls["kick_dn"]).count("1") - bin(controls["kick_up"]).count("1")
    return enabled * controls["handback"] * params["ps_kick_s"] / KICK_CODES


def wrap(x):
    return (x + 0.5) % 1.0 - 0.5


class Lookup:
    """Piecewise-linear table on Python floats, with the arithmetic and end clamping of np.interp."""

    def __init__(self, xs, ys):
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]
        if len(self.xs) != len(self.ys) or len(self.xs) < 2:
            raise ValueError("a table needs two or more points and a value for each")
        self.slopes = [(self.ys[j + 1] - self.ys[j]) / (self.xs[j + 1] - self.xs[j])
                       for j in range(len(self.xs) - 1)]
        self.last = len(self.xs) - 1

    def __call__(self, x):
        j = bisect_right(self.xs, x) - 1
        if j < 0:
            return self.ys[0]
        if j >= self.last:
            return self.ys[self.last]
        return self.slopes[j] * (x - self.xs[j]) + self.ys[j]


def decide(value, threshold, memory, previous):
    """A slicer's decision: its input, moved by its memory toward its previous decision, against its threshold."""
    return value + memory * (1 if previous else -1) > threshold


class Plant:
    """The analog slice symbol by symbol, as the logic sees it.

    Times are absolute. The reference rises at k UI, every output edge is the
    middle slicer's sampling instant, and symbol n of the transmitter's PRBS leaves
    at n UI plus a data delay that drifts.
    """

    def __init__(self, params, *, seed=1, start_phase_ui=0.0, drift_ps_per_us=0.0, input_scale=1.0,
                 control_start_ui=0.0):
        self.params = params
        self.slice = model.analog(params)
        if not input_scale > 0:
            raise ValueError("input_scale must be positive")
        if abs(control_start_ui) > 0.75:
            raise ValueError("control_start_ui lies beyond the rails")
        self.rng = np.random.default_rng(seed)
        self.input_scale = float(input_scale)
        self.drift = drift_ps_per_us * 1e-12 / 1e-6

        self._stream = []              # standard normals drawn ahead, in the generator's order
        self._drawn = 0

        # blocks
        p = params
        self.ps_control = np.asarray(p["ps_control_v"], dtype=float)
        self.ps_delay = np.asarray(p["ps_delay_s"], dtype=float)
        self.int_points = np.asarray(p["ctl_int_v"], dtype=float)
        self.control_points = np.asarray(p["ctl_control_v"], dtype=float)
        self.leak_points = np.asarray(p["ctl_leak_a"], dtype=float)
        if np.any(np.diff(self.ps_control) <= 0) or np.any(np.diff(self.int_points) <= 0):
            raise ValueError("control tables must rise")
        self._delay_table = Lookup(self.ps_control, self.ps_delay)
        self._control_table = Lookup(self.int_points, self.control_points)
        self._leak_table = Lookup(self.int_points, self.leak_points)
        self._delay_key = None         # control of the cached chain delay
        self._delay_value = 0.0
        self.cap = p["int_cap_f"]
        self.charge_per_ui = p["pd_gain_a_per_ui"] * UI / p["pd_transition_density"]
        self.null = p["pd_null_ui"]
        self.taus = sorted(p["ctl_pole_tau_s"])
        self.min_pulse = p["ps_min_pulse_running_s"]
        self.centre_delay = self.delay(self.control(0.0))
        self.path = (p["clk_slicer_delay_s"][1] + p["slicer_aperture_s"][1]
                     - self.delay(p["clk_control_v"]))
        self.skews = [p["clk_slicer_delay_s"][i] + p["slicer_aperture_s"][i]
                      - p["clk_slicer_delay_s"][1] - p["slicer_aperture_s"][1] for i in range(3)]
        self.detector_lead = model.detector_offset(p)
        self.noise = p["ctle_noise_v_rms"]
        self.memory = p["slicer_memory_v"]
        self.decisions = [False, False, False]     # each slicer's last decision

        # pattern
        table = self.slice.table
        self.values = self.slice.compress(self.slice.linear * self.input_scale)
        self.table_delays = table.delays
        self.table_step = table.step
        self.symbols = table.symbols
        self.period = len(self.symbols)
        self.centre = self.slice.centre
        self.crossings = self.slice.crossings
        self.crossing_jitter = self._crossing_jitter()
        # The pattern is copied into lists at the first advance, so values changed before it still count
        # and values changed after it do not.
        self._rows = None

        # integrator started at the wanted control offset, poles settled
        self.int_v = self._integrator_for(control_start_ui)
        self.poles = [self.int_v, self.int_v]
        self.control_v = self.control(self.int_v)

        # clock
        self.next_input = 0
        self.swap_in = False
        self.swap_out = False
        self.kick = 0.0
        self.kick_change = None        # (chosen input edge, old kick, new kick)
        self.swap_in_edge = None       # input falling edge that the input swap cancels
        self.swap_out_edge = None      # input rising edge before which the output swap cuts
        self.queue = deque()
        self.last_released = (-math.inf, False)
        self.last_sample = None
        self.merged = 0
        self.late_merges = 0
        self.merge_widths = []         # widths of the merged pulses, in order

        # data placed so that the first edge samples at the wanted phase
        first = self.path + self.delay(self.control_v)
        self.data_offset = first - self.centre - start_phase_ui * UI
        self.next_boundary = int(math.floor((first - self.detector_lead - self.data_offset - self.centre) / UI))

        self.controls = dict(IDLE)
        self.symbol_count = 0
        self.trace = None
        self.phase = start_phase_ui
        self.outputs = {"term_cmp": True, "rail_hi": False, "rail_lo": False, "phase_smp": False}

    # BLOCK TABLES
    def delay(self, control):
        return self._delay_table(control)

    def control(self, int_v):
        return self._control_table(int_v)

    def leak(self, int_v):
        return self._leak_table(int_v)

    def _chain_delay(self):
        """Delay of the chain at the present control, looked up again only when the control moves."""
        if self.control_v != self._delay_key:
            self._delay_key = self.control_v
            self._delay_value = self._delay_table(self.control_v)
        return self._delay_value

    def _integrator_for(self, offset_ui):
        if offset_ui == 0:
            return 0.0
        target = self.centre_delay + offset_ui * UI

        def error(int_v):
            return self.delay(self.control(int_v)) - target

        low, high = self.int_points[0], self.int_points[-1]
        if error(low) * error(high) > 0:
            reach = [(self.delay(self.control(v)) - self.centre_delay) / UI for v in (low, high)]
            raise ValueError(f"the control reaches {reach[0]:+.3f} to {reach[1]:+.3f} UI from its centre, "
                             f"not {offset_ui:+.3f} UI")
        return brentq(error, low, high, xtol=1e-9)

    def _crossing_jitter(self):
        """Time noise of each crossing: the CTLE's noise over the slope there."""
        out = np.zeros(self.period)
        for n in range(self.period):
            c = self.crossings[n]
            if np.isnan(c):
                continue
            slope = np.interp(c + np.array([-1e-12, 1e-12]), self.table_delays, self.values[n])
            out[n] = self.noise * 2e-12 / max(abs(slope[1] - slope[0]), 1e-9)
        return np.minimum(out, 0.05 * UI)

    def _prepare(self):
        self._rows = [[float(v) for v in row] for row in self.values]
        self._first_delay = float(self.table_delays[0])
        self._step = float(self.table_step)
        self._crossing_list = [float(c) for c in self.crossings]
        self._jitter_list = [float(j) for j in self.crossing_jitter]
        self._skews = [float(skew) for skew in self.skews]
        self._memory = [float(m) for m in self.memory]

    # RANDOM STREAM
    # Draws come from one buffer in the order the generator makes them, so that block
    # draws and single draws give the same numbers as drawing each where it is used.
    def _refill(self, count):
        self._stream = self._stream[self._drawn:] + \
            self.rng.standard_normal(max(NORMAL_BLOCK, count)).tolist()
        self._drawn = 0

    def _normals(self, count):
        if self._drawn + count > len(self._stream):
            self._refill(count)
        start = self._drawn
        self._drawn += count
        return self._stream[start:self._drawn]

    def _normal(self):
        if self._drawn == len(self._stream):
            self._refill(1)
        self._drawn += 1
        return self._stream[self._drawn - 1]

    # CLOCK EDGES
    def _input_edge(self):
        """Next reference half-period edge through the input swap: (time, rising, index) or None."""
        m = self.next_input
        self.next_input += 1
        if self.swap_in_edge is not None and m == self.swap_in_edge:
            # The swap lands on this falling edge, so the two cancel and the high phase stretches.
            self.swap_in = not self.swap_in
            self.swap_in_edge = None
            return None
        rising = (m % 2 == 0) != self.swap_in
        time = m * HALF + model.REFERENCE_JITTER * self._normal()
        return time, rising, m

    def _chain(self, time, m):
        """Output time of one input edge, the kick summed cell by cell as the edge passes."""
        change = self.kick_change
        if change is None:
            return time + (self.path + self._chain_delay()) + self.kick
        if m > change[0]:
            return time + (self.path + self._chain_delay()) + change[2]
        chosen, old, new = change
        if m == chosen:
            self.kick = new
            self.kick_change = None
            return time + (self.path + self._chain_delay()) + new

        # an earlier edge takes the new kick in every cell it reaches after the kick has
        cell = self._chain_delay() / CELLS
        chosen_time = time + (chosen - m) * HALF
        total = 0.0
        for j in range(CELLS):
            here = time + total
            front = chosen_time + j * (cell + new / CELLS) - KICK_MARGIN
            total += cell + (new if here >= front else old) / CELLS
        return time + self.path + total

    def _push(self, time, rising, m):
        if self.swap_out_edge is not None and m == self.swap_out_edge:
            previous, level = self.queue[-1] if self.queue else self.last_released
            self.swap_out = not self.swap_out
            self.swap_out_edge = None
            self._append((previous + time) / 2, not level)
        self._append(time, rising != self.swap_out)

    def _append(self, time, rising):
        if self.queue and time - self.queue[-1][0] < self.min_pulse:
            # a pulse narrower than the cells pass vanishes with both its edges
            self.merge_widths.append(time - self.queue.pop()[0])
            self.merged += 1
            return
        if not self.queue and time - self.last_released[0] < self.min_pulse:
            self.merge_widths.append(time - self.last_released[0])
            self.late_merges += 1
            return
        self.queue.append((time, rising))

    def _next_rising(self):
        """Releases output edges until a rising one, which is returned."""
        while True:
            while not self.queue or self.queue[-1][0] - self.queue[0][0] < RELEASE:
                edge = self._input_edge()
                if edge is None:
                    continue
                time, rising, m = edge
                self._push(self._chain(time, m), rising, m)
            time, rising = self.queue.popleft()
            self.last_released = (time, rising)
            if rising:
                return time

    # CONTROLS
    def _apply(self, controls):
        old = self.controls
        new_kick = kick_delay(controls, self.params)
        old_kick = kick_delay(old, self.params)
        chosen = None
        start = self.next_input
        if controls["swap_in"] != old["swap_in"]:
            falling = start if (start % 2 == 1) != self.swap_in else start + 1
            self.swap_in_edge = falling
            chosen = falling + 1
        if controls["swap_out"] != old["swap_out"]:
            rising = start if (start % 2 == 0) != self.swap_in else start + 1
            self.swap_out_edge = rising
            chosen = rising if chosen is None else chosen
        if new_kick != old_kick:
            if chosen is None:
                chosen = start if (start % 2 == 0) != self.swap_in else start + 1
            self.kick_change = (chosen, old_kick, new_kick)
        self.controls = controls

    # SYMBOLS
    def _run(self, count, noise, draws):
        """Middle and outer decisions of the next count rising output edges.

        Edges pass inline while no swap or kick change is pending, and through
        _next_rising otherwise. The state that the loop keeps in locals is handed
        back to the plant around that call and at the end.
        """
        queue = self.queue
        jitter_rms = model.REFERENCE_JITTER
        path = self.path
        min_pulse = self.min_pulse
        next_input = self.next_input
        stream = self._stream
        drawn = self._drawn
        available = len(stream)
        released = self.last_released
        delay_xs, delay_ys, delay_slopes = self._delay_table.xs, self._delay_table.ys, self._delay_table.slopes
        delay_last = self._delay_table.last
        delay_key = self._delay_key
        delay_value = self._delay_value

        rows = self._rows
        row_end = len(rows[0]) - 1
        period = self.period
        centre = self.centre
        offset = self.data_offset
        drift = self.drift
        first_delay = self._first_delay
        step = self._step
        gain = self.term_gain
        skew_lo, skew_mid, skew_hi = self._skews
        thr_lo, thr_mid, thr_hi = self.thresholds
        memory_lo, memory_mid, memory_hi = self._memory
        last_lo, last_mid, last_hi = self.decisions
        phase = self.phase

        lead = self.detector_lead
        crossings = self._crossing_list
        jitter = self._jitter_list
        used = len(draws)
        null = self.null
        trim = self.trim
        charge_per_ui = self.charge_per_ui
        nb = self.next_boundary

        reset = self.controls["cp_rst"]
        hold = self.controls["cp_hold"]
        cap = self.cap
        int_xs = self._control_table.xs           # the leak's points too
        int_last = self._control_table.last
        leak_ys, leak_slopes = self._leak_table.ys, self._leak_table.slopes
        control_ys, control_slopes = self._control_table.ys, self._control_table.slopes
        low, high = int_xs[0], int_xs[int_last]
        tau_first, tau_second = self.taus
        int_v = self.int_v
        first_pole, second_pole = self.poles
        control_v = self.control_v
        last_sample = self.last_sample
        trace = self.trace

        msb = []
        lsb = []
        for k in range(count):
            # NEXT RISING OUTPUT EDGE
            if self.kick_change is not None or self.swap_in_edge is not None or self.swap_out_edge is not None:
                self.next_input, self._drawn, self.control_v = next_input, drawn, control_v
                self.last_released = released
                time = self._next_rising()
                next_input, stream, drawn = self.next_input, self._stream, self._drawn
                available = len(stream)
                released = self.last_released
            else:
                if control_v != delay_key:
                    delay_key = control_v
                    j = bisect_right(delay_xs, control_v) - 1
                    if j < 0:
                        delay_value = delay_ys[0]
                    elif j >= delay_last:
                        delay_value = delay_ys[delay_last]
                    else:
                        delay_value = delay_slopes[j] * (control_v - delay_xs[j]) + delay_ys[j]
                chain = path + delay_value
                kick = self.kick
                rising = (next_input % 2 == 0) != self.swap_in
                level = rising != self.swap_out
                while True:
                    while not queue or queue[-1][0] - queue[0][0] < RELEASE:
                        if drawn == available:
                            self._drawn = drawn
                            self._refill(1)
                            stream, drawn = self._stream, 0
                            available = len(stream)
                        edge = next_input * HALF + jitter_rms * stream[drawn] + chain + kick
                        drawn += 1
                        next_input += 1
                        if queue and edge - queue[-1][0] >= min_pulse:
                            queue.append((edge, level))
                        else:
                            self.last_released = released
                            self._append(edge, level)
                        level = not level
                    released = queue.popleft()
                    time, rising = released
                    if rising:
                        break

            # SLICERS
            # Each decision is decide() written out, its input moved by the memory toward the last decision.
            data = offset + drift * time
            position = (time - data - centre) / UI
            n = round(position)
            row = rows[n % period]
            tau = time - data - n * UI
            x_lo = (tau + skew_lo - first_delay) / step
            x_mid = (tau + skew_mid - first_delay) / step
            x_hi = (tau + skew_hi - first_delay) / step
            j_lo, j_mid, j_hi = int(x_lo), int(x_mid), int(x_hi)
            if not (0 <= j_lo < row_end and 0 <= j_mid < row_end and 0 <= j_hi < row_end):
                raise RuntimeError("sampling instant outside the pattern table")
            value_noise = noise[k]
            last_lo = (row[j_lo] + (row[j_lo + 1] - row[j_lo]) * (x_lo - j_lo)) * gain + value_noise + \
                (memory_lo if last_lo else -memory_lo) > thr_lo
            last_mid = (row[j_mid] + (row[j_mid + 1] - row[j_mid]) * (x_mid - j_mid)) * gain + value_noise + \
                (memory_mid if last_mid else -memory_mid) > thr_mid
            last_hi = (row[j_hi] + (row[j_hi + 1] - row[j_hi]) * (x_hi - j_hi)) * gain + value_noise + \
                (memory_hi if last_hi else -memory_hi) > thr_hi
            phase = (position + 0.5) % 1.0 - 0.5
            msb.append(last_mid)
            lsb.append(last_lo != last_hi)

            # DETECTOR
            # every crossing before this edge's detector clock gives its charge
            detector = time - lead
            charge = 0.0
            while True:
                c = crossings[nb % period]
                if c != c:
                    nb += 1
                    continue
                crossing = nb * UI + c + offset + drift * nb * UI + jitter[nb % period] * draws[nb % used]
                if crossing > detector:
                    break
                charge += charge_per_ui * (((detector - crossing) / UI - null - trim + 0.5) % 1.0 - 0.5)
                nb += 1

            # INTEGRATOR, LEAK, POLES
            dt = UI if last_sample is None else time - last_sample
            last_sample = time
            if reset:
                int_v = 0.0
            else:
                if not hold:
                    int_v += charge / cap
                j = bisect_right(int_xs, int_v) - 1
                if j < 0:
                    leak = leak_ys[0]
                elif j >= int_last:
                    leak = leak_ys[int_last]
                else:
                    leak = leak_slopes[j] * (int_v - int_xs[j]) + leak_ys[j]
                int_v -= leak * dt / cap
                if int_v < low:
                    int_v = low
                elif int_v > high:
                    int_v = high
            first_pole += (int_v - first_pole) * (1 - math.exp(-dt / tau_first))
            second_pole += (first_pole - second_pole) * (1 - math.exp(-dt / tau_second))
            j = bisect_right(int_xs, second_pole) - 1
            if j < 0:
                control_v = control_ys[0]
            elif j >= int_last:
                control_v = control_ys[int_last]
            else:
                control_v = control_slopes[j] * (second_pole - int_xs[j]) + control_ys[j]
            if trace is not None:
                trace.append((time, phase, int_v))

        self.next_input, self._drawn = next_input, drawn
        self.last_released = released
        if delay_key is not None:
            self._delay_key, self._delay_value = delay_key, delay_value
        self.decisions = [last_lo, last_mid, last_hi]
        self.phase = phase
        self.next_boundary = nb
        self.int_v = int_v
        self.poles = [first_pole, second_pole]
        self.control_v = control_v
        self.last_sample = last_sample
        return msb, lsb, time

    # INTERFACE
    def advance(self, count, controls):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError("count must be a positive number of symbols")
        controls = check_controls(controls)
        if self._rows is None:
            self._prepare()
        self._apply(controls)
        p = self.params
        self.thresholds = model.threshold_volts(p, [controls["thr_lo"], controls["thr_mid"], controls["thr_hi"]])
        self.trim = model.trim_ui(p, controls["pd_trim"])
        self.term_gain = self._term_gain(controls["term_trim"])

        scale = self.noise
        noise = [scale * z for z in self._normals(count)]
        draws = self._normals(4 * count)
        msb, lsb, time = self._run(count, noise, draws)
        self.symbol_count += count

        offset = (self.delay(self.control_v) - self.centre_delay) / UI
        reference_high = (time % UI) < HALF
        self.outputs = {"term_cmp": controls["term_trim"] < p["term_flip_code"],
                        "rail_hi": offset >= model.RAIL_TRIP, "rail_lo": offset <= -model.RAIL_TRIP,
                        "phase_smp": bool(reference_high)}
        return {"msb": np.array(msb, dtype=int), "lsb": np.array(lsb, dtype=int), **self.outputs,
                "phase_ui": self.phase}

    def _term_gain(self, code):
        """Signal against the trimmed termination, from the planned resistance law."""
        def resistance(c):
            return 50.0 * (1 + model.TERM_SPAN * (self.params["term_flip_code"] - c) / 31)

        def gain(c):
            r = resistance(c)
            return 2 * r / (r + 50.0)

        return gain(code) / gain(self.params["term_code"])
