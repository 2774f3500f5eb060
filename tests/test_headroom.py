import numpy as np
import pytest

from klorx import headroom
from klorx.deck import SimulationError


def test_one_tail_gives_the_worst_instant():
    collector = np.array([1.0, 0.6, 0.9])
    base = np.array([0.9, 1.0, 0.95])
    emitter = np.array([0.2, 0.25, 0.2])
    vbc, vce = headroom.tail_headroom(collector, base, emitter)
    assert vbc == pytest.approx(0.4)
    assert vce == pytest.approx(0.35)


def test_family_takes_the_worst_tail_in_either_order():
    good = ([1.2, 1.2], [0.9, 0.9], [0.1, 0.1])
    poor = ([0.5, 0.6], [0.9, 0.9], [0.1, 0.1])
    for tails in ([good, poor], [poor, good]):
        vbc, vce = headroom.family_headroom(tails)
        assert vbc == pytest.approx(0.4)
        assert vce == pytest.approx(0.4)


def test_figures_are_named_by_family():
    out = headroom.figures({"clk_div2": (0.5, 0.31), "pd_latch": (0.3, 0.45)})
    assert out == {"tail_vbc_clk_div2_v": 0.5, "tail_vce_clk_div2_v": 0.31,
                   "tail_vbc_pd_latch_v": 0.3, "tail_vce_pd_latch_v": 0.45}


@pytest.mark.parametrize("tail", [([], [], []), ([1.0, 1.0], [0.9], [0.1, 0.1]), ([1.0, np.nan], [0.9, 0.9], [0.1, 0.1])])
def test_missing_or_garbled_windows_fail(tail):
    with pytest.raises(SimulationError):
        headroom.tail_headroom(*tail)


def test_empty_family_fails():
    with pytest.raises(SimulationError):
        headroom.family_headroom([])
