import numpy as np
import pytest

from pukeko.transfer import code_at, resolution

# Signed probe capacitance: positive on L1, negative on L2.
CAPS = np.arange(-120.0, 121.0, 6.0)
CODES = 32 + CAPS / 6.0


def test_six_ff_per_code():
    assert resolution(CAPS, CODES) == pytest.approx(6.0, rel=1e-12)


def test_rounded_codes():
    caps = np.arange(-150.0, 151.0, 10.0)
    codes = np.round(32 + caps / 6.0)
    assert resolution(caps, codes) == pytest.approx(6.0, rel=0.01)


def test_swapped_sign_raises():
    with pytest.raises(ValueError, match="sign convention"):
        resolution(-CAPS, CODES)


def test_flat_transfer_raises():
    with pytest.raises(ValueError, match="slope"):
        resolution([-10, 0, 10], [32, 32, 32])


def test_bad_sweeps():
    with pytest.raises(ValueError, match="at least 3"):
        resolution([0, 6], [32, 33])
    with pytest.raises(ValueError, match="NaN"):
        resolution([0, 6, np.nan], [32, 33, 34])
    with pytest.raises(ValueError, match="3 capacitances but 4 codes"):
        resolution([0, 6, 12], [32, 33, 34, 35])
    with pytest.raises(ValueError, match="integers"):
        resolution([0, 6, 12], [32, 33.5, 34])
    with pytest.raises(ValueError, match="equal"):
        resolution([6, 6, 6], [32, 33, 34])


def test_clipped_points_refused():
    with pytest.raises(ValueError, match="clipped"):
        resolution([0, 6, 12, 400], [32, 33, 34, 64])
    with pytest.raises(ValueError, match="clipped"):
        resolution([-400, 0, 6, 12], [0, 32, 33, 34])


def test_code_at():
    caps = [-400.0, -40.0, 0.0, 40.0, 400.0]
    codes = [0, 25, 32, 39, 64]
    assert code_at(caps, codes, 400.0) == 64
    assert code_at(caps, codes, -400.0) == 0
    assert code_at(caps, codes, 40.0) == 39
    with pytest.raises(ValueError, match="no point at 200"):
        code_at(caps, codes, 200.0)


def test_code_at_conflict():
    assert code_at([0.0, 0.0], [32, 32], 0.0) == 32
    with pytest.raises(ValueError, match="conflicting"):
        code_at([0.0, 0.0], [32, 33], 0.0)
