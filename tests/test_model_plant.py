import math
from pathlib import Path

import numpy as np
import pytest

from klorx import blocks, model
from klorx.model_bench import SETTLE, Checker, Recentring, drift_run, kick_calibration, trained_controls
from klorx.model_eye import PERIOD, UI
from klorx.model_plant import CELLS, HALF, IDLE, KICK_CODES, KICK_MARGIN, RELEASE, Lookup, Plant, check_controls, \
    decide, wrap

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def params():
    return blocks.load(CASES / "model_params.json")


def run(plant, controls, periods):
    results = [plant.advance(32, controls) for _ in range(periods)]
    return results


# INTERFACE
def test_cells_as_in_the_chain():
    chain = (Path(__file__).resolve().parents[1] / "spice" / "ps.spice").read_text()
    assert CELLS == sum(line.split()[-1:] == ["ps_cell"] for line in chain.splitlines())


def test_advance_returns_the_agreed_outputs(params):
    plant = Plant(params)
    result = plant.advance(32, IDLE)
    assert set(result) == {"msb", "lsb", "term_cmp", "rail_hi", "rail_lo", "phase_smp", "phase_ui"}
    assert len(result["msb"]) == len(result["lsb"]) == 32
    assert set(np.unique(result["msb"])) <= {0, 1}
    assert isinstance(result["rail_hi"], bool) and isinstance(result["phase_smp"], bool)


@pytest.mark.parametrize("change", [{"thr_mid": 128}, {"term_trim": -1}, {"pd_trim": 16}, {"kick_up": 4},
                                    {"handback": 64}, {"cp_rst": 2}, {"thr_lo": 1.5}, {"swap_in": "no"}])
def test_bad_controls_fail(change):
    with pytest.raises(ValueError):
        check_controls(dict(IDLE, **change))


def test_missing_or_unknown_control_fails(params):
    plant = Plant(params)
    controls = dict(IDLE)
    del controls["handback"]
    with pytest.raises(ValueError):
        plant.advance(32, controls)
    with pytest.raises(ValueError):
        plant.advance(32, dict(IDLE, kick=1))
    with pytest.raises(ValueError):
        plant.advance(0, IDLE)


@pytest.mark.parametrize("key", ["ps_kick_s", "slicer_memory_v"])
def test_params_with_a_missing_key_fail(params, key):
    broken = dict(params)
    del broken[key]
    with pytest.raises(ValueError):
        Plant(broken)


# SLICER MEMORY
@pytest.mark.parametrize("previous", [True, False])
def test_an_input_at_the_threshold_repeats_the_previous_decision(previous):
    assert decide(0.012, 0.012, 0.008, previous) == previous
    # an input within the memory of the threshold repeats the last decision, one beyond it does not
    assert decide(0.012 - 0.007, 0.012, 0.008, True)
    assert not decide(0.012 + 0.007, 0.012, 0.008, False)
    assert not decide(0.012 - 0.009, 0.012, 0.008, True)
    assert decide(0.012 + 0.009, 0.012, 0.008, False)


@pytest.mark.parametrize("value", [-0.02, 0.0119, 0.012, 0.0121, 0.3])
def test_without_memory_the_previous_decision_does_not_count(value):
    assert decide(value, 0.012, 0.0, True) == decide(value, 0.012, 0.0, False) == (value > 0.012)


def quiet(params, memory):
    return dict(params, ctle_noise_v_rms=0.0, slicer_memory_v=[memory] * 3)


@pytest.mark.parametrize("memory, start, expected", [(0.008, True, 1), (0.008, False, 0), (0.0, True, 0),
                                                     (0.0, False, 0)])
def test_a_constant_input_at_the_threshold_holds_the_last_decision(params, memory, start, expected):
    # a memory of the wrong sign would make the middle slicer toggle every symbol
    quiet_params = quiet(params, memory)
    controls = dict(IDLE, thr_mid=5, term_trim=params["term_code"])
    plant = Plant(quiet_params)
    plant.values[:] = model.threshold_volts(quiet_params, [-40, 5, 40])[1]
    plant.decisions = [start] * 3
    msb = np.concatenate([plant.advance(32, controls)["msb"] for _ in range(4)])
    assert np.all(msb == expected)


