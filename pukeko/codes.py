import numpy as np

from .checks import finite_array, finite_number

STAGES = 64
UNDECIDED_BAND = 0.1  # half-width of the forbidden band around vdd/2, in units of vdd


def bits_from_volts(volts, vdd, count=STAGES):
    """Latch outputs q1..q64 (or the first count of them) in volts to bits, refusing undecided levels."""
    vdd = finite_number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    volts = finite_array(volts, "latch voltages")
    if volts.size != count:
        raise ValueError(f"expected {count} latch voltages, got {volts.size}")

    undecided = np.abs(volts - vdd / 2) <= UNDECIDED_BAND * vdd
    if np.any(undecided):
        latches = ", ".join(f"q{index + 1}={volts[index]:.3g}" for index in np.flatnonzero(undecided))
        raise ValueError(f"undecided latch outputs: {latches}")
    return (volts > vdd / 2).astype(int)


def _bits(bits):
    array = np.asarray(bits)
    if array.shape != (STAGES,):
        raise ValueError(f"expected {STAGES} bits, got shape {array.shape}")
    if array.dtype == bool:
        return array.astype(int)
    if not np.issubdtype(array.dtype, np.number) or not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must be 0 or 1")
    return array.astype(int)


def first_one(bits):
    """Thermometer code: number of zeros before the first one (64 if none)."""
    bits = _bits(bits)
    ones = np.flatnonzero(bits)
    return int(ones[0]) if ones.size else STAGES


def count_code(bits):
    """Code from the number of ones: 64 minus the count."""
    return STAGES - int(_bits(bits).sum())


def consistent(bits):
    """True when first_one and count_code differ by at most one."""
    return abs(first_one(bits) - count_code(bits)) <= 1
