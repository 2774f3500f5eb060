import subprocess

import numpy as np
import pytest

from klorx import model_channel
from klorx.measure import read_wrdata
from klorx.model_channel import (SYMBOL_VOLTS, ChannelError, channel_sparameters, interpolate_response,
                                 pulse_from_spectrum, pulse_response, symbol_spectrum)

LOAD_R = 50.0           # ohm a side
LOAD_C = 100e-15        # F a side
POLE = 8e9              # Hz, first-order CTLE stand-in of the tests


def parallel_load(freqs):
    return 2 / (1 / LOAD_R + 2j * np.pi * freqs * LOAD_C)


@pytest.fixture(scope="module")
def sparameters():
    return channel_sparameters()


# TRANSIENT REFERENCE
def transient_pulse(tmp_path, ctle):
    """CTLE output in ngspice for one symbol of unit value, with an ideal first-order CTLE when asked."""
    ramp, ui = model_channel.RAMP, model_channel.UI
    points = [(0, 0), (ramp, 1), (ui, 1), (ui + ramp, 0)]

    def pwl(sign):
        return "pwl(" + " ".join(f"{t:g} {sign * v * SYMBOL_VOLTS / 2 + 0.0:g}" for t, v in points) + ")"

    filter_lines = []
    probe = "v(rxp,rxn)"
    if ctle:
        filter_lines = ["e1 f 0 rxp rxn 1", "rf f out 1k", f"cf out 0 {1 / (2 * np.pi * 1e3 * POLE):g}"]
        probe = "v(out)"
    deck = "\n".join([
        "model test: channel pulse in transient",
        f".include {model_channel.CHANNEL}",
        f"vsp sp 0 {pwl(1)}", f"vsn sn 0 {pwl(-1)}",
        "rsp sp txp 50", "rsn sn txn 50",
        "xchannel txp txn rxp rxn channel",
        f"rlp rxp 0 {LOAD_R:g}", f"rln rxn 0 {LOAD_R:g}",
        f"clp rxp 0 {LOAD_C:g}", f"cln rxn 0 {LOAD_C:g}",
        *filter_lines,
        ".control", "tran 0.25p 2.5n 0 0.25p", f"wrdata pulse.txt {probe}", "quit", ".endc", ".end", "",
    ])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "pulse.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    return read_wrdata(tmp_path / "pulse.txt", ["v"])


@pytest.mark.parametrize("ctle", [False, True])
def test_pulse_matches_transient(tmp_path, sparameters, ctle):
    freqs = sparameters[0]
    h_ctle = 1 / (1 + 1j * freqs / POLE) if ctle else np.ones(len(freqs))
    t_model, v_model = pulse_response(parallel_load(freqs), h_ctle, sparameters)
    t_tran, data = transient_pulse(tmp_path, ctle)
    v_tran = data["v"]

    peak = v_tran.max()
    assert v_model.max() == pytest.approx(peak, rel=0.03)
    assert abs(t_model[np.argmax(v_model)] - t_tran[np.argmax(v_tran)]) < 3e-12
    shape = np.abs(np.interp(t_tran, t_model, v_model) - v_tran).max()
    assert shape < 0.02 * peak


def test_first_order_ctle_lowers_and_delays_the_peak(sparameters):
    freqs = sparameters[0]
    load = parallel_load(freqs)
    t, flat = pulse_response(load, np.ones(len(freqs)), sparameters)
    _, filtered = pulse_response(load, 1 / (1 + 1j * freqs / POLE), sparameters)
    assert filtered.max() < 0.97 * flat.max()
    assert t[np.argmax(filtered)] > t[np.argmax(flat)]
    # DC is untouched, so the areas agree
    assert np.sum(filtered) == pytest.approx(np.sum(flat), rel=1e-2)


# KNOWN TRANSFERS
def test_pure_delay_shifts_the_pulse(sparameters):
    freqs = sparameters[0]
    load = parallel_load(freqs)
    delay = 20e-12
    table_freqs = np.geomspace(10e6, 40e9, 80)
    h_table = np.exp(-2j * np.pi * table_freqs * delay)
    h_delay = interpolate_response(freqs, table_freqs, h_table, "delay")
    t, plain = pulse_response(load, np.ones(len(freqs)), sparameters)
    _, delayed = pulse_response(load, h_delay, sparameters)
    shift = int(round(delay / (t[1] - t[0])))
    assert np.abs(delayed[shift:3000] - plain[:3000 - shift]).max() < 0.01 * plain.max()
    assert t[np.argmax(delayed)] - t[np.argmax(plain)] == pytest.approx(delay, abs=1e-12)


def test_symbol_spectrum_is_the_transmitter_symbol():
    # 1.6 Vppd open circuit spans six symbol units, ramps start at 0 and at one UI
    freqs = np.arange(1, 2401) * 50e6
    t, v = pulse_from_spectrum(freqs, symbol_spectrum(freqs))
    assert SYMBOL_VOLTS == pytest.approx(1.6 / 6)
    assert np.interp(62.5e-12, t, v) == pytest.approx(SYMBOL_VOLTS, rel=0.02)
    assert abs(np.interp(300e-12, t, v)) < 0.02 * SYMBOL_VOLTS
    assert np.sum(v) * (t[1] - t[0]) == pytest.approx(SYMBOL_VOLTS * 100e-12, rel=0.005)
    half = t[:400][np.diff(np.sign(v[:401] - SYMBOL_VOLTS / 2)) != 0]
    assert half == pytest.approx([12.5e-12, 112.5e-12], abs=2e-12)


def test_channel_loss_at_5ghz(sparameters):
    freqs, _, s21, s12, _ = sparameters
    index = np.argmin(np.abs(freqs - 5e9))
    assert 20 * np.log10(abs(s21[index])) == pytest.approx(-7.0, abs=0.3)
    assert np.allclose(s21, s12, atol=1e-6)


# GARBLED INPUT
@pytest.mark.parametrize("table_freqs, values", [
    ([1e9, 2e9, 3e9], [1, 1, 1]),
    ([1e9, 5e9, 2e9, 40e9], [1, 1, 1, 1]),
    ([1e9, 2e9, 5e9, 10e9], [1, 1, 1, 1]),
    ([1e9, 2e9, 5e9, 40e9], [1, np.nan, 1, 1]),
    ([1e9, 2e9, 5e9, 40e9], [1, 1, 1]),
])
def test_bad_tables_fail(table_freqs, values):
    with pytest.raises(ValueError):
        interpolate_response(np.arange(1, 100) * 1e8, table_freqs, values, "test")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ChannelError):
        channel_sparameters(str(tmp_path / "none.spice"))


def test_uneven_grid_fails():
    with pytest.raises(ValueError):
        pulse_from_spectrum(np.array([1e9, 2e9, 4e9]), np.ones(3, complex))


def test_load_on_another_grid_fails(sparameters):
    with pytest.raises(ValueError):
        model_channel.load_transfer(sparameters, np.ones(10))
