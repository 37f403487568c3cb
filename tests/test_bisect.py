import numpy as np
import pytest

from pukeko.bisect import bisect_many

SWITCH = np.array([0.3, 0.7, 0.51, 0.05])


def at_or_above(points):
    return points >= SWITCH


def test_finds_every_item():
    estimate = bisect_many(at_or_above, np.zeros(4), np.ones(4), 30)
    assert np.allclose(estimate, SWITCH, rtol=0, atol=1e-9)


def test_interval_shrinks_by_half_per_step():
    # After 3 halvings of [0, 1] every item sits in a 1/8 bin; the answer is its centre.
    estimate = bisect_many(at_or_above, np.zeros(4), np.ones(4), 3)
    assert estimate.tolist() == [0.3125, 0.6875, 0.5625, 0.0625]


def test_per_item_bounds():
    low = np.array([0.25, 0.6, 0.5, 0.0])
    high = np.array([0.5, 1.0, 0.55, 0.1])
    estimate = bisect_many(at_or_above, low, high, 30)
    assert np.allclose(estimate, SWITCH, rtol=0, atol=1e-9)


def test_scalar_bounds_give_one_item():
    estimate = bisect_many(lambda points: points >= 0.25, 0.0, 1.0, 20)
    assert estimate.shape == (1,)
    assert estimate[0] == pytest.approx(0.25, abs=1e-6)


def test_ends_are_checked_first():
    calls = []

    def decide(points):
        calls.append(points.copy())
        return points >= SWITCH

    with pytest.raises(ValueError, match=r"items \[1\]"):
        bisect_many(decide, np.zeros(4), np.array([1.0, 0.6, 1.0, 1.0]), 10)
    assert len(calls) == 2

    with pytest.raises(ValueError, match=r"items \[3\]"):
        bisect_many(at_or_above, np.array([0.0, 0.0, 0.0, 0.2]), np.ones(4), 10)


def test_inverted_decision_is_not_bracketed():
    with pytest.raises(ValueError, match="bracket"):
        bisect_many(lambda points: points < SWITCH, np.zeros(4), np.ones(4), 10)


def test_wrong_length_from_decide():
    with pytest.raises(ValueError, match="shape"):
        bisect_many(lambda points: (points >= SWITCH)[:3], np.zeros(4), np.ones(4), 10)


def test_non_bool_from_decide():
    with pytest.raises(ValueError, match="bools"):
        bisect_many(lambda points: (points >= SWITCH).astype(int), np.zeros(4), np.ones(4), 10)


def test_bad_bounds_and_steps():
    with pytest.raises(ValueError, match="low < high"):
        bisect_many(at_or_above, np.ones(4), np.zeros(4), 10)
    with pytest.raises(ValueError, match="items"):
        bisect_many(at_or_above, np.zeros(3), np.ones(4), 10)
    with pytest.raises(ValueError, match="steps"):
        bisect_many(at_or_above, np.zeros(4), np.ones(4), 0)
    with pytest.raises(ValueError, match="NaN"):
        bisect_many(at_or_above, np.zeros(4), np.array([1.0, np.nan, 1.0, 1.0]), 10)
