import json

import numpy as np
from scipy.optimize import brentq

from klorx import blocks
from klorx.model_channel import channel_sparameters, interpolate_response, pulse_response
from klorx.measure import eye_heights
from klorx.model_eye import UI, PatternTable, eye_width, waveform

REFERENCE_JITTER = 0.2e-12      # s rms on every reference edge
RAIL_TRIP = 0.6                 # UI of control delay from the integrator's centre
TERM_SPAN = 0.79                # resistance change over the 31 steps of TERM_TRIM, 50 ohm times the conductance step at typical


def load(path):
    return blocks.load(path)


# ANALOG RESPONSE
class Slice:
    """Pulse response, pattern table and detector crossings of one parameter set."""

    def __init__(self, params):
        self.params = blocks.check_params(params)
        sparameters = channel_sparameters()
        freqs = sparameters[0]
        table_freqs = np.asarray(params["freq_hz"], dtype=float)
        ctle = np.asarray(params["ctle_h_re"]) + 1j * np.asarray(params["ctle_h_im"])
        if ctle[0].real <= 0:
            raise ValueError("ctle_h: the CTLE must not invert at low frequency")
        self.ctle_h = interpolate_response(freqs, table_freqs, ctle, "ctle_h")

        # the input impedance is held at its last value above the table
        z_in = np.asarray(params["z_in_re_ohm"]) + 1j * np.asarray(params["z_in_im_ohm"])
        if np.any(z_in.real <= 0):
            raise ValueError("z_in: the real part must be positive")
        self.load_z = np.interp(freqs, table_freqs, z_in.real) + 1j * np.interp(freqs, table_freqs, z_in.imag)

        self.t, self.h = pulse_response(self.load_z, self.ctle_h, sparameters)
        self.table = PatternTable(self.t, self.h)
        self.linear = self.table.values
        self.table.values = self.compress(self.linear)
        # the centre is where the eyes that the slicers see are largest, since their memory moves it
        self.centre, self.eye = self.table.centre(params["slicer_memory_v"])
        self.crossings = self.table.crossings(self.centre)
        if self.eye <= 0:
            raise ValueError("the model's eye is closed at every phase")

    def compress(self, values):
        """Large-signal shape of the CTLE's DC transfer applied to the linear response.

        The transfer is scaled to the AC gain at the grid's lowest frequency, so it
        bends the outer levels and leaves the small-signal gain alone.
        """
        dc_in = np.asarray(self.params["ctle_dc_in_v"], dtype=float)
        dc_out = np.asarray(self.params["ctle_dc_out_v"], dtype=float)
        if np.any(np.diff(dc_in) <= 0) or np.any(np.diff(dc_out) <= 0):
            raise ValueError("ctle_dc: the DC transfer must rise")
        if not dc_in[0] < 0 < dc_in[-1]:
            raise ValueError("ctle_dc: the DC sweep must span zero")
        small = np.interp([-0.01, 0.01], dc_in, dc_out)
        dc_gain = (small[1] - small[0]) / 0.02
        ac_gain = self.ctle_h[0].real
        x = np.asarray(values, dtype=float) / ac_gain
        out = np.interp(x, dc_in, dc_out)

        # beyond the DC sweep the end slopes are kept
        low = (dc_out[1] - dc_out[0]) / (dc_in[1] - dc_in[0])
        high = (dc_out[-1] - dc_out[-2]) / (dc_in[-1] - dc_in[-2])
        out = out + low * np.minimum(x - dc_in[0], 0) + high * np.maximum(x - dc_in[-1], 0)
        return out * ac_gain / dc_gain

    def samples(self, symbols, times):
        return self.compress(waveform(self.t, self.h, symbols, times))


_SLICES = {}


def analog(params):
    key = json.dumps(params, sort_keys=True)
    if key not in _SLICES:
        _SLICES.clear()
        _SLICES[key] = Slice(params)
    return _SLICES[key]


# EYE
def eye_centre(params):
    """Delay from a symbol's start at the transmitter to the instant that maximises the smallest eye (s).

    The eyes are those the slicers see, each moved by its memory.
    """
    return analog(params).centre


def smallest_eye_mv(params, symbols, sampling_times):
    """The model's smallest eye on the symbols sent, sampled at the given times.

    The first symbol's ramp starts at t = 0 at the transmitter, and each sample
    decides the symbol whose eye centre lies nearest to it.
    """
    slice_ = analog(params)
    times = np.asarray(sampling_times, dtype=float)
    samples = slice_.samples(symbols, times)
    index = np.round((times - slice_.centre) / UI).astype(int)
    if len(times) < 16 or index.min() < 0 or index.max() >= len(symbols):
        raise ValueError("need 16 or more sampling times within the symbols sent")
    return 1e3 * eye_heights(samples, np.asarray(symbols)[index])[1]


