import numpy as np

from .checks import finite_array, integer


def _ask(decide, points):
    answer = np.asarray(decide(points.copy()))
    if answer.shape != points.shape:
        raise ValueError(f"decide returned shape {answer.shape} for {points.size} items")
    if answer.dtype != np.bool_:
        raise ValueError(f"decide must return bools, got dtype {answer.dtype}")
    return answer


def bisect_many(decide, low, high, steps):
    """Switching points of many items at once after `steps` halvings of [low, high]."""
    steps = integer(steps, "steps", 1)
    low = finite_array(np.reshape(low, -1) if np.ndim(low) == 0 else low, "low")
    high = finite_array(np.reshape(high, -1) if np.ndim(high) == 0 else high, "high")
    try:
        low, high = (array.copy() for array in np.broadcast_arrays(low, high))
    except ValueError:
        raise ValueError(f"low has {low.size} items but high has {high.size}") from None
    if np.any(low >= high):
        raise ValueError("every item needs low < high")

    # Both ends are checked before the loop, so an item outside the range
    # fails here instead of converging onto a bound.
    at_low = _ask(decide, low)
    at_high = _ask(decide, high)
    if np.any(at_low) or not np.all(at_high):
        items = np.flatnonzero(at_low | ~at_high).tolist()
        raise ValueError(f"[low, high] does not bracket items {items}")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        switched = _ask(decide, middle)
        high = np.where(switched, middle, high)
        low = np.where(switched, low, middle)
    return 0.5 * (low + high)
