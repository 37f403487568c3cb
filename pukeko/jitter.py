import math

import numpy as np

from .checks import finite_array, finite_number


def white_sigma(density_a2_per_hz, ramp_s, current_a):
    """Timing sigma (s) of a ramp of length ramp_s driven by current_a with white current noise S_i.

    The charge noise over the ramp is S_i * t / 2 for a one-sided density, and the time error is
    that charge over the current.
    """
    density = finite_number(density_a2_per_hz, "density")
    ramp = finite_number(ramp_s, "ramp")
    current = finite_number(current_a, "current")
    if density < 0 or ramp <= 0 or current <= 0:
        raise ValueError(f"need density >= 0, ramp > 0 and current > 0, got {density}, {ramp}, {current}")
    return math.sqrt(density * ramp / 2) / current


def split_density(frequency_hz, density_a_per_rthz, ramp_s, low_hz=1.0):
    """White level (A^2/Hz) and rms flicker current (A) of a current noise spectrum.

    The white level is the density at 1/ramp_s. The flicker part is the excess above it, integrated
    from low_hz to 1/ramp_s.
    """
    frequency = finite_array(frequency_hz, "frequency", 2)
    density = finite_array(density_a_per_rthz, "density", 2)
    ramp = finite_number(ramp_s, "ramp")
    low = finite_number(low_hz, "low")
    if frequency.size != density.size:
        raise ValueError(f"{frequency.size} frequencies but {density.size} densities")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequency must rise and density must not be negative")
    if ramp <= 0 or not 0 < low < 1 / ramp:
        raise ValueError(f"need 0 < {low} Hz < 1/ramp = {1 / ramp:g} Hz")
    high = 1 / ramp
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")

    power = density**2
    white = float(np.exp(np.interp(math.log(high), np.log(frequency), np.log(np.maximum(power, 1e-300)))))
    grid = np.geomspace(low, high, 400)
    excess = np.maximum(np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300)))) - white, 0)
    flicker = math.sqrt(float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(grid))))
    return white, flicker


def flicker_sigma(rms_current_a, ramp_s, current_a):
    """Timing sigma (s) of a ramp whose current is off by rms_current_a for its whole length."""
    error = finite_number(rms_current_a, "rms current")
    ramp = finite_number(ramp_s, "ramp")
    current = finite_number(current_a, "current")
    if error < 0 or ramp <= 0 or current <= 0:
        raise ValueError(f"need rms current >= 0, ramp > 0 and current > 0, got {error}, {ramp}, {current}")
    return ramp * error / current
