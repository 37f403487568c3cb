import pytest

from pukeko.alarm import Calibration, Slot, alarms, calibrate


def calibrated(b, c1, c2):
    return calibrate(Slot(b, True), Slot(c1, True), Slot(c2, True))


# CALIBRATION

def test_thresholds_follow_the_references():
    assert calibrated(32, 40, 24) == Calibration(32, 4, 4, True)
    assert calibrated(32, 42, 27) == Calibration(32, 5, 3, True)


def test_small_reference_steps_hold_the_minimum():
    assert calibrated(32, 35, 29) == Calibration(32, 3, 3, True)


def test_failed_calibrations():
    assert not calibrated(32, 34, 24).valid
    assert not calibrated(32, 40, 30).valid
    assert not calibrated(60, 64, 50).valid
    assert not calibrate(Slot(32, True), Slot(40, False), Slot(24, True)).valid
    assert not calibrate(Slot(32, False), Slot(40, True), Slot(24, True)).valid


# DETECTION

@pytest.mark.parametrize("code, expected", [
    (35, False), (36, True), (29, False), (28, True), (32, False), (63, True), (1, True),
])
def test_band_edges(code, expected):
    assert alarms(calibrated(32, 40, 24), Slot(code, True)) is expected


def test_unprobed_drift_of_four_codes_alarms():
    # Calibrated at b = 30 with the minimum thresholds, an unprobed 34 is at b + T1.
    assert alarms(calibrated(30, 35, 25), Slot(34, True))


def test_probe_below_the_threshold_is_missed():
    assert not alarms(calibrated(34, 39, 29), Slot(36, True))


def test_slot_faults_alarm_inside_the_band():
    calibration = calibrated(32, 40, 24)
    assert alarms(calibration, Slot(32, False))
    assert alarms(Calibration(32, 4, 4, False), Slot(32, True))


def test_overflow_codes_alarm_even_with_a_wide_band():
    wide = Calibration(32, 40, 40, True)
    assert alarms(wide, Slot(0, True))
    assert alarms(wide, Slot(64, True))
    assert not alarms(wide, Slot(1, True))


def test_codes_outside_the_chain_are_refused():
    with pytest.raises(ValueError):
        alarms(calibrated(32, 40, 24), Slot(65, True))
