import pytest

from pukeko import sweep


def line(probe, code, finished=1):
    bits = [0] * code + [1] * (64 - code)
    return f"sweep_point {probe} {finished} " + " ".join(map(str, bits))


def log(codes_by_cap):
    return "\n".join(["other output"] + [line(cap, code) for cap, code in codes_by_cap.items()])


def ramp(per_code):
    return {cap: min(64, max(0, 32 + round(cap / per_code))) for cap in sweep.POINTS}


def test_ramp_gives_its_resolution():
    found = sweep.read_points(log(ramp(5.0)))
    result = sweep.figures(found)
    assert result["resolution_ff"] == pytest.approx(5.0, rel=0.02)
    assert result["code_minus100"] == 12
    assert result["code_plus100"] == 52


def test_clipped_ends_are_left_out_of_the_slope():
    found = sweep.read_points(log(ramp(2.5)))
    assert found[100] == 64 and found[-100] == 0
    assert sweep.figures(found)["resolution_ff"] == pytest.approx(2.5, rel=0.05)


def test_probe_on_the_wrong_line_raises():
    swapped = {cap: 32 - round(cap / 5.0) for cap in sweep.POINTS}
    with pytest.raises(ValueError, match="falls"):
        sweep.figures(sweep.read_points(log(swapped)))


def test_missing_point_raises():
    codes = ramp(5.0)
    del codes[40]
    with pytest.raises(ValueError, match="expected"):
        sweep.read_points(log(codes))


def test_garbled_line_raises():
    text = log(ramp(5.0)) + "\nsweep_point 20 1 0 1"
    with pytest.raises(ValueError, match="garbled"):
        sweep.read_points(text)


def test_undecided_chain_raises():
    text = log(ramp(5.0)).replace(line(0, 32), line(0, 32, finished=0))
    with pytest.raises(ValueError, match="done was low"):
        sweep.read_points(text)


def test_undecided_latch_level_raises():
    text = log(ramp(5.0)).replace(line(0, 32), line(0, 32).replace(" 1 1 1", " 0.5 1 1", 1))
    with pytest.raises(ValueError, match="not all 0 or 1"):
        sweep.read_points(text)
