import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from klorx.prbs import gray_symbols, msb_lsb, prbs7, thermometer  # noqa: E402


# PRBS7
def test_prbs7_first_bits():
    bits = prbs7(20)
    assert "".join(map(str, bits)) == "00000010000011000010"


def test_prbs7_recurrence_and_period():
    bits = prbs7(300)
    for n in range(7, 300):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:63], bits[63:126])


def test_prbs7_longest_runs():
    text = "".join(map(str, prbs7(254)))
    assert "000000" in text and "0000000" not in text
    assert "1111111" in text and "11111111" not in text


# GRAY MAPPING
def test_gray_levels():
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    assert list(gray_symbols(bits)) == [-3, -1, 1, 3]


def test_gray_first_bit_is_msb():
    assert list(gray_symbols([1, 0, 0, 1])) == [3, -1]


def test_gray_rejects_odd_or_bad_bits():
    with pytest.raises(ValueError):
        gray_symbols([0, 1, 1])
    with pytest.raises(ValueError):
        gray_symbols([0, 2])


# THERMOMETER AND GRAY BITS
def test_thermometer_per_level():
    t1, t2, t3 = thermometer([-3, -1, 1, 3])
    assert list(t1) == [0, 1, 1, 1]
    assert list(t2) == [0, 0, 1, 1]
    assert list(t3) == [0, 0, 0, 1]


def test_msb_lsb_round_trip():
    bits = prbs7(254)
    msb, lsb = msb_lsb(gray_symbols(bits))
    assert np.array_equal(msb, bits[0::2])
    assert np.array_equal(lsb, bits[1::2])


def test_thermometer_rejects_bad_symbol():
    with pytest.raises(ValueError):
        thermometer([1, 0, -1])
