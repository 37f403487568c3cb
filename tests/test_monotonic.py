import math

import numpy as np
import pytest

from pukeko import monotonic

LSB = 23e-12
PER_FF = 0.16e-12  # skew per fF of probe
CAPS = list(range(0, 101, 5))


def front(line, per_ff=PER_FF):
    """Front-end skews fin - sin with a probe on one line: later fin on L1, later sin on L2."""
    sign = 1 if line == 1 else -1
    return {cap: 2e-12 + sign * per_ff * cap for cap in CAPS}


def stepped(codes, step=0.1 * LSB):
    return [4e-12 + step * index for index in range(len(codes))], codes


# FRONT END

def test_rising_skews_read_no_reversal():
    assert monotonic.skew_reversals(front(1), 1) == 0
    assert monotonic.skew_reversals(front(2), 2) == 0


def test_one_planted_dip_reads_one():
    skews = front(1)
    skews[45] = skews[40] - 0.01e-12
    assert monotonic.skew_reversals(skews, 1) == 1
    skews = front(2)
    skews[70] = skews[65] + 0.01e-12
    assert monotonic.skew_reversals(skews, 2) == 1


def test_swapped_sign_reads_every_step():
    assert monotonic.skew_reversals(front(2), 1) == 20
    assert monotonic.skew_reversals(front(1), 2) == 20


def test_garbled_front_end_record_fails():
    skews = front(1)
    del skews[35]
    with pytest.raises(ValueError, match=r"missing \[35\]"):
        monotonic.skew_reversals(skews, 1)
    with pytest.raises(ValueError, match=r"unexpected \[105\]"):
        monotonic.skew_reversals(front(1) | {105: 20e-12}, 1)
    skews = front(2)
    skews[50] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        monotonic.skew_reversals(skews, 2)
    with pytest.raises(ValueError, match="line must be 1 or 2"):
        monotonic.skew_reversals(front(1), 0)


# STEPPED CHAIN

def test_codes_that_only_rise_read_no_reversal():
    assert monotonic.code_reversals(*stepped([32] * 5 + [33] * 6), 0.1 * LSB) == 0


def test_one_planted_fall_reads_one():
    assert monotonic.code_reversals(*stepped([32] * 4 + [33, 32] + [33] * 5), 0.1 * LSB) == 1
    assert monotonic.code_reversals(*stepped([31, 32, 32, 34, 33, 33]), 0.1 * LSB) == 1


def test_codes_falling_with_the_skew_read_every_fall():
    assert monotonic.code_reversals(*stepped([33] * 5 + [32] * 6), 0.1 * LSB) == 1
    assert monotonic.code_reversals(*stepped([34, 33, 32]), 0.1 * LSB) == 2


def test_garbled_stepped_record_fails():
    skews, codes = stepped([32] * 5 + [33] * 6)
    with pytest.raises(ValueError, match="11 skews but 10 codes"):
        monotonic.code_reversals(skews, codes[:-1], 0.1 * LSB)
    with pytest.raises(ValueError, match="do not rise"):
        monotonic.code_reversals(skews[:4] + [skews[5], skews[4]] + skews[6:], codes, 0.1 * LSB)
    with pytest.raises(ValueError, match="NaN"):
        monotonic.code_reversals(skews[:3] + [math.nan] + skews[4:], codes, 0.1 * LSB)
    with pytest.raises(ValueError, match="over the largest"):
        monotonic.code_reversals(*stepped([32] * 5 + [33] * 6, step=0.12 * LSB), 0.1 * LSB)
    with pytest.raises(ValueError, match="over the largest"):
        monotonic.code_reversals(skews[:5] + skews[6:], codes[:5] + codes[6:], 0.1 * LSB)
    with pytest.raises(ValueError, match="not a code"):
        monotonic.code_reversals(skews, codes[:5] + [32.5] + codes[6:], 0.1 * LSB)
    with pytest.raises(ValueError, match="not a code"):
        monotonic.code_reversals(skews, codes[:5] + [65] + codes[6:], 0.1 * LSB)


def test_a_record_that_never_moves_fails():
    with pytest.raises(ValueError, match="did not cross a transition"):
        monotonic.code_reversals(*stepped([32] * 11), 0.1 * LSB)


def test_signed_skew_follows_the_line():
    assert monotonic.signed_skew(np.array([1.0, 2.0]), 2).tolist() == [-1.0, -2.0]
    assert monotonic.signed_skew(3.0, 1) == 3.0


# CODE OF A RACE

def test_code_of_a_race_is_its_first_one():
    volts = [0.05] * 31 + [1.75, 0.02, 1.78]
    assert monotonic.read_code(volts, 1.8) == 31
    assert monotonic.read_code(volts[:32], 1.8) == 31


def test_a_race_without_a_one_or_with_an_undecided_latch_fails():
    with pytest.raises(ValueError, match="no latch up to q34 read one"):
        monotonic.read_code([0.05] * 34, 1.8)
    with pytest.raises(ValueError, match="undecided"):
        monotonic.read_code([0.05] * 30 + [0.9, 1.75], 1.8)
