import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))

import gen_channel  # noqa: E402
import sim_channel  # noqa: E402
from klorx.measure import read_wrdata, sample  # noqa: E402
from klorx.txsource import tx_netlist  # noqa: E402

STEP = 25e6


@pytest.fixture(scope="module")
def ac():
    return sim_channel.differential_ac(STEP, 60e9)


# NETLIST
def test_netlist_matches_generator():
    text = gen_channel.netlist(gen_channel.tuned_ladder())
    assert gen_channel.NETLIST.read_text() == text


# LOSS
def test_sdd21_at_5ghz(ac):
    freqs, sdd21, _, _ = ac
    index = np.argmin(abs(freqs - 5e9))
    assert freqs[index] == pytest.approx(5e9)
    assert 20 * np.log10(abs(sdd21[index])) == pytest.approx(-7.0, abs=0.5)


def test_generator_model_agrees_with_netlist(ac):
    freqs, sdd21, sdd11, _ = ac
    pick = [3, 39, 199, 399, 799]
    network = gen_channel.mixed_mode(freqs[pick], gen_channel.tuned_ladder())
    assert np.allclose(network.s[:, 1, 0], sdd21[pick], atol=2e-3)
    assert np.allclose(network.s[:, 0, 0], sdd11[pick], atol=2e-3)


# PULSE RESPONSE
def test_pulse_response_matches_inverse_fft(ac):
    freqs, sdd21, _, dc_gain = ac
    t_fft, v_fft = sim_channel.predicted_pulse(freqs, sdd21, dc_gain)
    t_tran, v_tran = sim_channel.pulse_transient(3e-9)

    peak_fft = v_fft[t_fft < 3e-9].max()
    peak_tran = v_tran.max()
    assert peak_tran == pytest.approx(peak_fft, rel=0.05)
    assert abs(t_tran[np.argmax(v_tran)] - t_fft[np.argmax(v_fft)]) < 5e-12

    shape_error = np.abs(v_tran - np.interp(t_tran, t_fft, v_fft)).max()
    assert shape_error < 0.01 * peak_fft


# BENCH TRANSMITTER
def test_tx_levels_into_100_ohm(tmp_path):
    symbols = [3, 3, -1, -3, 1, 1]
    deck = "\n".join([
        "klorx bench transmitter levels",
        tx_netlist(symbols, "outp", "outn", 100e-12),
        "Rlp outp 0 50",
        "Rln outn 0 50",
        ".control",
        "tran 1p 800p 0 1p",
        "let vd = v(outp) - v(outn)",
        "wrdata tx.txt vd",
        ".endc",
        ".end",
        "",
    ])
    sim_channel.run_ngspice(deck, tmp_path)
    t, data = read_wrdata(tmp_path / "tx.txt", ["vd"])

    # ramps start at 100 ps + k UI and last 25 ps, so sample late in each UI
    times = 100e-12 + 100e-12 * np.arange(len(symbols)) + 80e-12
    expected = np.array(symbols) / 3 * 0.4
    assert np.allclose(sample(t, data["vd"], times), expected, atol=2e-3)
    assert abs(sample(t, data["vd"], [50e-12])[0]) < 1e-6
