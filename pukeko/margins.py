import math
from dataclasses import dataclass

import numpy as np

from .checks import finite_array, finite_number, integer
from .codes import STAGES
from .linearity import check_transitions

MIN_THRESHOLD = 3  # codes
MIN_STEP = 3  # codes between baseline and each reference code


@dataclass(frozen=True)
class Thresholds:
    t1: int
    t2: int
    valid: bool


def thresholds(b, c1, c2):
    """Alarm thresholds T1, T2 and calibration validity from baseline and reference codes."""
    b = integer(b, "b", 0, STAGES)
    c1 = integer(c1, "c1", 0, STAGES)
    c2 = integer(c2, "c2", 0, STAGES)
    t1 = max(MIN_THRESHOLD, math.floor((c1 - b) / 2))
    t2 = max(MIN_THRESHOLD, math.floor((b - c2) / 2))
    valid = (
        c1 - b >= MIN_STEP
        and b - c2 >= MIN_STEP
        and all(1 <= code <= STAGES - 1 for code in (b, c1, c2))
    )
    return Thresholds(t1, t2, valid)


def _bounds(transition_ps, b, t1, t2):
    """Skews at which the L1 alarm and the L2 alarm start, in ps."""
    levels = check_transitions(transition_ps)
    b = integer(b, "b", 0, STAGES)
    t1 = integer(t1, "t1", 1)
    t2 = integer(t2, "t2", 1)

    # Code >= n holds exactly when skew >= max(D_1..D_n), and code <= n when
    # skew < max(D_1..D_(n+1)). The running maximum keeps both exact if a
    # latch bubble makes the transitions non-monotonic.
    ceiling = np.maximum.accumulate(levels)

    # A threshold past either end of the chain is clamped to the end code
    # (64 or 0). The controller raises those codes as overflow alarms.
    upper = min(b + t1, STAGES)
    lower = max(b - t2 + 1, 1)
    return float(ceiling[upper - 1]), float(ceiling[lower - 1])


def alarm_margin(transition_ps, skew_ps, b, t1, t2, line):
    """Margin (ps) by which skew_ps triggers the alarm for a probe on line L1 or L2; positive alarms."""
    upper, lower = _bounds(transition_ps, b, t1, t2)
    skew = finite_number(skew_ps, "skew")
    if line == "L1":
        return skew - upper
    if line == "L2":
        return lower - skew
    raise ValueError(f"line must be 'L1' or 'L2', got {line!r}")


def quiet_margin(transition_ps, skew_ps, b, t1, t2):
    """Margin (ps) by which skew_ps stays clear of both alarms; positive is quiet."""
    upper, lower = _bounds(transition_ps, b, t1, t2)
    skew = finite_number(skew_ps, "skew")
    return min(upper - skew, skew - lower)


def worst(values):
    """Smallest value and its index (the first one on a tie)."""
    array = finite_array(values, "values")
    index = int(np.argmin(array))
    return float(array[index]), index


def in_skew_sigma(margin_ps, skew_sigma_ps):
    """Margin in units of the rms skew between a detection and its baseline."""
    margin = finite_number(margin_ps, "margin")
    sigma = finite_number(skew_sigma_ps, "skew sigma")
    if sigma <= 0:
        raise ValueError(f"skew sigma must be positive, got {sigma}")
    return margin / sigma