def test_memory_zero_decides_as_a_bare_comparison(params, monkeypatch):
    without = dict(params, slicer_memory_v=[0.0] * 3)
    controls = trained_controls(params)
    plant = Plant(without, seed=4, start_phase_ui=0.2)
    kept = [plant.advance(32, controls) for _ in range(20)]
    # the plant writes the rule out, so the bare comparison goes into the reference, which calls it
    monkeypatch.setattr(ReferencePlant, "rule", staticmethod(lambda value, threshold, memory, previous:
                                                             value > threshold))
    plant = ReferencePlant(without, seed=4, start_phase_ui=0.2)
    bare = [plant.advance(32, controls) for _ in range(20)]
    for a, b in zip(kept, bare):
        assert np.array_equal(a["msb"], b["msb"]) and np.array_equal(a["lsb"], b["lsb"])


@pytest.mark.parametrize("memory, clean", [(0.005, True), (0.05, False)])
def test_a_memory_beyond_half_the_eye_costs_errors(params, memory, clean):
    # the smallest eye at the locked instant is 89 mV, so 5 mV leaves it open and 50 mV closes it
    with_memory = dict(params, slicer_memory_v=[memory] * 3)
    controls = trained_controls(with_memory)
    plant = Plant(with_memory, start_phase_ui=model.locked_state(with_memory)["phase_ui"])
    run(plant, controls, 40)
    results = run(plant, controls, 127)
    checker = Checker()
    checker.feed(np.concatenate([r["msb"] for r in results]), np.concatenate([r["lsb"] for r in results]))
    assert (checker.errors == 0) == clean


# LOOP
def test_locks_and_decides_the_prbs(params):
    controls = trained_controls(params)
    plant = Plant(params, start_phase_ui=0.35)
    run(plant, controls, 40)
    plant.trace = []
    results = run(plant, controls, 127)
    checker = Checker()
    checker.feed(np.concatenate([r["msb"] for r in results]), np.concatenate([r["lsb"] for r in results]))
    assert checker.errors == 0 and checker.bits == 2 * 127 * 32

    # the mean over whole patterns lands where the detector, its null and the leak put it
    phases = np.array([entry[1] for entry in plant.trace])
    assert np.mean(phases) == pytest.approx(model.locked_state(params)["phase_ui"], abs=0.005)


@pytest.mark.parametrize("direction", [1, -1])
def test_control_follows_the_drift(params, direction):
    # 100 ps/us for 3200 symbols moves the data by 32 ps, and the clock must follow it
    plant = Plant(params, start_phase_ui=model.locked_state(params)["phase_ui"],
                  drift_ps_per_us=100 * direction)
    before = plant.delay(plant.control_v)
    run(plant, trained_controls(params), 100)
    moved = plant.delay(plant.control_v) - before
    assert moved == pytest.approx(direction * 32e-12, abs=4e-12)


def test_hold_keeps_and_reset_centres_the_integrator(params):
    plant = Plant(params, control_start_ui=0.3)
    start = plant.int_v
    run(plant, dict(IDLE, cp_hold=True), 10)
    assert plant.int_v == pytest.approx(start, abs=0.01)
    run(plant, dict(IDLE, cp_rst=True), 10)
    assert plant.int_v == 0.0
    assert abs(plant.delay(plant.control_v) - plant.centre_delay) < 1e-12


# COMPARATORS AND SAMPLER
def test_term_cmp_asks_for_a_higher_code_below_the_flip(params):
    plant = Plant(params)
    flip = params["term_flip_code"]
    assert plant.advance(32, dict(IDLE, term_trim=flip - 1))["term_cmp"]
    assert not plant.advance(32, dict(IDLE, term_trim=flip))["term_cmp"]


@pytest.mark.parametrize("offset, hi, lo", [(0.62, True, False), (-0.62, False, True), (0.5, False, False),
                                            (-0.5, False, False)])
