from pathlib import Path

import numpy as np
import pytest

from klorx import pulse_fit
from klorx.pulse_fit import (PRE, T_START, UI, analyse, crossing_phase, fit_cursors, pulse_peak, sent_symbols,
                             smallest_eyes, transmitter_lines, wrap)

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.1e-12


def bump(tau, centre, width):
    return np.exp(-((tau - centre) / width) ** 2)


def main_lobe(tau):
    """A pulse peaking near 660 ps with a negative first post-cursor."""
    return 0.1 * bump(tau, 660e-12, 45e-12) - 0.03 * bump(tau, 780e-12, 40e-12)


def waveform(pulse, symbols=None, scale=1.0):
    symbols = sent_symbols() if symbols is None else np.asarray(symbols)
    t = np.arange(T_START - 1e-9, T_START + (len(symbols) + 12) * UI, GRID)
    v = np.zeros_like(t)
    for k, symbol in enumerate(symbols):
        v += symbol * pulse(t - T_START - k * UI)
    return t, scale * v


def true_peak(pulse):
    tau = np.arange(0.3e-9, 1.3e-9, GRID)
    return tau[int(np.argmax(pulse(tau)))]


# CURSOR FIT
def test_cursors_of_a_known_pulse():
    t, v = waveform(main_lobe)
    delays = np.array([600e-12, 660e-12, 700e-12])
    cursors, offsets = fit_cursors(t, v, sent_symbols(), T_START, delays)
    for row, delay in zip(cursors, delays):
        expected = main_lobe(delay + UI * np.arange(-PRE, 6))
        assert np.allclose(row, expected, atol=2e-5)
    assert np.allclose(offsets, 0, atol=1e-5)


def test_peak_and_post_cursor_sign():
    peak = true_peak(main_lobe)
    result = analyse(*waveform(main_lobe), sent_symbols(), T_START)
    assert result["peak_delay_ps"] == pytest.approx(peak * 1e12, abs=0.5)
    assert result["main_mv"] == pytest.approx(main_lobe(peak) * 1e3, rel=0.01)
    assert result["h1_mv"] == pytest.approx(main_lobe(peak + UI) * 1e3, rel=0.02)
    assert result["h1_mv"] < 0

    def under_equalised(tau):
        return 0.1 * bump(tau, 660e-12, 45e-12) + 0.03 * bump(tau, 780e-12, 40e-12)

    assert analyse(*waveform(under_equalised), sent_symbols(), T_START)["h1_mv"] > 0


def test_twice_the_signal_twice_the_cursors():
    one = analyse(*waveform(main_lobe), sent_symbols(), T_START)
    two = analyse(*waveform(main_lobe, scale=2.0), sent_symbols(), T_START)
    assert two["main_mv"] == pytest.approx(2 * one["main_mv"], rel=1e-6)
    assert two["eye_mv"] == pytest.approx(2 * one["eye_mv"], rel=1e-6)
    assert two["peak_delay_ps"] == one["peak_delay_ps"]


@pytest.mark.parametrize("first, second", [(0.1, 0.06), (0.06, 0.1)])
def test_peak_is_the_larger_lobe_in_either_order(first, second):
    delays = np.arange(0.3e-9, 1.3e-9, 1e-12)
    main = first * bump(delays, 500e-12, 30e-12) + second * bump(delays, 900e-12, 30e-12)
    expected = 500e-12 if first > second else 900e-12
    assert delays[pulse_peak(delays, main)] == pytest.approx(expected, abs=1e-12)


def test_peak_at_the_scan_edge_is_refused():
    delays = np.arange(0.3e-9, 0.5e-9, 1e-12)
    with pytest.raises(ValueError):
        pulse_peak(delays, bump(delays, 0.6e-9, 50e-12))


# EYE AND CROSSINGS
def test_eye_centre_before_the_peak_when_over_equalised():
    result = analyse(*waveform(main_lobe), sent_symbols(), T_START)
    assert result["eye_to_peak_ps"] < -2
    assert result["eye_mv"] > result["peak_eye_mv"]


