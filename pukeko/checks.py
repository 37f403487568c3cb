import numbers

import numpy as np


def finite_array(values, name, min_length=1):
    """Return values as a finite 1-D float array or raise ValueError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < min_length:
        raise ValueError(f"{name}: {array.size} values, need at least {min_length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def finite_number(value, name):
    """Return value as a finite float or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: expected a real number, got {value!r}")
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name}: not finite ({number})")
    return number


def integer(value, name, low=None, high=None):
    """Return value as an int within [low, high] or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: expected an integer, got {value!r}")
    number = int(value)
    if low is not None and number < low:
        raise ValueError(f"{name}: {number} is below {low}")
    if high is not None and number > high:
        raise ValueError(f"{name}: {number} is above {high}")
    return number


def waveform(time, values, min_length=2):
    """Return a checked (time, values) pair with strictly increasing time."""
    time = finite_array(time, "time", min_length)
    values = finite_array(values, "values", min_length)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points but values has {values.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, values