def test_rails_at_six_tenths_of_a_ui(params, offset, hi, lo):
    plant = Plant(params, control_start_ui=offset)
    result = plant.advance(32, dict(IDLE, cp_hold=True))
    assert (result["rail_hi"], result["rail_lo"]) == (hi, lo)


def test_kick_calibration_finds_half_a_ui(params):
    plant = Plant(params, start_phase_ui=model.locked_state(params)["phase_ui"])
    controls = trained_controls(params)
    run(plant, controls, 20)
    expected = 0.5 * 100e-12 / params["ps_kick_s"] * KICK_CODES
    assert kick_calibration(plant, controls) == pytest.approx(expected, abs=2)


# RECENTRING
SHORT = {"symbols": 10000, "rate": 20.0, "start": 0.5}   # trips after the checker aligns


@pytest.mark.parametrize("direction", [1, -1])
def test_recentring_keeps_every_symbol(params, direction):
    run = drift_run(params, direction, 3, 61, **SHORT)
    assert (run["errors"], run["recentrings"], run["merged"]) == (0, 1, 0)
    assert run["first_trip"] > SETTLE + PERIOD
    assert run["bits"] > 12000


class WithoutSwaps(Recentring):
    """A sequencer that kicks but never swaps the clock's polarity."""

    def _start(self, kick, swap, base):
        super()._start(kick, swap, base)
        self.steps = [dict(step, **{swap: base[swap]}) for step in self.steps]


@pytest.mark.parametrize("direction", [1, -1])
def test_kicks_without_swaps_lose_the_word(params, direction):
    run = drift_run(params, direction, 3, 61, sequencer=WithoutSwaps(61), **SHORT)
    assert run["recentrings"] == 1 and run["first_trip"] > SETTLE + PERIOD
    assert run["errors"] > 100


@pytest.mark.parametrize("limit, merges", [(45e-12, False), (49.5e-12, True)])
def test_the_running_limit_decides_what_merges(params, limit, merges):
    # the reference's own jitter leaves phases within about a picosecond of half a UI
    narrow = dict(params, ps_min_pulse_running_s=limit)
    plant = Plant(narrow, start_phase_ui=0.1)
    run(plant, trained_controls(narrow), 60)
    assert plant.min_pulse == limit
    assert (plant.merged > 0) == merges


def test_edges_closer_than_the_smallest_pulse_merge(params):
    plant = Plant(params)
    plant.queue.clear()
    plant.last_released = (0.0, False)
    plant._append(100e-12, True)
    plant._append(100e-12 + 0.5 * params["ps_min_pulse_running_s"], False)
    assert len(plant.queue) == 0 and plant.merged == 1
    plant._append(200e-12, True)
    plant._append(200e-12 + 2 * params["ps_min_pulse_running_s"], False)
    assert len(plant.queue) == 2


@pytest.mark.parametrize("leak", [2e-6, -2e-6])
def test_leak_moves_the_lock_as_predicted(params, leak):
    # the pump must supply the leak, so the detector settles leak / gain away from its null
    leaky = dict(params, ctl_leak_a=[leak] * len(params["ctl_int_v"]))
    expected = model.locked_state(leaky)["phase_ui"]
    assert expected - model.locked_state(params)["phase_ui"] == pytest.approx(
        leak / params["pd_gain_a_per_ui"], abs=1e-4)
    plant = Plant(leaky, start_phase_ui=expected)
    controls = trained_controls(leaky)
    run(plant, controls, 40)
    plant.trace = []
    run(plant, controls, 127)
    assert np.mean([entry[1] for entry in plant.trace]) == pytest.approx(expected, abs=0.004)


def test_input_scale_scales_the_signal(params):
    full = Plant(params).values
    half = Plant(params, input_scale=0.5).values
    small = np.abs(full) < 0.05
    assert np.allclose(half[small], 0.5 * full[small], rtol=0.01, atol=1e-5)
    with pytest.raises(ValueError):
        Plant(params, input_scale=0.0)


def test_a_kick_short_of_half_a_ui_fails_calibration(params):
    short = dict(params, ps_kick_s=30e-12)
    plant = Plant(short, start_phase_ui=model.locked_state(short)["phase_ui"])
    with pytest.raises(ValueError, match="out of the kick's reach"):
        kick_calibration(plant, trained_controls(short))


