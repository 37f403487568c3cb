import numpy as np
import pytest

from pukeko.codes import bits_from_volts, consistent, count_code, first_one

VDD = 1.8


def thermometer(code):
    return np.array([0] * code + [1] * (64 - code))


# BITS FROM VOLTAGES

def test_threshold_and_order():
    volts = np.full(64, 0.05)
    volts[10:] = 1.75
    bits = bits_from_volts(volts, VDD)
    assert bits.tolist() == [0] * 10 + [1] * 54
    assert first_one(bits) == 10


def test_band_edges():
    # The band is 0.72 V .. 1.08 V for 1.8 V; levels just outside it decide.
    volts = np.full(64, 0.0)
    volts[0] = 0.719
    volts[1] = 1.081
    assert bits_from_volts(volts, VDD)[:2].tolist() == [0, 1]
    for level in (0.721, 0.9, 1.079):
        volts[5] = level
        with pytest.raises(ValueError, match="q6"):
            bits_from_volts(volts, VDD)


def test_bad_voltages():
    with pytest.raises(ValueError, match="64"):
        bits_from_volts(np.zeros(63), VDD)
    with pytest.raises(ValueError, match="NaN"):
        bits_from_volts(np.r_[np.zeros(63), np.nan], VDD)
    with pytest.raises(ValueError, match="positive"):
        bits_from_volts(np.zeros(64), 0.0)


# CODES

@pytest.mark.parametrize("code", [0, 1, 32, 63, 64])
def test_clean_thermometer(code):
    bits = thermometer(code)
    assert first_one(bits) == code
    assert count_code(bits) == code
    assert consistent(bits)


def test_q1_set_gives_zero_and_none_set_gives_64():
    assert first_one(thermometer(0)) == 0
    assert first_one(np.zeros(64, dtype=int)) == 64
    assert count_code(np.zeros(64, dtype=int)) == 64


def test_single_bubble_is_consistent():
    # Code 20 with q31 dropped to 0: first one 20, count 64 - 43 = 21.
    bits = thermometer(20)
    bits[30] = 0
    assert first_one(bits) == 20
    assert count_code(bits) == 21
    assert consistent(bits)


def test_early_one_is_not_consistent():
    # Code 20 with a stray one at q6: first one 5, count 64 - 45 = 19.
    bits = thermometer(20)
    bits[5] = 1
    assert first_one(bits) == 5
    assert count_code(bits) == 19
    assert not consistent(bits)


def test_bubble_two_codes_apart_is_not_consistent():
    bits = thermometer(20)
    bits[30] = 0
    bits[40] = 0
    assert first_one(bits) == 20
    assert count_code(bits) == 22
    assert not consistent(bits)


def test_bad_bits():
    with pytest.raises(ValueError, match="64"):
        first_one([0, 1])
    with pytest.raises(ValueError, match="0 or 1"):
        count_code(np.full(64, 2))
    with pytest.raises(ValueError, match="0 or 1"):
        first_one(["1"] * 64)
    assert first_one(thermometer(7).astype(bool)) == 7
