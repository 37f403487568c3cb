import numbers

import numpy as np

from .checks import finite_array
from .codes import STAGES, bits_from_volts

LINES = (1, 2)


def signed_skew(skew, line):
    """Chain input skew fin - sin (s) with the sign that a probe on the given line raises.

    A probe on L1 makes fin later and raises the code, while a probe on L2 makes sin later and lowers it.
    """
    if line not in LINES:
        raise ValueError(f"line must be 1 or 2, got {line!r}")
    return skew if line == 1 else -skew


def skew_reversals(skews, line, step_ff=5, reach_ff=100):
    """Steps against the trend of the front end's skew as a probe on one line grows from 0 to reach_ff.

    skews maps each probe capacitance (fF, every step_ff from 0) to the chain input skew fin - sin (s).
    """
    wanted = list(range(0, reach_ff + 1, step_ff))
    if sorted(skews) != wanted:
        missing = sorted(set(wanted) - set(skews))
        extra = sorted(set(skews) - set(wanted))
        raise ValueError(f"L{line} skews: points missing {missing[:5]}, unexpected {extra[:5]}")
    values = finite_array([skews[cap] for cap in wanted], f"L{line} skews")
    steps = np.diff(signed_skew(values, line))
    return int(np.count_nonzero(steps < 0))


def check_steps(skews, codes, largest):
    """Checked arrays of a stepped record: skews (s) rising, no step over largest, and codes 0..64."""
    skews = finite_array(skews, "stepped skews", min_length=2)
    codes = list(codes)
    if len(codes) != skews.size:
        raise ValueError(f"{skews.size} skews but {len(codes)} codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= STAGES:
            raise ValueError(f"{code!r} is not a code")
    steps = np.diff(skews)
    if np.any(steps <= 0):
        raise ValueError("stepped skews do not rise")
    if np.any(steps > largest * (1 + 1e-9)):
        raise ValueError(f"a step of {steps.max():.4g} s is over the largest of {largest:.4g} s")
    return skews, np.array(codes, dtype=int)


def code_reversals(skews, codes, largest):
    """Falls of the latched code as the chain input skew fin - sin rises.

    The record must cross a transition, so a record whose code never moves is refused.
    """
    _, codes = check_steps(skews, codes, largest)
    if np.all(codes == codes[0]):
        raise ValueError(f"every step read code {codes[0]}, so the steps did not cross a transition")
    return int(np.count_nonzero(np.diff(codes) < 0))


def read_code(volts, vdd):
    """Code of a race read at latches 1..n only: the zeros before the first one, which must lie among them.

    Latches past the first one do not move the code, so this is first_one of all 64 whenever it holds.
    """
    volts = finite_array(volts, "latch voltages")
    bits = bits_from_volts(volts, vdd, count=volts.size)
    ones = np.flatnonzero(bits)
    if not ones.size:
        raise ValueError(f"no latch up to q{volts.size} read one")
    return int(ones[0])
