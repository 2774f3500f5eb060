import subprocess
import tempfile
from pathlib import Path

import numpy as np

from klorx.deck import ROOT
from klorx.txsource import OPEN_VPPD, RAMP, UI

CHANNEL = ROOT / "channel/channel.spice"
REFERENCE_Z = 100.0     # ohm differential, the ports of the S-parameter run
FREQ_STEP = 50e6        # sets a 20 ns window, long enough for every reflection
FREQ_STOP = 60e9
TIME_STEP = 0.5e-12
SYMBOL_VOLTS = OPEN_VPPD / 6    # open-circuit differential step of one symbol unit


class ChannelError(RuntimeError):
    pass


# CHANNEL S-PARAMETERS
def _ac_deck(netlist, step, points, drive):
    """AC of the channel driven from one end through 50 ohm a side, the other end in 50 ohm a side."""
    near, far = ("tx", "rx") if drive == "forward" else ("rx", "tx")
    return "\n".join([
        f"klorx model: channel driven from the {near} end",
        f".include {netlist}",
        "vsp sp 0 dc 0 ac 0.5",
        "vsn sn 0 dc 0 ac 0.5 180",
        f"rsp sp {near}p 50", f"rsn sn {near}n 50",
        f"rlp {far}p 0 50", f"rln {far}n 0 50",
        "xchannel txp txn rxp rxn channel",
        ".control",
        "set wr_singlescale",
        f"ac lin {points} {step:g} {points * step:g}",
        f"let reflected = 2 * (v({near}p) - v({near}n)) - 1",
        f"let through = 2 * (v({far}p) - v({far}n))",
        f"wrdata {drive}.txt real(reflected) imag(reflected) real(through) imag(through)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def _read_pairs(path, names):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + 2 * len(names):
            raise ChannelError(f"{path}:{number}: {len(fields)} columns")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ChannelError(f"{path}: no data")
    table = np.array(rows)
    values = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}
    return table[:, 0], values


_CACHE = {}


def channel_sparameters(netlist=str(CHANNEL), step=FREQ_STEP, stop=FREQ_STOP, run_dir=None):
    """SDD11, SDD21, SDD12 and SDD22 of the channel netlist on a linear grid from one step.

    The two AC decks run in run_dir, or in a temporary folder, once a process.
    """
    key = (str(netlist), step, stop)
    if key not in _CACHE:
        if run_dir is None:
            with tempfile.TemporaryDirectory() as folder:
                _CACHE[key] = _run_channel(netlist, step, stop, Path(folder))
        else:
            folder = Path(run_dir) / "channel_ac"
            folder.mkdir(parents=True, exist_ok=True)
            _CACHE[key] = _run_channel(netlist, step, stop, folder)
    return _CACHE[key]


def _run_channel(netlist, step, stop, folder):
    points = int(round(stop / step))
    results = {}
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for drive in ("forward", "reverse"):
        (folder / f"{drive}.sp").write_text(_ac_deck(netlist, step, points, drive))
        result = subprocess.run(["ngspice", "-b", f"{drive}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
        log = result.stdout + result.stderr
        (folder / f"{drive}.log").write_text(log)
        if result.returncode != 0 or "error" in log.lower():
            raise ChannelError(f"ngspice failed on the channel AC:\n{log[-1500:]}")
        results[drive] = _read_pairs(folder / f"{drive}.txt", ["reflected", "through"])
    freqs, forward = results["forward"]
    freqs_back, reverse = results["reverse"]
    if len(freqs) != points or not np.allclose(freqs, freqs_back):
        raise ChannelError("channel AC: frequency grids disagree")
    return (freqs, forward["reflected"], forward["through"], reverse["through"], reverse["reflected"])


# TRANSFER FROM THE OPEN-CIRCUIT SOURCE TO THE PADS
def load_transfer(sparameters, load_z, source_z=REFERENCE_Z):
    """Differential pad voltage per volt of open-circuit source.

    load_z is the receiver's differential input impedance on the same grid. The
    transmitter's DC blocks (10 nF, a 160 kHz corner) are left out, because the
    window of the pulse response is far shorter than their time constant.
    """
    _, s11, s21, s12, s22 = sparameters
    load_z = np.asarray(load_z, dtype=complex)
    if load_z.shape != s21.shape:
        raise ValueError("load impedance and S-parameters must share one grid")
    gamma_s = (source_z - REFERENCE_Z) / (source_z + REFERENCE_Z)
    gamma_l = (load_z - REFERENCE_Z) / (load_z + REFERENCE_Z)
    denominator = (1 - s11 * gamma_s) * (1 - s22 * gamma_l) - s12 * s21 * gamma_s * gamma_l
    return s21 * (1 + gamma_l) * (1 - gamma_s) / (2 * denominator)


def symbol_spectrum(freqs, ui=UI, ramp=RAMP):
    """Spectrum of one transmitter symbol of unit value: ramps start at 0 and at one UI."""
    centre = (ui + ramp) / 2
    return SYMBOL_VOLTS * ui * np.sinc(freqs * ui) * np.sinc(freqs * ramp) * np.exp(-2j * np.pi * freqs * centre)


def pulse_from_spectrum(freqs, spectrum, step=TIME_STEP):
    """Inverse FFT of a spectrum on a linear grid from one step; the DC value is taken from the first bin."""
    df = freqs[0]
    if not np.allclose(freqs, df * np.arange(1, len(freqs) + 1), rtol=1e-6):
        raise ValueError("need a linear frequency grid from one step")
    full = np.concatenate(([spectrum[0].real], spectrum))
    count = int(round(1 / (df * step)))
    if count < 2 * len(full):
        raise ValueError("time step too coarse for the frequency grid")
    values = np.fft.irfft(full, n=count) / step
    return np.arange(count) * step, values


def interpolate_response(freqs, table_freqs, table_values, name):
    """A block's complex response on the model's grid, tapered to zero above its table."""
    table_freqs = np.asarray(table_freqs, dtype=float)
    table_values = np.asarray(table_values, dtype=complex)
    if table_freqs.ndim != 1 or table_freqs.shape != table_values.shape or len(table_freqs) < 4:
        raise ValueError(f"{name}: need matching frequency and value lists of four or more points")
    if np.any(np.diff(table_freqs) <= 0):
        raise ValueError(f"{name}: frequencies must rise")
    if not np.all(np.isfinite(table_values)):
        raise ValueError(f"{name}: non-finite value")
    if table_freqs[-1] < 20e9:
        raise ValueError(f"{name}: the table must reach 20 GHz")

    # magnitude and unwrapped phase are interpolated apart, so a delay stays a delay
    magnitude = np.interp(freqs, table_freqs, np.abs(table_values))
    phase = np.unwrap(np.angle(table_values))
    slope = (phase[-1] - phase[-2]) / (table_freqs[-1] - table_freqs[-2])
    angle = np.where(freqs <= table_freqs[-1], np.interp(freqs, table_freqs, phase),
                     phase[-1] + slope * (freqs - table_freqs[-1]))

    # Above the table's top the response is rolled off by a raised cosine that ends at
    # the grid's top or an octave up. The transmitter ramps and the channel leave under
    # 1 % of the pulse energy there.
    top = table_freqs[-1]
    end = min(2 * top, freqs[-1])
    if end > top:
        share = np.clip((freqs - top) / (end - top), 0, 1)
        taper = 0.5 + 0.5 * np.cos(np.pi * share)
    else:
        taper = np.ones(len(freqs))
    return magnitude * taper * np.exp(1j * angle)


def pulse_response(load_z, ctle_h, sparameters=None, step=TIME_STEP):
    """CTLE output for one symbol of unit value (t from the start of its ramp at the transmitter)."""
    sparameters = sparameters or channel_sparameters()
    freqs = sparameters[0]
    spectrum = symbol_spectrum(freqs) * load_transfer(sparameters, load_z) * ctle_h
    return pulse_from_spectrum(freqs, spectrum, step)
