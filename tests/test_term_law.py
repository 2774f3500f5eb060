from types import SimpleNamespace

import pytest

from klorx import model
from klorx.model_plant import Plant

STEP_OHM = 50.0 * model.TERM_SPAN / 31


def gain(code, flip=14, term=14):
    return Plant._term_gain(SimpleNamespace(params={"term_flip_code": flip, "term_code": term}), code)


def expected(resistance, reference=50.0):
    return (2 * resistance / (resistance + 50.0)) / (2 * reference / (reference + 50.0))


def test_span_follows_the_widened_trim():
    # 2.5 % of 50 ohm a code at typical from the termination's conductance step
    assert STEP_OHM == pytest.approx(1.27, abs=0.02)


def test_trimmed_code_has_unit_gain():
    assert gain(14) == pytest.approx(1.0)


@pytest.mark.parametrize("code, ohm", [(17, 50.0 - 3 * STEP_OHM), (11, 50.0 + 3 * STEP_OHM)])
def test_higher_code_lowers_the_resistance(code, ohm):
    assert gain(code) == pytest.approx(expected(ohm))


def test_gain_is_relative_to_the_logic_code():
    assert gain(14, flip=14, term=16) == pytest.approx(expected(50.0, 50.0 - 2 * STEP_OHM))
