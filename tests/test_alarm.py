import pytest

from pukeko.alarm import Calibration, Slot, alarms, calibrate, offset_ff, powers_up_alarmed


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


# STORED OFFSET

def test_offset_follows_the_gain():
    assert offset_ff(calibrated(38, 44, 32), 44, 32) == pytest.approx(40.0)
    assert offset_ff(calibrated(26, 33, 20), 33, 20) == pytest.approx(-36.923, abs=1e-3)
    assert offset_ff(calibrated(32, 40, 24), 40, 24) == 0.0


def test_offset_needs_a_valid_calibration():
    with pytest.raises(ValueError, match="failed calibration"):
        offset_ff(calibrated(32, 34, 24), 34, 24)
    with pytest.raises(ValueError):
        offset_ff(Calibration(32, 3, 3, True), 24, 40)


def test_unprobed_drift_in_codes_stays_quiet_in_ff():
    # +12 % on L1 reads 41 hot and 38 cold: 3 codes apart, under 8 fF apart.
    stored = offset_ff(calibrated(41, 49, 35), 49, 35)
    assert stored == pytest.approx(51.43, abs=0.01)
    assert not powers_up_alarmed(stored, Slot(38, True), Slot(44, True), Slot(33, True))
    assert powers_up_alarmed(stored, Slot(38, True), Slot(45, True), Slot(30, True))


def test_probe_at_power_up_alarms_on_either_line():
    stored = offset_ff(calibrated(38, 44, 32), 44, 32)
    assert powers_up_alarmed(stored, Slot(43, True), Slot(49, True), Slot(37, True))
    assert powers_up_alarmed(stored, Slot(34, True), Slot(40, True), Slot(28, True))


def test_tolerance_edges():
    # 35, 43, 27 is an offset of exactly +15 fF.
    assert not powers_up_alarmed(0.0, Slot(35, True), Slot(43, True), Slot(27, True))
    assert powers_up_alarmed(-0.1, Slot(35, True), Slot(43, True), Slot(27, True))
    assert not powers_up_alarmed(30.0, Slot(35, True), Slot(43, True), Slot(27, True))
    assert powers_up_alarmed(30.1, Slot(35, True), Slot(43, True), Slot(27, True))


def test_failed_power_up_calibration_alarms():
    assert powers_up_alarmed(0.0, Slot(32, True), Slot(34, True), Slot(24, True))
    assert powers_up_alarmed(0.0, Slot(32, True), Slot(40, False), Slot(24, True))
