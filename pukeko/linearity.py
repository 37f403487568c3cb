from dataclasses import dataclass

import numpy as np

from .checks import finite_array, finite_number
from .codes import STAGES


@dataclass(frozen=True)
class Linearity:
    lsb_ps: float
    dnl: np.ndarray  # codes 1..63
    inl: np.ndarray  # transitions 1..64
    dnl_max: float  # largest |DNL|
    inl_max: float  # largest |INL|
    missing_codes: tuple


def check_transitions(values):
    """Return 64 finite transition skews as an array or raise ValueError."""
    levels = finite_array(values, "transitions")
    if levels.size != STAGES:
        raise ValueError(f"expected {STAGES} transitions, got {levels.size}")
    return levels


def transitions(stage_lsb_ps, latch_offset_ps):
    """Transition skews D_1..D_64 (ps) from stage LSBs and latch offsets."""
    lsb = finite_array(stage_lsb_ps, "stage LSBs")
    offset = finite_array(latch_offset_ps, "latch offsets")
    if lsb.size != STAGES or offset.size != STAGES:
        raise ValueError(f"expected {STAGES} stage LSBs and offsets, got {lsb.size} and {offset.size}")
    return np.cumsum(lsb) - offset


def dnl_inl(transition_ps):
    """DNL per code and INL per transition after a least-squares gain and offset fit."""
    levels = check_transitions(transition_ps)
    index = np.arange(1, STAGES + 1)
    slope, intercept = np.polyfit(index, levels, 1)
    if not slope > 0:
        raise ValueError(f"fitted LSB is {slope:.4g} ps; the transitions do not rise with the code")

    # Code c needs every latch up to c at 0, so it opens at the running maximum
    # of D_1..D_c. Measuring from there gives a swallowed code zero width and the
    # next code its true width. For monotonic transitions this is D_(c+1) - D_c.
    opening = np.maximum.accumulate(levels)[:-1]
    widths = np.maximum(levels[1:] - opening, 0.0)
    missing = tuple(int(code) for code in np.flatnonzero(widths <= 0) + 1)

    dnl = widths / slope - 1.0
    inl = (levels - (slope * index + intercept)) / slope
    return Linearity(
        lsb_ps=float(slope),
        dnl=dnl,
        inl=inl,
        dnl_max=float(np.max(np.abs(dnl))),
        inl_max=float(np.max(np.abs(inl))),
        missing_codes=missing,
    )


def code_of(transition_ps, skew_ps):
    """Code read for chain input skew skew_ps (ps)."""
    levels = check_transitions(transition_ps)
    skew = finite_number(skew_ps, "skew")
    ones = np.flatnonzero(skew < levels)
    return int(ones[0]) if ones.size else STAGES
