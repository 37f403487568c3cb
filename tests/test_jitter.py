import math

import numpy as np
import pytest

from pukeko import jitter


# NOISE DENSITY

# SHORT-CIRCUIT CURRENT METHOD

def test_white_sigma_known_answer():
    # 1e-23 A^2/Hz over 50 ps is a charge of sqrt(2.5e-34) C; at 50 uA that is 0.316 fs
    assert jitter.white_sigma(1e-23, 50e-12, 50e-6) == pytest.approx(math.sqrt(1e-23 * 50e-12 / 2) / 50e-6)
    assert jitter.white_sigma(4e-23, 50e-12, 50e-6) == pytest.approx(2 * jitter.white_sigma(1e-23, 50e-12, 50e-6))
    assert jitter.white_sigma(1e-23, 50e-12, 100e-6) == pytest.approx(jitter.white_sigma(1e-23, 50e-12, 50e-6) / 2)
    with pytest.raises(ValueError):
        jitter.white_sigma(1e-23, 0.0, 50e-6)
    with pytest.raises(ValueError):
        jitter.white_sigma(1e-23, 50e-12, -1e-6)


def test_split_density_white_and_flicker():
    frequency = np.logspace(0, 11, 221)
    white = 1e-23
    corner = 1e6
    density = np.sqrt(white * (1 + corner / frequency))
    ramp = 1e-10  # 10 GHz
    level, flicker = jitter.split_density(frequency, density, ramp, 1.0)
    assert level == pytest.approx(white * (1 + corner / 1e10), rel=1e-3)
    # the excess over the level at 10 GHz, integrated from 1 Hz, is white * corner * (ln(1e10) - 1)
    assert flicker == pytest.approx(math.sqrt(white * corner * (math.log(1e10) - 1)), rel=0.01)
    flat_level, flat_flicker = jitter.split_density(frequency, np.full(221, math.sqrt(white)), ramp, 1.0)
    assert flat_level == pytest.approx(white) and flat_flicker == pytest.approx(0.0, abs=1e-20)


def test_split_density_needs_the_whole_band():
    frequency = np.logspace(3, 11, 161)
    with pytest.raises(ValueError, match="covers"):
        jitter.split_density(frequency, np.full(161, 1e-12), 1e-10, 1.0)
    with pytest.raises(ValueError, match="covers"):
        jitter.split_density(np.logspace(0, 9, 181), np.full(181, 1e-12), 1e-10, 1.0)
    with pytest.raises(ValueError, match="rise"):
        jitter.split_density(frequency[::-1], np.full(161, 1e-12), 1e-10, 1e3)


def test_flicker_sigma_scales_with_the_ramp():
    assert jitter.flicker_sigma(0.5e-6, 50e-12, 50e-6) == pytest.approx(0.5e-12)
    assert jitter.flicker_sigma(0.5e-6, 100e-12, 50e-6) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        jitter.flicker_sigma(-1e-9, 50e-12, 50e-6)
