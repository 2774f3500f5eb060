import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from klorx.measure import read_wrdata  # noqa: E402

NETLIST = HERE / "channel.spice"
PULSE_WIDTH = 100e-12
PULSE_RAMP = 25e-12
PULSE_START = 50e-12

# Ports of 50 ohm a side, 1 V differential at the open-circuit source.
PORTS = """Vsp sp 0 DC 0.5 AC 0.5 {pulse_p}
Vsn sn 0 DC -0.5 AC 0.5 180 {pulse_n}
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn channel
Rlp rxp 0 50
Rln rxn 0 50
"""


def run_ngspice(deck, folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    return log


def differential_ac(step, stop, netlist=NETLIST):
    """SDD21 and SDD11 from the netlist on a linear grid, and the DC transfer.

    Returns (freqs, sdd21, sdd11, dc_gain), dc_gain being the differential
    load voltage per volt of open-circuit source.
    """
    points = int(round(stop / step))
    deck = "\n".join([
        "klorx channel AC",
        f".include {netlist}",
        PORTS.format(pulse_p="", pulse_n=""),
        ".control",
        "op",
        "let dc_gain = v(rxp) - v(rxn)",
        "print dc_gain",
        f"ac lin {points} {step:g} {points * step:g}",
        "let dd21 = 2 * (v(rxp) - v(rxn))",
        "let dd11 = 2 * (v(txp) - v(txn)) - 1",
        "wrdata ac.txt real(dd21) imag(dd21) real(dd11) imag(dd11)",
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory() as folder:
        log = run_ngspice(deck, folder)
        freqs, data = read_wrdata(Path(folder) / "ac.txt", ["r21", "i21", "r11", "i11"])
    dc_gain = float(log.split("dc_gain = ")[1].split()[0])
    return (freqs, data["r21"] + 1j * data["i21"], data["r11"] + 1j * data["i11"], dc_gain)


def pulse_points():
    t0, ramp, width = PULSE_START, PULSE_RAMP, PULSE_WIDTH
    return [(0, 0), (t0, 0), (t0 + ramp, 1), (t0 + width, 1), (t0 + width + ramp, 0)]


def pulse_transient(stop, step=0.25e-12, netlist=NETLIST):
    """Differential load voltage for one 1 V pulse, 100 ps wide at half height."""
    def pwl(sign):
        return "PWL(" + " ".join(f"{t:g} {sign * v / 2 + 0.0:g}" for t, v in pulse_points()) + ")"

    ports = PORTS.replace("DC 0.5 AC 0.5", "DC 0").replace("DC -0.5 AC 0.5 180", "DC 0")
    deck = "\n".join([
        "klorx channel pulse response",
        f".include {netlist}",
        ports.format(pulse_p=pwl(1), pulse_n=pwl(-1)),
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let vd = v(rxp) - v(rxn)",
        "wrdata tran.txt vd",
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(deck, folder)
        t, data = read_wrdata(Path(folder) / "tran.txt", ["vd"])
    return t, data["vd"]


def pulse_spectrum(freqs):
    """Fourier transform of the 1 V trapezoid of pulse_points."""
    t0, ramp, width = PULSE_START, PULSE_RAMP, PULSE_WIDTH
    centre = t0 + (width + ramp) / 2
    return width * np.sinc(freqs * width) * np.sinc(freqs * ramp) * np.exp(-2j * np.pi * freqs * centre)


def predicted_pulse(freqs, sdd21, dc_gain, step=0.25e-12):
    """Load voltage from an inverse FFT of S21 on a grid starting at one step.

    S21 with 50 ohm ports is twice the load voltage per volt of open-circuit
    source, so the transfer is sdd21 / 2.
    """
    df = freqs[0]
    if not np.allclose(freqs, df * np.arange(1, len(freqs) + 1), rtol=1e-6):
        raise ValueError("need a linear grid from one step")
    transfer = np.concatenate(([dc_gain], sdd21 / 2))
    grid = df * np.arange(len(transfer))
    n = int(round(1 / (df * step)))
    spectrum = transfer * pulse_spectrum(grid)
    v = np.fft.irfft(spectrum, n=n) / step
    return np.arange(n) * step, v