def test_an_offset_beyond_the_shifter_fails(params):
    # a shifter with 0.6 times the range reaches about 0.49 UI either way
    delays = np.asarray(params["ps_delay_s"])
    centre = np.interp(0.0, params["ps_control_v"], delays)
    narrow = dict(params, ps_delay_s=(centre + 0.6 * (delays - centre)).tolist())
    Plant(narrow, control_start_ui=0.45)
    with pytest.raises(ValueError, match="reaches"):
        Plant(narrow, control_start_ui=0.55)


# FAST PLANT AGAINST A STRAIGHTFORWARD ONE
class ReferencePlant(Plant):
    """The same slice symbol by symbol with np.interp, a method a step and each draw where it is used."""

    rule = staticmethod(decide)

    def delay(self, control):
        return float(np.interp(control, self.ps_control, self.ps_delay))

    def control(self, int_v):
        return float(np.interp(int_v, self.int_points, self.control_points))

    def leak(self, int_v):
        return float(np.interp(int_v, self.int_points, self.leak_points))

    def _input_edge(self):
        m = self.next_input
        self.next_input += 1
        if self.swap_in_edge is not None and m == self.swap_in_edge:
            self.swap_in = not self.swap_in
            self.swap_in_edge = None
            return None
        rising = (m % 2 == 0) != self.swap_in
        return m * HALF + self.rng.normal(0.0, model.REFERENCE_JITTER), rising, m

    def _chain(self, time, m):
        base = self.path + self.delay(self.control_v)
        change = self.kick_change
        if change is None or m > change[0]:
            return time + base + (self.kick if change is None else change[2])
        chosen, old, new = change
        if m == chosen:
            self.kick = new
            self.kick_change = None
            return time + base + new
        cell = self.delay(self.control_v) / CELLS
        chosen_time = time + (chosen - m) * HALF
        total = 0.0
        for j in range(CELLS):
            front = chosen_time + j * (cell + new / CELLS) - KICK_MARGIN
            total += cell + (new if time + total >= front else old) / CELLS
        return time + self.path + total

    def _next_rising(self):
        while True:
            while not self.queue or self.queue[-1][0] - self.queue[0][0] < RELEASE:
                edge = self._input_edge()
                if edge is not None:
                    time, rising, m = edge
                    self._push(self._chain(time, m), rising, m)
            time, rising = self.queue.popleft()
            self.last_released = (time, rising)
            if rising:
                return time

    def _sample(self, time, noise, draws):
        data = self.data_offset + self.drift * time
        position = (time - data - self.centre) / UI
        n = int(round(position))
        row = self.values[n % self.period]
        tau = time - data - n * UI
        decided = []
        for i in range(3):
            x = (tau + self.skews[i] - self.table_delays[0]) / self.table_step
            k = int(x)
            value = row[k] + (row[k + 1] - row[k]) * (x - k)
            decided.append(self.rule(value * self.term_gain + noise, self.thresholds[i], self.memory[i],
                                     self.decisions[i]))
        self.decisions = decided
        self.phase = wrap(position)

        detector = time - self.detector_lead
        charge = 0.0
        while True:
            nb = self.next_boundary
            c = self.crossings[nb % self.period]
            if np.isnan(c):
                self.next_boundary += 1
                continue
            crossing = nb * UI + c + self.data_offset + self.drift * nb * UI + \
                self.crossing_jitter[nb % self.period] * draws[nb % len(draws)]
            if crossing > detector:
                break
            charge += self.charge_per_ui * wrap((detector - crossing) / UI - self.null - self.trim)
            self.next_boundary += 1

        dt = UI if self.last_sample is None else time - self.last_sample
        self.last_sample = time
        if self.controls["cp_rst"]:
            self.int_v = 0.0
        else:
            if not self.controls["cp_hold"]:
                self.int_v += charge / self.cap
            self.int_v -= self.leak(self.int_v) * dt / self.cap
            self.int_v = min(max(self.int_v, self.int_points[0]), self.int_points[-1])
        for k, tau_pole in enumerate(self.taus):
            source = self.int_v if k == 0 else self.poles[k - 1]
            self.poles[k] += (source - self.poles[k]) * (1 - math.exp(-dt / tau_pole))
        self.control_v = self.control(self.poles[-1])
        return int(decided[1]), int(decided[0] != decided[2])

    def advance(self, count, controls):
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
        offset = (self.delay(self.control_v) - self.centre_delay) / UI
        self.outputs = {"term_cmp": controls["term_trim"] < p["term_flip_code"],
                        "rail_hi": offset >= model.RAIL_TRIP, "rail_lo": offset <= -model.RAIL_TRIP,
                        "phase_smp": bool((time % UI) < HALF)}
        return {"msb": msb, "lsb": lsb, **self.outputs, "phase_ui": self.phase}


