import math

import numpy as np
import pytest

from pukeko import margins
from pukeko.linearity import code_of, transitions
from pukeko.margins import Thresholds, alarm_margin, quiet_margin, thresholds, worst

IDEAL = 11.0 * np.arange(1, 65)  # D_k = 11k ps


# THRESHOLDS

def test_symmetric_calibration():
    assert thresholds(32, 40, 24) == Thresholds(4, 4, True)


def test_unequal_steps_both_orders():
    # c1 - b = 10 and b - c2 = 5: T1 = 5, T2 = max(3, 2) = 3.
    assert thresholds(32, 42, 27) == Thresholds(5, 3, True)
    assert thresholds(32, 37, 22) == Thresholds(3, 5, True)


def test_small_step_is_invalid():
    assert thresholds(32, 34, 22) == Thresholds(3, 5, False)
    assert thresholds(32, 42, 30) == Thresholds(5, 3, False)
    assert thresholds(32, 35, 29).valid


def test_reversed_reference_is_invalid():
    # floor(-3 / 2) = -2, so the minimum of 3 applies.
    assert thresholds(32, 29, 35) == Thresholds(3, 3, False)


def test_codes_at_the_ends_are_invalid():
    assert not thresholds(60, 64, 50).valid
    assert not thresholds(5, 15, 0).valid
    assert thresholds(5, 15, 1).valid
    assert thresholds(53, 63, 43).valid


def test_thresholds_bad_input():
    with pytest.raises(ValueError, match="integer"):
        thresholds(32.0, 40, 24)
    with pytest.raises(ValueError, match="above 64"):
        thresholds(32, 65, 24)
    with pytest.raises(ValueError, match="below 0"):
        thresholds(32, 40, -1)
    with pytest.raises(ValueError, match="integer"):
        thresholds(True, 40, 24)


# ALARM MARGIN

def test_alarm_margin_l1():
    # Alarm from code 32 + 5 = 37, which opens at D_37 = 407 ps.
    assert alarm_margin(IDEAL, 410.0, 32, 5, 3, "L1") == pytest.approx(3.0)
    assert alarm_margin(IDEAL, 400.0, 32, 5, 3, "L1") == pytest.approx(-7.0)
    assert code_of(IDEAL, 407.0) == 37
    assert code_of(IDEAL, 406.9) == 36


def test_alarm_margin_l2():
    # Alarm at code 32 - 3 = 29 or below, which ends at D_30 = 330 ps.
    assert alarm_margin(IDEAL, 320.0, 32, 5, 3, "L2") == pytest.approx(10.0)
    assert alarm_margin(IDEAL, 335.0, 32, 5, 3, "L2") == pytest.approx(-5.0)
    assert code_of(IDEAL, 329.9) == 29
    assert code_of(IDEAL, 330.0) == 30


def test_alarm_margin_agrees_with_codes():
    lsb = np.full(64, 11.0)
    offset = np.where(np.arange(64) % 3 == 0, 6.0, -2.0)
    offset[40] = 20.0  # bubble: D_41 < D_40
    levels = transitions(lsb, offset)
    for b, t1, t2 in [(32, 5, 3), (32, 3, 5), (38, 4, 3), (44, 3, 3), (20, 3, 3)]:
        for skew in np.arange(0.0, 710.0, 0.5):
            code = code_of(levels, skew)
            upper = alarm_margin(levels, skew, b, t1, t2, "L1")
            lower = alarm_margin(levels, skew, b, t1, t2, "L2")
            assert (upper >= 0) == (code >= b + t1)
            assert (lower > 0) == (code <= b - t2)


def test_threshold_past_the_chain_uses_end_codes():
    # b + T1 = 67 is clamped to code 64 (D_64 = 704 ps).
    assert alarm_margin(IDEAL, 710.0, 62, 5, 3, "L1") == pytest.approx(6.0)
    # b - T2 = -2 is clamped to code 0, which ends at D_1 = 11 ps.
    assert alarm_margin(IDEAL, 5.0, 2, 3, 4, "L2") == pytest.approx(6.0)


def test_alarm_margin_bad_input():
    with pytest.raises(ValueError, match="line"):
        alarm_margin(IDEAL, 400.0, 32, 5, 3, "l1")
    with pytest.raises(ValueError, match="64"):
        alarm_margin(IDEAL[:-1], 400.0, 32, 5, 3, "L1")
    with pytest.raises(ValueError, match="t1"):
        alarm_margin(IDEAL, 400.0, 32, 0, 3, "L1")
    with pytest.raises(ValueError):
        alarm_margin(IDEAL, math.nan, 32, 5, 3, "L1")


# QUIET MARGIN

def test_quiet_margin_takes_the_nearer_edge():
    # Quiet window for b = 32, T1 = 5, T2 = 3: 330 ps to 407 ps.
    assert quiet_margin(IDEAL, 352.0, 32, 5, 3) == pytest.approx(22.0)
    assert quiet_margin(IDEAL, 400.0, 32, 5, 3) == pytest.approx(7.0)
    assert quiet_margin(IDEAL, 420.0, 32, 5, 3) == pytest.approx(-13.0)
    assert quiet_margin(IDEAL, 300.0, 32, 5, 3) == pytest.approx(-30.0)


def test_quiet_margin_agrees_with_codes():
    for skew in np.arange(250.0, 500.0, 0.5):
        code = code_of(IDEAL, skew)
        quiet = 32 - 3 < code < 32 + 5
        margin = quiet_margin(IDEAL, skew, 32, 5, 3)
        if margin > 0:
            assert quiet
        if margin < 0:
            assert not quiet


# SIGMA AND WORST CASE

def test_worst_both_orders():
    assert worst([5.0, -2.0]) == (-2.0, 1)
    assert worst([-2.0, 5.0]) == (-2.0, 0)
    assert worst([4.0, 3.0, 7.0]) == (3.0, 1)
    assert worst([3.0, 4.0, 3.0]) == (3.0, 0)


def test_worst_bad_input():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError, match="NaN"):
        worst([1.0, math.nan])


def test_in_skew_sigma():
    assert margins.in_skew_sigma(12.0, 4.0) == pytest.approx(3.0)
    assert margins.in_skew_sigma(-6.0, 4.0) == pytest.approx(-1.5)
    with pytest.raises(ValueError):
        margins.in_skew_sigma(12.0, 0.0)
