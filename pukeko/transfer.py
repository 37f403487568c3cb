import numpy as np

from .checks import finite_array, finite_number
from .codes import STAGES


def _sweep(caps_ff, codes, min_points):
    caps = finite_array(caps_ff, "capacitances", min_points)
    codes = finite_array(codes, "codes", min_points)
    if caps.size != codes.size:
        raise ValueError(f"{caps.size} capacitances but {codes.size} codes")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > STAGES)):
        raise ValueError(f"codes must be integers in 0..{STAGES}")
    return caps, codes


def resolution(caps_ff, codes):
    """Capacitance per code (fF) from a least-squares line of code against signed probe capacitance."""
    caps, codes = _sweep(caps_ff, codes, 3)

    # A clipped point pulls the slope down, so the sweep must stay on the ramp.
    clipped = (codes == 0) | (codes == STAGES)
    if np.any(clipped):
        raise ValueError(f"clipped codes at {caps[clipped]} fF; drop them before the fit")
    if np.ptp(caps) == 0:
        raise ValueError("all capacitances are equal; the slope is undefined")

    slope = np.polyfit(caps, codes, 1)[0]
    if not slope > 0:
        raise ValueError(
            f"code falls with capacitance on L1 (slope {slope:.4g} per fF); "
            "check the sign convention or the line assignment"
        )
    return float(1.0 / slope)


def code_at(caps_ff, codes, cap_ff, tolerance_ff=1e-6):
    """Code recorded in the sweep at cap_ff; raise if that point was not simulated."""
    caps, codes = _sweep(caps_ff, codes, 1)
    cap_ff = finite_number(cap_ff, "cap_ff")
    hits = codes[np.abs(caps - cap_ff) <= tolerance_ff]
    if hits.size == 0:
        raise ValueError(f"no point at {cap_ff} fF in the sweep")
    if np.any(hits != hits[0]):
        raise ValueError(f"conflicting codes {hits.tolist()} at {cap_ff} fF")
    return int(hits[0])
