import math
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

        # blocks
        p = params
        self.ps_control = np.asarray(p["ps_control_v"], dtype=float)
        self.ps_delay = np.asarray(p["ps_delay_s"], dtype=float)
        self.int_points = np.asarray(p["ctl_int_v"], dtype=float)
        self.control_points = np.asarray(p["ctl_control_v"], dtype=float)
        self.leak_points = np.asarray(p["ctl_leak_a"], dtype=float)
        if np.any(np.diff(self.ps_control) <= 0) or np.any(np.diff(self.int_points) <= 0):
            raise ValueError("control tables must rise")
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
        return float(np.interp(control, self.ps_control, self.ps_delay))

    def control(self, int_v):
        return float(np.interp(int_v, self.int_points, self.control_points))

    def leak(self, int_v):
        return float(np.interp(int_v, self.int_points, self.leak_points))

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
        time = m * HALF + self.rng.normal(0.0, model.REFERENCE_JITTER)
        return time, rising, m

    def _chain(self, time, m):
        """Output time of one input edge, the kick summed cell by cell as the edge passes."""
        base = self.path + self.delay(self.control_v)
        change = self.kick_change
        if change is None or m > change[0]:
            return time + base + (self.kick if change is None else change[2])
        chosen, old, new = change
        if m == chosen:
            self.kick = new
            self.kick_change = None
            return time + base + new

        # an earlier edge takes the new kick in every cell it reaches after the kick has
        cell = self.delay(self.control_v) / CELLS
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

    # ONE SAMPLING EDGE
    def _sample(self, time, noise, draws):
        controls = self.controls
        data = self.data_offset + self.drift * time
        position = (time - data - self.centre) / UI
        n = int(round(position))
        row = self.values[n % self.period]
        tau = time - data - n * UI
        step = self.table_step
        first = self.table_delays[0]
        decided = []
        for i in range(3):
            x = (tau + self.skews[i] - first) / step
            k = int(x)
            if k < 0 or k + 1 >= len(row):
                raise RuntimeError("sampling instant outside the pattern table")
            value = row[k] + (row[k + 1] - row[k]) * (x - k)
            decided.append(decide(value * self.term_gain + noise, self.thresholds[i], self.memory[i],
                                  self.decisions[i]))
        self.decisions = decided
        self.phase = wrap(position)

        # detector: every crossing before this edge's detector clock gives its charge
        detector = time - self.detector_lead
        charge = 0.0
        while True:
            nb = self.next_boundary
            c = self.crossings[nb % self.period]
            if math.isnan(c):
                self.next_boundary += 1
                continue
            crossing = nb * UI + c + self.data_offset + self.drift * nb * UI + \
                self.crossing_jitter[nb % self.period] * draws[nb % len(draws)]
            if crossing > detector:
                break
            delta = wrap((detector - crossing) / UI - self.null - self.trim)
            charge += self.charge_per_ui * delta
            self.next_boundary += 1

        # integrator, leak, poles
        dt = UI if self.last_sample is None else time - self.last_sample
        self.last_sample = time
        if controls["cp_rst"]:
            self.int_v = 0.0
        else:
            if not controls["cp_hold"]:
                self.int_v += charge / self.cap
            self.int_v -= self.leak(self.int_v) * dt / self.cap
            self.int_v = min(max(self.int_v, self.int_points[0]), self.int_points[-1])
        for k, tau_pole in enumerate(self.taus):
            source = self.int_v if k == 0 else self.poles[k - 1]
            self.poles[k] += (source - self.poles[k]) * (1 - math.exp(-dt / tau_pole))
        self.control_v = self.control(self.poles[-1])

        t1, t2, t3 = decided
        return int(t2), int(t1 != t3)

    # INTERFACE
    def advance(self, count, controls):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError("count must be a positive number of symbols")
        controls = check_controls(controls)
        self._apply(controls)
        p = self.params
        self.thresholds = model.threshold_volts(p, [controls["thr_lo"], controls["thr_mid"], controls["thr_hi"]])
        self.trim = model.trim_ui(p, controls["pd_trim"])
        self.term_gain = self._term_gain(controls["term_trim"])

        noise = self.rng.normal(0.0, self.noise, count)
        draws = self.rng.normal(0.0, 1.0, 4 * count)
        msb = np.empty(count, dtype=int)
        lsb = np.empty(count, dtype=int)
        for k in range(count):
            time = self._next_rising()
            msb[k], lsb[k] = self._sample(time, noise[k], draws)
            if self.trace is not None:
                self.trace.append((time, self.phase, self.int_v))
        self.symbol_count += count

        offset = (self.delay(self.control_v) - self.centre_delay) / UI
        reference_high = (time % UI) < HALF
        self.outputs = {"term_cmp": controls["term_trim"] < p["term_flip_code"],
                        "rail_hi": offset >= model.RAIL_TRIP, "rail_lo": offset <= -model.RAIL_TRIP,
                        "phase_smp": bool(reference_high)}
        return {"msb": msb, "lsb": lsb, **self.outputs, "phase_ui": self.phase}

    def _term_gain(self, code):
        """Signal against the trimmed termination, from the planned resistance law."""
        def resistance(c):
            return 50.0 * (1 + model.TERM_SPAN * (self.params["term_flip_code"] - c) / 31)

        def gain(c):
            r = resistance(c)
            return 2 * r / (r + 50.0)

        return gain(code) / gain(self.params["term_code"])
