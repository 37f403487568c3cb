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
