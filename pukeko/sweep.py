from . import codes, transfer

POINTS = (-100, -80, -60, -40, -20, 0, 20, 40, 60, 80, 100)


def read_points(text, points=POINTS):
    """Codes by signed probe capacitance (fF) from the 'sweep_point' lines of a sweep log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("sweep_point"):
            continue
        words = line.split()
        if len(words) != 3 + codes.STAGES:
            raise ValueError(f"garbled sweep line: {line[:80]}")
        try:
            probe, finished = float(words[1]), float(words[2])
            levels = [float(word) for word in words[3:]]
        except ValueError:
            raise ValueError(f"garbled sweep line: {line[:80]}") from None
        if probe != round(probe) or int(probe) in found:
            raise ValueError(f"sweep point {words[1]} is not a new whole number of fF")
        if finished != 1:
            raise ValueError(f"done was low at capture with {probe:g} fF")
        if any(level not in (0, 1) for level in levels):
            raise ValueError(f"latch levels at {probe:g} fF are not all 0 or 1")
        found[int(probe)] = codes.first_one([int(level) for level in levels])
    if sorted(found) != sorted(points):
        raise ValueError(f"sweep points {sorted(found)} found, {sorted(points)} expected")
    return found


def figures(found):
    """Resolution over the unclipped points, and the codes at both ends of the sweep."""
    inner = sorted((cap, code) for cap, code in found.items() if 0 < code < codes.STAGES)
    return {
        "resolution_ff": transfer.resolution([cap for cap, _ in inner], [code for _, code in inner]),
        "code_minus100": found[-100],
        "code_plus100": found[100],
    }
