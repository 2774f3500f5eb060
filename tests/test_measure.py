import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from klorx.measure import (compare_words, crossing_times, energy_pj_per_bit, eye_heights,  # noqa: E402
                           read_wrdata, sample, time_average)
from klorx.prbs import gray_symbols, msb_lsb, prbs7  # noqa: E402


# READ_WRDATA
def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


def test_read_wrdata_pairs(tmp_path):
    path = write(tmp_path, " 0.0 1.5 0.0 -2\n 1e-12 2.5 1e-12 -3\n")
    t, data = read_wrdata(path, ["a", "b"])
    assert np.allclose(t, [0, 1e-12])
    assert np.allclose(data["a"], [1.5, 2.5])
    assert np.allclose(data["b"], [-2, -3])


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1 1 1\n",          # short row
    "0 1 0 2\n1 x 1 3\n",        # not a number
    "0 1 0 2 0 3\n1 1 1 2 1 3\n",  # three vectors, two named
    "0 1 0 2\n1 1 2 3\n",        # scales disagree
    "",                          # empty
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.txt", ["a"])


# CROSSINGS AND SAMPLES
PERIOD = 100e-12


def sine():
    t = np.linspace(0, 3 * PERIOD, 3001)
    return t, np.sin(2 * np.pi * t / PERIOD)


def test_crossing_rising_and_falling():
    t, v = sine()
    rising = crossing_times(t, v, 0.5)
    falling = crossing_times(t, v, 0.5, rising=False)
    assert np.allclose(rising, PERIOD * (np.arange(3) + 1 / 12), atol=0.05e-12)
    assert np.allclose(falling, PERIOD * (np.arange(3) + 5 / 12), atol=0.05e-12)


def test_crossing_interpolates_between_points():
    assert np.allclose(crossing_times([0, 10], [-1, 3], 0), [2.5])
    assert len(crossing_times([0, 10], [-1, 3], 0, rising=False)) == 0


def test_sample_interpolates_and_refuses_outside():
    t = [0.0, 1.0, 3.0]
    v = [0.0, 2.0, -2.0]
    assert np.allclose(sample(t, v, [0.5, 2.0]), [1.0, 0.0])
    with pytest.raises(ValueError):
        sample(t, v, [3.5])


def test_waveform_checks():
    with pytest.raises(ValueError):
        crossing_times([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        sample([0, 1], [0, 1, 2], [0.5])


def test_time_average_on_uneven_steps():
    t = np.concatenate((np.linspace(0, 0.1, 1000), np.linspace(0.2, 1, 5)))
    v = t ** 2
    assert time_average(t, t, 0.0, 1.0) == pytest.approx(0.5, rel=1e-9)
    assert time_average(t, v, 0.0, 1.0) == pytest.approx(1 / 3, rel=0.02)
    with pytest.raises(ValueError):
        time_average(t, v, 0.5, 1.5)


# WORD COMPARISON
SENT = gray_symbols(prbs7(200))


def slots(symbols, offset, words):
    msb, lsb = msb_lsb(symbols)
    index = offset + np.arange(words * 8).reshape(words, 8)
    return [msb[index[:, k]] for k in range(8)], [lsb[index[:, k]] for k in range(8)]


def test_compare_finds_offset():
    msb, lsb = slots(SENT, 13, 6)
    assert compare_words(msb, lsb, SENT) == (0, 96, 13)


def test_compare_counts_errors():
    msb, lsb = slots(SENT, 13, 6)
    msb[2] = msb[2].copy()
    msb[2][1] ^= 1
    lsb[7] = lsb[7].copy()
    lsb[7][4] ^= 1
    lsb[0] = lsb[0].copy()
    lsb[0][0] ^= 1
    assert compare_words(msb, lsb, SENT) == (3, 96, 13)


def test_compare_whole_words_only():
    msb, lsb = slots(SENT, 40, 5)
    msb[3] = np.append(msb[3], 1)
    assert compare_words(msb, lsb, SENT) == (0, 80, 40)


def test_compare_catches_slot_order_and_swapped_bits():
    msb, lsb = slots(SENT, 13, 6)
    errors, _, _ = compare_words(msb[::-1], lsb[::-1], SENT)
    assert errors > 10
    errors, _, _ = compare_words(lsb, msb, SENT)
    assert errors > 10


def test_compare_rejects_bad_input():
    msb, lsb = slots(SENT, 0, 6)
    with pytest.raises(ValueError):
        compare_words(msb[:7], lsb, SENT)
    with pytest.raises(ValueError):
        compare_words(msb, lsb, SENT[:40])
    bad = [m.copy() for m in msb]
    bad[0][0] = 2
    with pytest.raises(ValueError):
        compare_words(bad, lsb, SENT)


# EYE HEIGHTS
LEVELS = [-3, -3, -1, -1, 1, 1, 3, 3]


def test_eye_heights_upper_smallest():
    samples = [-0.30, -0.28, -0.12, -0.08, 0.10, 0.13, 0.27, 0.31]
    heights, smallest = eye_heights(samples, LEVELS)
    assert np.allclose(heights, [0.16, 0.18, 0.14])
    assert smallest == pytest.approx(0.14)


def test_eye_heights_lower_smallest():
    samples = [-0.30, -0.22, -0.12, -0.08, 0.10, 0.13, 0.30, 0.31]
    heights, smallest = eye_heights(samples, LEVELS)
    assert np.allclose(heights, [0.10, 0.18, 0.17])
    assert smallest == pytest.approx(0.10)


def test_eye_heights_closed_eye_is_negative():
    samples = [-0.30, -0.28, -0.12, 0.12, 0.10, 0.13, 0.27, 0.31]
    heights, smallest = eye_heights(samples, LEVELS)
    assert heights[1] == pytest.approx(-0.02)
    assert smallest == pytest.approx(-0.02)


def test_eye_heights_missing_level():
    with pytest.raises(ValueError):
        eye_heights([-0.3, -0.1, 0.1, 0.12], [-3, -1, 1, 1])
    with pytest.raises(ValueError):
        eye_heights([-0.3, -0.1], [-3, -1, 1])


# ENERGY
def test_energy_per_bit():
    supplies = [(-0.168, 2.5, 1), (-0.75e-3, 1.2, 16)]
    assert energy_pj_per_bit(supplies, 20e9) == pytest.approx(21.72, rel=1e-6)
    assert energy_pj_per_bit([(0.1, 2.5, 2)], 20e9) == pytest.approx(25.0)


def test_energy_rejects_bad_input():
    with pytest.raises(ValueError):
        energy_pj_per_bit([(0.1, 2.5, 1)], 0)
    with pytest.raises(ValueError):
        energy_pj_per_bit([(0.1, 2.5)], 20e9)