def test_nyquist_pulse_centres_everything_on_its_peak():
    def nyquist(tau):
        inside = np.abs(tau - 660e-12) < UI
        return np.where(inside, 0.05 * (1 + np.cos(np.pi * (tau - 660e-12) / UI)), 0.0)

    result = analyse(*waveform(nyquist), sent_symbols(), T_START)
    assert result["peak_delay_ps"] == pytest.approx(660, abs=0.5)
    assert result["h1_mv"] == pytest.approx(0, abs=0.05)
    assert result["eye_to_peak_ps"] == pytest.approx(0, abs=0.5)
    assert result["eye_to_crossings_ps"] == pytest.approx(0, abs=2)
    assert result["eye_mv"] == pytest.approx(200, rel=0.01)
    assert result["crossings_eye_mv"] == pytest.approx(result["eye_mv"], rel=0.02)


def test_crossing_phase_of_shifted_edges():
    # Two levels only, so every crossing lies mid-ramp.
    symbols = np.where(sent_symbols() > 0, 1, -1)
    for shift in (20e-12, 70e-12):
        t, v = waveform(lambda tau: np.clip((tau - shift) / 20e-12 + 0.5, 0, 1)
                        - np.clip((tau - shift - UI) / 20e-12 + 0.5, 0, 1), symbols)
        keep = t < T_START + 46 * UI
        assert crossing_phase(t[keep], v[keep], T_START) == pytest.approx(shift, abs=0.3e-12)


def test_wrap():
    assert wrap(70e-12) == pytest.approx(-30e-12)
    assert wrap(-70e-12) == pytest.approx(30e-12)
    assert wrap(20e-12) == pytest.approx(20e-12)


def test_smallest_eye_picks_the_worst_eye():
    symbols = np.array([-3, -1, 1, 3] * 12)
    levels = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}
    for uneven in ({-3: -0.34, 3: 0.3}, {-3: -0.3, 3: 0.26}):
        local = {**levels, **uneven}
        t = np.arange(T_START - 1e-9, T_START + 49 * UI, GRID)
        index = np.clip(((t - T_START) // UI).astype(int), 0, len(symbols) - 1)
        v = np.array([local[s] for s in symbols])[index]
        height = smallest_eyes(t, v, symbols, T_START, [50e-12])[0]
        assert height == pytest.approx(min(local[-1] - local[-3], local[3] - local[1], 0.2))


# BAD INPUT
def test_too_few_symbols():
    t, v = waveform(main_lobe)
    with pytest.raises(ValueError):
        fit_cursors(t, v, sent_symbols()[:20], T_START, [660e-12])


def test_symbols_that_cannot_separate_cursors():
    symbols = np.full(48, 3)
    t, v = waveform(main_lobe, symbols)
    with pytest.raises(ValueError):
        fit_cursors(t, v, symbols, T_START, [660e-12])


def test_short_waveform():
    t, v = waveform(main_lobe)
    keep = t < T_START + 10 * UI
    with pytest.raises(ValueError):
        analyse(t[keep], v[keep], sent_symbols(), T_START)


def test_flat_waveform_has_no_crossings():
    t = np.arange(T_START, T_START + 6e-9, GRID)
    with pytest.raises(ValueError):
        crossing_phase(t, np.full_like(t, 0.1), T_START)


def test_main_fails_on_missing_and_garbled_output(tmp_path, capsys):
    assert pulse_fit.main([str(tmp_path)]) == 1
    (tmp_path / "fe_pulse.dat").write_text("0 0.1 0 0.2\n1e-12 nan 1e-12 0.3\n")
    assert pulse_fit.main([str(tmp_path)]) == 1
    (tmp_path / "fe_pulse.dat").write_text("0 0.1\n1e-12 0.2 1e-12\n")
    assert pulse_fit.main([str(tmp_path)]) == 1


def test_main_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pulse_fit.main([]) == 2


def test_main_prints_figures(tmp_path, capsys):
    t, v = waveform(main_lobe)
    rows = np.column_stack([t, v])
    np.savetxt(tmp_path / "fe_pulse.dat", rows)
    assert pulse_fit.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["symbols"]) == 48
    assert float(printed["h1_mv"]) < 0


# THE DECK
def test_deck_carries_the_generator_output():
    deck = (ROOT / "bench/fe_pulse.sp").read_text()
    assert transmitter_lines() in deck

