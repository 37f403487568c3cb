import pytest

from pukeko import sweep


def ramp(per_code, centre=32):
    return {cap: min(64, max(0, centre + round(cap / per_code))) for cap in range(-100, 101, 5)}


def test_ramp_gives_its_resolution():
    result = sweep.figures(ramp(5.0))
    assert result["resolution_ff"] == pytest.approx(5.0, rel=0.02)
    assert result["code_minus100"] == 12
    assert result["code_plus100"] == 52


def test_clipped_ends_are_left_out_of_the_slope():
    found = ramp(2.5)
    assert found[100] == 64 and found[-100] == 0
    assert sweep.figures(found)["resolution_ff"] == pytest.approx(2.5, rel=0.05)


def test_probe_on_the_wrong_line_raises():
    swapped = {cap: 32 - round(cap / 5.0) for cap in range(-100, 101, 5)}
    with pytest.raises(ValueError, match="falls"):
        sweep.figures(swapped)


def test_missing_or_garbled_point_raises():
    codes = ramp(5.0)
    del codes[40]
    with pytest.raises(ValueError, match=r"missing \[40\]"):
        sweep.figures(codes)
    codes = ramp(5.0)
    codes[35] = 32.5
    with pytest.raises(ValueError, match="not a code"):
        sweep.figures(codes)
    codes = ramp(5.0) | {102: 40}
    with pytest.raises(ValueError, match=r"unexpected \[102\]"):
        sweep.figures(codes)
