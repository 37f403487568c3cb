import numpy as np
import pytest

from pukeko.linearity import code_of, dnl_inl, transitions

INDEX = np.arange(1, 65)
SPREAD = 21840.0  # sum of (k - 32.5)^2 for k = 1..64


def ideal(lsb=11.0):
    return np.full(64, lsb), np.zeros(64)


# TRANSITIONS

def test_transitions_sum_stages_and_subtract_offsets():
    lsb, offset = ideal()
    lsb[0] = 20.0
    offset[2] = 3.0
    levels = transitions(lsb, offset)
    assert levels[:4].tolist() == [20.0, 31.0, 39.0, 53.0]
    assert levels[-1] == 11.0 * 64 + 9.0


def test_transitions_bad_input():
    with pytest.raises(ValueError, match="64"):
        transitions(np.full(63, 11.0), np.zeros(63))
    with pytest.raises(ValueError, match="64"):
        transitions(np.full(64, 11.0), np.zeros(65))
    with pytest.raises(ValueError, match="NaN"):
        transitions(np.r_[np.full(63, 11.0), np.inf], np.zeros(64))


# DNL AND INL

def test_ideal_chain():
    result = dnl_inl(transitions(*ideal()))
    assert result.lsb_ps == pytest.approx(11.0, rel=1e-12)
    assert result.dnl.shape == (63,)
    assert result.inl.shape == (64,)
    assert result.dnl_max == pytest.approx(0.0, abs=1e-12)
    assert result.inl_max == pytest.approx(0.0, abs=1e-12)
    assert result.missing_codes == ()


def test_gain_and_offset_are_removed():
    result = dnl_inl(7.5 * INDEX - 300.0)
    assert result.lsb_ps == pytest.approx(7.5, rel=1e-12)
    assert result.dnl_max == pytest.approx(0.0, abs=1e-12)
    assert result.inl_max == pytest.approx(0.0, abs=1e-10)


def test_one_wide_stage():
    # Stage 40 at 22 ps widens code 39 (D_39 .. D_40). The step lifts the
    # fitted LSB by 11 * sum(k - 32.5 for k >= 40) / 21840 = 11 * 487.5 / 21840.
    lsb, offset = ideal()
    lsb[39] = 22.0
    result = dnl_inl(transitions(lsb, offset))
    fitted = 11.0 + 11.0 * 487.5 / SPREAD
    assert result.lsb_ps == pytest.approx(fitted, rel=1e-12)
    assert result.dnl[38] == pytest.approx(22.0 / fitted - 1.0, rel=1e-12)
    assert result.dnl[38] == pytest.approx(1.0, abs=0.05)
    others = np.delete(result.dnl, 38)
    assert np.allclose(others, 11.0 / fitted - 1.0)
    assert result.dnl_max == result.dnl[38]


def test_alternating_offsets():
    # o_k = +4 for odd k and -4 for even k, so D_k = 11k - o_k.
    # Odd c: W_c = (11(c+1) + 4) - (11c - 4) = 19 ps. Even c: W_c = 3 ps.
    # Fit slope: sum (k - 32.5) * o_k = 32 pairs of -4 = -128, so
    # LSB = 11 + 128 / 21840 ps, and DNL = 19/LSB - 1 (odd), 3/LSB - 1 (even),
    # close to +8/11 and -8/11.
    lsb, offset = ideal()
    offset[0::2] = 4.0
    offset[1::2] = -4.0
    result = dnl_inl(transitions(lsb, offset))
    fitted = 11.0 + 128.0 / SPREAD
    assert result.lsb_ps == pytest.approx(fitted, rel=1e-12)
    assert np.allclose(result.dnl[0::2], 19.0 / fitted - 1.0, rtol=0, atol=1e-12)
    assert np.allclose(result.dnl[1::2], 3.0 / fitted - 1.0, rtol=0, atol=1e-12)
    assert result.dnl_max == pytest.approx(1.0 - 3.0 / fitted)

    # Residual after the fit: D_k - fit_k = -o_k - (128 / 21840) * (k - 32.5).
    # Latch 1 decides 4 ps early, so INL_1 = -3.815 / LSB, about -0.347.
    expected = (-offset - 128.0 / SPREAD * (INDEX - 32.5)) / fitted
    assert np.allclose(result.inl, expected, rtol=0, atol=1e-12)
    assert result.inl[0] == pytest.approx(-0.3467, abs=1e-4)
    assert result.missing_codes == ()


def test_offset_sign():
    # A positive offset on latch 10 moves D_10 down: code 9 narrows, code 10 widens.
    lsb, offset = ideal()
    offset[9] = 5.0
    result = dnl_inl(transitions(lsb, offset))
    assert result.dnl[8] == pytest.approx(6.0 / 11.0 - 1.0, abs=0.01)
    assert result.dnl[9] == pytest.approx(16.0 / 11.0 - 1.0, abs=0.01)
    assert result.inl[9] < -0.4


def test_missing_code_reads_minus_one():
    # Latch 21 decides 15 ps early: D_21 = 216 ps < D_20 = 220 ps. Code 20 can
    # never be read, and code 21 spans 220 .. 242 ps.
    lsb, offset = ideal()
    offset[20] = 15.0
    levels = transitions(lsb, offset)
    result = dnl_inl(levels)
    assert result.missing_codes == (20,)
    assert result.dnl[19] == -1.0
    assert result.dnl[20] == pytest.approx(22.0 / result.lsb_ps - 1.0)
    assert result.dnl_max == 1.0

    seen = {code_of(levels, skew) for skew in np.arange(200.0, 260.0, 0.25)}
    assert 20 not in seen
    assert {19, 21, 22} <= seen


def test_equal_transitions_miss_a_code():
    levels = 11.0 * INDEX
    levels[30] = levels[29]
    result = dnl_inl(levels)
    assert result.missing_codes == (30,)
    assert result.dnl[29] == -1.0


def test_dnl_inl_bad_input():
    with pytest.raises(ValueError, match="64"):
        dnl_inl(11.0 * INDEX[:-1])
    with pytest.raises(ValueError, match="NaN"):
        dnl_inl(np.r_[11.0 * INDEX[:-1], np.nan])
    with pytest.raises(ValueError, match="do not rise"):
        dnl_inl(-11.0 * INDEX)


# CODE FROM SKEW

def test_code_of_ideal_chain():
    levels = 11.0 * INDEX
    assert code_of(levels, -50.0) == 0
    assert code_of(levels, 10.99) == 0
    assert code_of(levels, 11.0) == 1
    assert code_of(levels, 351.0) == 31
    assert code_of(levels, 352.0) == 32
    assert code_of(levels, 703.9) == 63
    assert code_of(levels, 704.0) == 64
    assert code_of(levels, 1e6) == 64


def test_code_of_rises_with_skew():
    lsb, offset = ideal()
    offset[0::2] = 4.0
    offset[1::2] = -4.0
    levels = transitions(lsb, offset)
    codes = [code_of(levels, skew) for skew in np.arange(-20.0, 720.0, 1.0)]
    assert np.all(np.diff(codes) >= 0)
    assert codes[0] == 0 and codes[-1] == 64


def test_code_of_bad_input():
    with pytest.raises(ValueError):
        code_of(11.0 * INDEX, np.nan)
    with pytest.raises(ValueError, match="64"):
        code_of(11.0 * INDEX[:10], 5.0)