def control_steps(params):
    """Locking, a pump hold, a trim step, two recentrings by the bench's sequencer and an integrator reset,
    in calls of 32, 64 and 5 symbols."""
    trained = trained_controls(params)
    steps = [(64, trained)] * 6 + [(32, dict(trained, cp_hold=True))] * 2 + [(5, dict(trained, pd_trim=-3))] * 3
    for kick, swap in (("kick_up", "swap_in"), ("kick_dn", "swap_out")):
        sequencer = Recentring(38)
        sequencer._start(kick, swap, trained)
        steps += [(32, step) for step in sequencer.steps] + [(64, trained)] * 2
    return steps + [(32, dict(trained, cp_rst=True))] * 2 + [(64, trained)] * 2


@pytest.mark.parametrize("settings", [{"seed": 5, "start_phase_ui": 0.3},
                                      {"seed": 6, "start_phase_ui": -0.45, "drift_ps_per_us": 40.0},
                                      {"seed": 7, "control_start_ui": 0.5, "drift_ps_per_us": -40.0,
                                       "input_scale": 0.6}])
def test_fast_plant_matches_the_reference(params, settings):
    fast = Plant(params, **settings)
    slow = ReferencePlant(params, **settings)
    fast.trace, slow.trace = [], []
    for count, controls in control_steps(params):
        a = fast.advance(count, controls)
        b = slow.advance(count, controls)
        assert np.array_equal(a["msb"], b["msb"]) and np.array_equal(a["lsb"], b["lsb"])
        assert {k: a[k] for k in a if k not in ("msb", "lsb")} == {k: b[k] for k in b if k not in ("msb", "lsb")}
    assert len(fast.trace) == len(slow.trace) > 1000
    assert np.array_equal(np.array(fast.trace), np.array(slow.trace))
    assert (fast.merged, fast.late_merges, fast.kick) == (slow.merged, slow.late_merges, slow.kick)


def test_the_reference_sees_a_changed_phase(params):
    # the comparison above must fail when the two plants differ, here by one reference edge's draw
    fast = Plant(params, seed=5, start_phase_ui=0.3)
    slow = ReferencePlant(params, seed=5, start_phase_ui=0.3)
    slow.rng.normal()
    a = fast.advance(64, IDLE)
    b = slow.advance(64, IDLE)
    assert a["phase_ui"] != b["phase_ui"]


def test_draws_in_blocks_follow_the_generator(params):
    plant = Plant(params, seed=11)
    generator = np.random.default_rng(11)
    got = [plant._normal()] + plant._normals(3) + plant._normals(20000) + [plant._normal() for _ in range(5)]
    assert got == generator.standard_normal(20009).tolist()


def test_lookup_as_np_interp():
    xs, ys = [-1.0, 0.0, 0.5, 2.0], [3.0, -1.0, 4.0, 4.5]
    table = Lookup(xs, ys)
    points = [-5.0, -1.0, -0.999, -0.25, 0.0, 0.2, 0.5, 1.7, 2.0, 9.0]
    assert [table(x) for x in points] == np.interp(points, xs, ys).tolist()
    assert table(0.25) == 1.5 and table(-3.0) == 3.0 and table(3.0) == 4.5
    for bad in (([0.0], [1.0]), ([0.0, 1.0], [1.0])):
        with pytest.raises(ValueError):
            Lookup(*bad)
