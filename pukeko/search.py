import numpy as np

from .checks import finite_array, finite_number, integer


def _ask(race, items, points):
    answer = np.asarray(race(items.copy(), points.copy()))
    if answer.shape != items.shape:
        raise ValueError(f"race returned shape {answer.shape} for {items.size} items")
    if answer.dtype != np.bool_:
        raise ValueError(f"race must return bools, got dtype {answer.dtype}")
    return answer


def bracket_and_halve(race, centres, half, halvings, widenings):
    """Bracket the point where each item turns from one to zero, then halve the bracket.

    race(items, points) returns True for each item that still reads one at its point. The first
    bracket is centre +/- half. An item read outside it moves its bracket outward by 2 * half, at
    most `widenings` times. Returns the (low, high) brackets.
    """
    centres = finite_array(centres, "centres")
    half = finite_number(half, "half")
    if not half > 0:
        raise ValueError(f"half must be positive, got {half}")
    halvings = integer(halvings, "halvings", 0)
    widenings = integer(widenings, "widenings", 0)
    every = np.arange(centres.size)

    low, high = centres - half, centres + half
    ones_low = _ask(race, every, low)
    ones_high = _ask(race, every, high)

    # WIDENING
    for _ in range(widenings):
        below, above = ~ones_low, ones_high
        if (below & above).any():
            raise ValueError(f"items {every[below & above].tolist()} read zero below and one above")
        moving = below | above
        if not moving.any():
            break
        items = every[moving]
        points = np.where(below[moving], low[moving] - 2 * half, high[moving] + 2 * half)
        answers = _ask(race, items, points)
        for item, point, ones in zip(items, points, answers):
            if below[item]:
                high[item], low[item], ones_low[item] = low[item], point, ones
            else:
                low[item], high[item], ones_high[item] = high[item], point, ones
    outside = ~ones_low | ones_high
    if outside.any():
        raise ValueError(f"items {every[outside].tolist()} turn more than {(1 + 2 * widenings) * half:g} "
                         "from their centres, or read zero below and one above")

    # HALVING
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        ones = _ask(race, every, middle)
        low = np.where(ones, middle, low)
        high = np.where(ones, high, middle)
    return low, high


def crossing(points, ones):
    """Midpoint between the highest point read as one and the lowest read as zero, and their distance.

    The points are the skews that the races measured, which need not be those asked for.
    """
    points = finite_array(points, "points")
    ones = np.asarray(ones)
    if ones.shape != points.shape or ones.dtype != np.bool_:
        raise ValueError(f"expected {points.size} bool readings, got {ones.dtype} of shape {ones.shape}")
    if ones.all() or not ones.any():
        raise ValueError("the races did not read both one and zero")
    last_one, first_zero = points[ones].max(), points[~ones].min()
    if not last_one < first_zero:
        raise ValueError(f"a race read one at {last_one:.4g}, above a race that read zero at {first_zero:.4g}")
    return 0.5 * (last_one + first_zero), first_zero - last_one