def ideal_thresholds(params, delay=None, input_scale=1.0):
    """Middle of each eye's opening at the sampling delay, as its slicer sees it with its memory (V at its input)."""
    slice_ = analog(params)
    delay = slice_.centre if delay is None else delay
    table = slice_.table
    values = np.array([table.value(n, delay) for n in range(len(table.symbols))])
    previous = table.previous_sides()
    out = []
    for i, (low, high) in enumerate(((-3, -1), (-1, 1), (1, 3))):
        seen = input_scale * values + params["slicer_memory_v"][i] * previous[i]
        out.append((seen[table.symbols == high].min() + seen[table.symbols == low].max()) / 2)
    return out


def threshold_volts(params, codes):
    if len(codes) != 3:
        raise ValueError("need three threshold codes, low, middle and high")
    for code in codes:
        if not -128 <= int(code) <= 127 or int(code) != code:
            raise ValueError(f"threshold code {code} is not a signed 8-bit code")
    return [code * step + offset for code, step, offset in
            zip(codes, params["slicer_dac_step_v"], params["slicer_offset_v"])]


def threshold_error_mv(params, codes, delay=None, input_scale=1.0):
    """Each slicer's threshold, offset included, less the middle of its eye (mV, low, middle, high)."""
    ideal = ideal_thresholds(params, delay, input_scale)
    return [1e3 * (actual - wanted) for actual, wanted in zip(threshold_volts(params, codes), ideal)]


# LOCK
def detector_offset(params):
    """Time from the detector's clock port to the middle slicer's sampling instant (s)."""
    return (params["clk_slicer_delay_s"][1] + params["slicer_aperture_s"][1]
            - params["clk_pd_delay_s"])


def trim_ui(params, pd_trim):
    if not -16 <= pd_trim <= 15:
        raise ValueError("PD_TRIM is a signed 5-bit code")
    if not params["pd_trim_present"]:
        return 0.0
    return pd_trim * params["pd_trim_ui_per_code"]


def locked_phase_ui(params, pd_trim=0, leak_a=0.0):
    """Middle slicer's sampling phase at lock against the eye centre (UI), for a given leak."""
    slice_ = analog(params)
    mean_crossing = float(np.nanmean(slice_.crossings))
    null = params["pd_null_ui"] + trim_ui(params, pd_trim) + leak_a / params["pd_gain_a_per_ui"]
    sampling = mean_crossing + null * UI + detector_offset(params)
    return ((sampling - slice_.centre) / UI + 0.5) % 1.0 - 0.5


def control_delay(params, control):
    return float(np.interp(control, params["ps_control_v"], params["ps_delay_s"]))


def integrator_to_control(params, int_v):
    return float(np.interp(int_v, params["ctl_int_v"], params["ctl_control_v"]))


def leak_current(params, int_v):
    return float(np.interp(int_v, params["ctl_int_v"], params["ctl_leak_a"]))


def locked_state(params, reference_delay_s=None, t_start_s=0.0, pd_trim=0):
    """Lock of the loop, leak included.

    Without a reference only the sampling phase against the eye centre is known
    (phase_ui). With the reference's first rising crossing at reference_delay_s and
    the transmitter's first ramp at t_start_s, it also gives the integrator voltage
    intp - intn (int_v), the buffered control (control_v) and the middle slicer's
    delay from its symbol's start at the transmitter (sampling_delay_s). Of the
    solutions one UI apart the one nearest the integrator's centre is returned.
    """
    result = {"phase_ui": locked_phase_ui(params, pd_trim, leak_current(params, 0.0))}
    if reference_delay_s is None:
        return result
    slice_ = analog(params)
    ints = np.asarray(params["ctl_int_v"], dtype=float)

    def sampling(int_v):
        control = integrator_to_control(params, int_v)
        return (reference_delay_s + params["clk_slicer_delay_s"][1] + params["slicer_aperture_s"][1]
                + control_delay(params, control) - control_delay(params, params["clk_control_v"]))

    def error(int_v):
        phase = locked_phase_ui(params, pd_trim, leak_current(params, int_v))
        actual = (sampling(int_v) - t_start_s - slice_.centre) / UI
        return (actual - phase + 0.5) % 1.0 - 0.5

    grid = np.linspace(ints[0], ints[-1], 801)
    values = np.array([error(v) for v in grid])
    roots = []
    for k in range(len(grid) - 1):
        a, b = values[k], values[k + 1]
        if a == 0:
            roots.append(grid[k])
        elif a * b < 0 and abs(a - b) < 0.5:
            roots.append(brentq(error, grid[k], grid[k + 1], xtol=1e-7))
    if not roots:
        raise ValueError("no lock within the integrator's range")
    int_v = min(roots, key=abs)
    control = integrator_to_control(params, int_v)
    delay = sampling(int_v) - t_start_s
    result.update(int_v=float(int_v), control_v=control,
                  sampling_delay_s=float(slice_.centre + ((delay - slice_.centre) / UI + 0.5) % 1.0 * UI - UI / 2))
    return result


# EYE WIDTH
def eye_width_ui(params, jitter_rms, jitter_pp=0.0, ber=1e-12):
    slice_ = analog(params)
    return eye_width(slice_.table, params["ctle_noise_v_rms"], jitter_rms, ber, jitter_pp,
                     params["slicer_memory_v"])


# Imported last, because the plant's module uses the helpers above.
from klorx.model_plant import Plant  # noqa: E402,F401
