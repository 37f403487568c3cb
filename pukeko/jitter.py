import math

import numpy as np

from .checks import finite_array, finite_number, integer


def rms_from_density(frequency_hz, density_v_per_rthz):
    """RMS noise (V) from a noise density (V/sqrt(Hz)) by trapezoid integration of its square."""
    frequency = finite_array(frequency_hz, "frequency", 2)
    density = finite_array(density_v_per_rthz, "density", 2)
    if frequency.size != density.size:
        raise ValueError(f"{frequency.size} frequencies but {density.size} densities")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not strictly increasing")
    if np.any(frequency < 0) or np.any(density < 0):
        raise ValueError("negative frequency or density")

    power = density**2
    area = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))
    return float(math.sqrt(area))


def element_jitter(rms_volts, slew_v_per_s):
    """Edge jitter (s) of one element from its rms noise and the slew at the threshold."""
    rms = finite_number(rms_volts, "rms_volts")
    slew = finite_number(slew_v_per_s, "slew")
    if rms < 0:
        raise ValueError(f"rms noise must not be negative, got {rms}")

    # Falling edges come in with a negative slew, so only its magnitude is used.
    if slew == 0:
        raise ValueError("slew is zero")
    return rms / abs(slew)


def path_jitter(element_sigma_s, count):
    """Jitter (s) of count identical, uncorrelated elements in series."""
    sigma = finite_number(element_sigma_s, "element_sigma_s")
    if sigma < 0:
        raise ValueError(f"sigma must not be negative, got {sigma}")
    count = integer(count, "count", 1)
    return sigma * math.sqrt(count)


def total(*sigmas):
    """Root sum of squares of uncorrelated jitter terms."""
    values = finite_array(sigmas, "sigmas")
    if np.any(values < 0):
        raise ValueError("negative sigma")
    return float(math.sqrt(np.sum(values**2)))
