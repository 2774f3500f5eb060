import numpy as np
import pytest

from klorx.model_eye import UI, PatternTable, eye_width, prbs_period, q_factor, smallest_eye, waveform

STEP = 0.5e-12
MAIN = 0.1              # V per symbol unit


def trapezoid(post=0.0, length=4e-9):
    """Flat from 220 to 300 ps with 20 ps linear edges, and an optional first post-cursor as a copy one UI later."""
    t = np.arange(0, length, STEP)
    h = MAIN * np.interp(t, [0, 200e-12, 220e-12, 300e-12, 320e-12, 1], [0, 0, 1, 1, 0, 0])
    h += post * np.interp(t - UI, [0, 200e-12, 220e-12, 300e-12, 320e-12, 1], [0, 0, 1, 1, 0, 0])
    return t, h


# PATTERN TABLE
def test_flat_pulse_opens_every_eye_fully():
    table = PatternTable(*trapezoid())
    centre, eye = table.centre()
    assert eye == pytest.approx(2 * MAIN, rel=1e-6)
    assert 220e-12 <= centre <= 300e-12
    assert table.value(5, 260e-12) == pytest.approx(MAIN * table.symbols[5])


def test_post_cursor_closes_by_six_of_itself():
    post = 0.01
    for sign in (1, -1):
        table = PatternTable(*trapezoid(sign * post))
        middle = np.argmin(np.abs(table.delays - 260e-12))
        assert table.heights()[:, middle].min() == pytest.approx(2 * MAIN - 6 * post, rel=1e-6)


def test_smallest_of_three_eyes_in_either_order():
    for level, eye_index in ((3, 2), (-3, 0)):
        table = PatternTable(*trapezoid())
        # pull one outer level toward the middle, so its own eye is the smallest
        table.values[table.symbols == level] *= 0.8
        heights = table.heights()
        centre, eye = table.centre()
        middle = np.argmin(np.abs(table.delays - centre))
        assert np.argmin(heights[:, middle]) == eye_index
        assert eye == pytest.approx(2 * MAIN - 0.6 * MAIN, rel=1e-6)


def test_previous_sides_follow_the_symbol_before():
    table = PatternTable(*trapezoid())
    sides = table.previous_sides()
    symbols = table.symbols
    for n in range(len(symbols)):
        before = symbols[n - 1]
        assert list(sides[:, n]) == [1 if before > boundary else -1 for boundary in (-2, 0, 2)]


def test_memory_closes_each_eye_by_twice_itself():
    table = PatternTable(*trapezoid())
    middle = np.argmin(np.abs(table.delays - 260e-12))
    memory = (0.004, 0.011, 0.0)
    assert table.heights(memory)[:, middle] == pytest.approx(2 * MAIN - 2 * np.array(memory), rel=1e-6)
    assert np.array_equal(table.heights((0.0, 0.0, 0.0)), table.heights())
    assert table.centre(memory)[1] == pytest.approx(2 * MAIN - 0.022, rel=1e-6)


def test_memory_toward_the_post_cursor_side_adds_to_it():
    # a post-cursor of the previous symbol's sign and a memory act alike on the middle eye
    post = 0.01
    table = PatternTable(*trapezoid(post))
    middle = np.argmin(np.abs(table.delays - 260e-12))
    assert table.heights((0.0, 0.003, 0.0))[1, middle] == pytest.approx(2 * MAIN - 6 * post - 0.006, rel=1e-6)


def test_crossings_follow_the_levels():
    table = PatternTable(*trapezoid())
    centre, _ = table.centre()
    crossings = table.crossings(centre)
    symbols = table.symbols
    for n in range(len(symbols)):
        before, after = symbols[n - 1], symbols[n]
        if np.sign(before) == np.sign(after):
            assert np.isnan(crossings[n])
        else:
            share = before / (before - after)
            assert crossings[n] == pytest.approx(200e-12 + 20e-12 * share, abs=0.1e-12)
    assert np.nanmax(crossings) - np.nanmin(crossings) == pytest.approx(10e-12, abs=0.2e-12)


def test_prbs_period_repeats():
    symbols = prbs_period()
    assert len(symbols) == 127
    assert set(symbols) == {-3, -1, 1, 3}


# ANY SYMBOL STREAM
def test_waveform_and_smallest_eye_of_a_stream():
    t, h = trapezoid()
    symbols = prbs_period()[:60]
    times = 260e-12 + UI * np.arange(4, 56)
    assert np.allclose(waveform(t, h, symbols, times), MAIN * symbols[4:56])
    assert smallest_eye(t, h, symbols, times, 260e-12) == pytest.approx(2 * MAIN)
    # sampled inside the rising edge the eye is smaller
    assert smallest_eye(t, h, symbols, times - 50e-12, 260e-12) < 2 * MAIN


@pytest.mark.parametrize("times", [np.arange(10) * UI + 260e-12, np.arange(100) * UI + 260e-12])
def test_stream_outside_the_symbols_fails(times):
    t, h = trapezoid()
    with pytest.raises(ValueError):
        smallest_eye(t, h, prbs_period()[:60], times, 260e-12)


# EYE WIDTH
def test_eye_width_of_the_trapezoid():
    # Two eyes open once 3/4 of the 20 ps edge has passed, at 215 ps, and close a quarter into the next edge.
    table = PatternTable(*trapezoid())
    assert eye_width(table, 0.0, 0.0) == pytest.approx(0.90, abs=0.005)
    assert eye_width(table, 0.0, 1e-12) == pytest.approx(0.90 - 2 * q_factor(1e-12) * 0.01, abs=0.005)
    # noise must lift the opening by 2 Q sigma, 0.35 ps later on each side
    assert eye_width(table, 1e-3, 0.0) == pytest.approx(0.90 - 2 * 0.0035, abs=0.003)
    assert eye_width(table, 0.02, 0.0) == 0.0
    assert eye_width(table, 0.0, 0.0, jitter_pp=5e-12) == pytest.approx(0.85, abs=0.005)
    with pytest.raises(ValueError):
        eye_width(table, 0.0, -1e-12)


def test_memory_narrows_the_eye_as_noise_of_its_size_over_q():
    # both close the smallest eye by the same voltage at every delay
    table = PatternTable(*trapezoid())
    q = q_factor(1e-12)
    assert eye_width(table, 0.0, 0.0, memory=(0.0, q * 1e-3, 0.0)) == pytest.approx(eye_width(table, 1e-3, 0.0),
                                                                                  abs=1e-9)
    assert eye_width(table, 0.0, 0.0, memory=(0.0, 0.0, 0.0)) == eye_width(table, 0.0, 0.0)
    assert eye_width(table, 0.0, 0.0, memory=(MAIN, 0.0, 0.0)) == 0.0


def test_q_factor():
    assert q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    with pytest.raises(ValueError):
        q_factor(0.0)


# GARBLED INPUT
@pytest.mark.parametrize("change", ["nan", "uneven", "late", "short", "zero"])
def test_bad_pulse_fails(change):
    t, h = trapezoid()
    if change == "nan":
        h[10] = np.nan
    elif change == "uneven":
        t = t.copy()
        t[5] += 0.1e-12
    elif change == "late":
        t = t + STEP
    elif change == "short":
        t, h = t[:700], h[:700]
    else:
        h = np.zeros_like(h)
    with pytest.raises(ValueError):
        PatternTable(t, h)


def test_bad_symbols_fail():
    t, h = trapezoid()
    with pytest.raises(ValueError):
        PatternTable(t, h, symbols=[1, 2, -1, -3])
