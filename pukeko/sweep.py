from . import codes, transfer


def check_points(found, step_ff=5, reach_ff=100):
    """Codes by signed probe capacitance (fF), every step from -reach to +reach, or ValueError."""
    wanted = list(range(-reach_ff, reach_ff + 1, step_ff))
    if sorted(found) != wanted:
        missing = sorted(set(wanted) - set(found))
        extra = sorted(set(found) - set(wanted))
        raise ValueError(f"sweep points missing {missing[:5]}, unexpected {extra[:5]}")
    for cap, code in found.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= codes.STAGES:
            raise ValueError(f"code {code!r} at {cap} fF is not a code")
    return dict(sorted(found.items()))


def figures(found, step_ff=5, reach_ff=100):
    """Resolution over the unclipped points, and the codes at both ends of the sweep."""
    found = check_points(found, step_ff, reach_ff)
    inner = [(cap, code) for cap, code in found.items() if 0 < code < codes.STAGES]
    return {
        "resolution_ff": transfer.resolution([cap for cap, _ in inner], [code for _, code in inner]),
        "code_minus100": found[-reach_ff],
        "code_plus100": found[reach_ff],
    }
