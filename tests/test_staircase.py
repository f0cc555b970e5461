import numpy as np
import pytest

from measure.staircase import StaircaseError, switching_point

LEVELS = np.round(np.arange(-1.2, 1.2001, 0.1), 6)


@pytest.mark.parametrize("offset, expected", [(0.23, 0.25), (-0.23, -0.25), (0.0, 0.05), (1.07, 1.05)])
def test_known_offset(offset, expected):
    decisions = (LEVELS > offset).astype(int)
    point, wrong = switching_point(LEVELS, decisions)
    assert point == pytest.approx(expected, abs=1e-9)
    assert wrong == 0


def test_descending_and_shuffled_staircase():
    order = np.random.default_rng(7).permutation(len(LEVELS))
    for levels in (LEVELS[::-1], LEVELS[order]):
        point, _ = switching_point(levels, (levels > 0.31).astype(int))
        assert point == pytest.approx(0.35, abs=1e-9)


def test_one_stray_decision():
    decisions = (LEVELS > 0.23).astype(int)
    decisions[3] = 1
    point, wrong = switching_point(LEVELS, decisions)
    assert point == pytest.approx(0.25, abs=1e-9)
    assert wrong == 1


def test_offset_outside_staircase():
    with pytest.raises(StaircaseError, match="above"):
        switching_point(LEVELS, np.zeros(len(LEVELS), dtype=int))
    with pytest.raises(StaircaseError, match="below"):
        switching_point(LEVELS, np.ones(len(LEVELS), dtype=int))


def test_bad_inputs():
    with pytest.raises(StaircaseError):
        switching_point(LEVELS, np.full(len(LEVELS), 2))
    with pytest.raises(StaircaseError):
        switching_point(LEVELS[:5], np.zeros(4))
