from dataclasses import dataclass

from .checks import integer
from .codes import STAGES
from .margins import thresholds


@dataclass(frozen=True)
class Slot:
    code: int
    done: bool  # done high at capture


@dataclass(frozen=True)
class Calibration:
    b: int
    t1: int
    t2: int
    valid: bool


def calibrate(base, ref1, ref2):
    """The controller's stored baseline and thresholds from its three calibration slots."""
    limits = thresholds(base.code, ref1.code, ref2.code)
    valid = limits.valid and base.done and ref1.done and ref2.done
    return Calibration(base.code, limits.t1, limits.t2, valid)


def alarms(calibration, slot):
    """True when the controller raises the alarm on a detection slot."""
    code = integer(slot.code, "code", 0, STAGES)
    if not calibration.valid or not slot.done or code in (0, STAGES):
        return True
    return code >= calibration.b + calibration.t1 or code <= calibration.b - calibration.t2


# STORED BASELINE
# The baseline is stored as an offset in fF from the calibration's own gain, since the code
# baseline drifts by more than a probe's worth of codes between supply and temperature states.
CENTRE = 32  # code of balanced lines
REFERENCES_FF = 80.0  # c1 - c2 spans both 40 fF references
STORED_TOLERANCE_FF = 15.0


def offset_ff(calibration, c1, c2):
    """Baseline offset o = 80 fF (b - 32) / (c1 - c2) of a valid calibration."""
    c1 = integer(c1, "c1", 0, STAGES)
    c2 = integer(c2, "c2", 0, STAGES)
    if not calibration.valid:
        raise ValueError("a failed calibration has no offset")
    if c1 <= c2:
        raise ValueError(f"c1 = {c1} is not above c2 = {c2}")
    return REFERENCES_FF * (calibration.b - CENTRE) / (c1 - c2)


def power_up_offset(base, ref1, ref2):
    """Offset in fF of a power-up calibration, or None when it fails."""
    calibration = calibrate(base, ref1, ref2)
    return offset_ff(calibration, ref1.code, ref2.code) if calibration.valid else None


def stored_alarm(stored_ff, powered_ff):
    """True when the power-up calibration failed (None) or moved the offset more than S from the stored one."""
    return powered_ff is None or abs(powered_ff - stored_ff) > STORED_TOLERANCE_FF


def powers_up_alarmed(stored_ff, base, ref1, ref2):
    """True when a power-up calibration fails or moves the offset more than S from the stored one."""
    return stored_alarm(stored_ff, power_up_offset(base, ref1, ref2))
