import math

import numpy as np
import pytest

from pukeko.jitter import element_jitter, path_jitter, rms_from_density, total


# NOISE DENSITY

def test_flat_density():
    # 10 nV/sqrt(Hz) over 1 MHz: sqrt(1e-16 * 1e6) = 10 uV.
    assert rms_from_density([0.0, 1e6], [1e-8, 1e-8]) == pytest.approx(1e-5, rel=1e-12)


def test_density_is_squared_before_integration():
    # Density squared is a triangle of height 1e-16 V^2/Hz and base 2 MHz: area 1e-10 V^2.
    frequency = [0.0, 1e6, 2e6]
    density = [0.0, 1e-8, 0.0]
    assert rms_from_density(frequency, density) == pytest.approx(1e-5, rel=1e-12)


def test_uneven_grid():
    # PSD of 4e-16 on 1..10 Hz and 1e-16 on 10..1000 Hz, joined by a trapezoid at the step.
    frequency = [1.0, 10.0, 10.5, 1000.0]
    density = [2e-8, 2e-8, 1e-8, 1e-8]
    area = 4e-16 * 9 + 0.5 * (4e-16 + 1e-16) * 0.5 + 1e-16 * 989.5
    assert rms_from_density(frequency, density) == pytest.approx(math.sqrt(area), rel=1e-12)


def test_density_bad_input():
    with pytest.raises(ValueError, match="strictly increasing"):
        rms_from_density([0.0, 2.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError, match="strictly increasing"):
        rms_from_density([0.0, 1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError, match="negative"):
        rms_from_density([0.0, 1.0], [1.0, -1.0])
    with pytest.raises(ValueError, match="NaN"):
        rms_from_density([0.0, 1.0], [1.0, np.nan])
    with pytest.raises(ValueError, match="at least 2"):
        rms_from_density([1.0], [1.0])
    with pytest.raises(ValueError, match="3 frequencies but 2"):
        rms_from_density([0.0, 1.0, 2.0], [1.0, 1.0])


# EDGE JITTER

def test_element_jitter():
    # 1 mV rms on an edge of 1 V/ns: 1 ps.
    assert element_jitter(1e-3, 1e9) == pytest.approx(1e-12, rel=1e-12)
    assert element_jitter(1e-3, -2e9) == pytest.approx(0.5e-12, rel=1e-12)


def test_element_jitter_bad_input():
    with pytest.raises(ValueError, match="zero"):
        element_jitter(1e-3, 0.0)
    with pytest.raises(ValueError, match="negative"):
        element_jitter(-1e-3, 1e9)
    with pytest.raises(ValueError):
        element_jitter(1e-3, math.inf)


def test_path_jitter():
    assert path_jitter(1e-12, 64) == pytest.approx(8e-12, rel=1e-12)
    assert path_jitter(2e-12, 1) == pytest.approx(2e-12, rel=1e-12)
    with pytest.raises(ValueError, match="below 1"):
        path_jitter(1e-12, 0)
    with pytest.raises(ValueError, match="integer"):
        path_jitter(1e-12, 2.5)
    with pytest.raises(ValueError, match="negative"):
        path_jitter(-1e-12, 4)


def test_total():
    assert total(3e-12, 4e-12) == pytest.approx(5e-12, rel=1e-12)
    assert total(4e-12, 3e-12) == pytest.approx(5e-12, rel=1e-12)
    assert total(2e-12) == pytest.approx(2e-12, rel=1e-12)
    with pytest.raises(ValueError):
        total()
    with pytest.raises(ValueError, match="negative"):
        total(1e-12, -1e-12)
