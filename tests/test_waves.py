from pathlib import Path

import numpy as np
import pytest

from pukeko.waves import crossing, read_wrdata, value_at

CASES = Path(__file__).parent / "cases"
LAYOUTS = [
    "wrdata_paired.txt",
    "wrdata_paired_names.txt",
    "wrdata_single.txt",
    "wrdata_single_names.txt",
]


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# READER ON NGSPICE OUTPUT

@pytest.mark.parametrize("name", LAYOUTS)
def test_every_layout_reads_the_same(name):
    waves = read_wrdata(CASES / name, ["v(a)", "v(b)"])
    time, ramp = waves["v(a)"]
    assert time.size == 62
    assert time[0] == 0.0 and time[-1] == pytest.approx(2e-9)
    assert value_at(time, ramp, 1e-9) == pytest.approx(1.8)

    # RC response to a ramp: 1.8 V * (1 - tau/T * (1 - exp(-T/tau))), tau = T/2
    time, filtered = waves["v(b)"]
    assert value_at(time, filtered, 1e-9) == pytest.approx(1.8 * (1 - 0.5 * (1 - np.exp(-2))), abs=2e-3)


def test_header_allows_subset_and_order():
    waves = read_wrdata(CASES / "wrdata_paired_names.txt", ["V(B)"])
    assert list(waves) == ["V(B)"]
    time, values = waves["V(B)"]
    assert values[-1] == pytest.approx(0.673086557)


def test_name_not_in_header():
    with pytest.raises(ValueError, match="not in the header"):
        read_wrdata(CASES / "wrdata_single_names.txt", ["v(a)", "v(c)"])


def test_headerless_name_count_must_fit():
    with pytest.raises(ValueError, match="4 columns do not fit 1 vectors"):
        read_wrdata(CASES / "wrdata_paired.txt", ["v(a)"])


def test_paired_file_read_as_single_scale():
    # Four columns also fit three vectors on one scale, but then column 3 is time again.
    with pytest.raises(ValueError, match="repeats the scale"):
        read_wrdata(CASES / "wrdata_paired.txt", ["v(a)", "v(b)", "v(c)"])


def test_single_scale_file_read_as_paired(tmp_path):
    path = write(tmp_path, "0 1 2 3\n1 4 5 6\n2 7 8 9\n")
    with pytest.raises(ValueError, match="should repeat the scale"):
        read_wrdata(path, ["x", "y"])
    waves = read_wrdata(path, ["x", "y", "z"])
    assert waves["z"][1].tolist() == [3.0, 6.0, 9.0]


# READER ON BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(write(tmp_path, "\n\n"), ["v(a)"])


def test_short_row(tmp_path):
    path = write(tmp_path, "0 0 0 0\n1 1 1\n2 2 2 2\n")
    with pytest.raises(ValueError, match=":2: 3 columns, expected 4"):
        read_wrdata(path, ["a", "b"])


def test_non_numeric_cell(tmp_path):
    path = write(tmp_path, "0 0 0 0\n1 1 1 1.2.3\n")
    with pytest.raises(ValueError, match="non-numeric cell '1.2.3'"):
        read_wrdata(path, ["a", "b"])


def test_nan_cell(tmp_path):
    path = write(tmp_path, "0 0\n1 nan\n")
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(path, ["a"])


def test_too_few_rows(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n")
    with pytest.raises(ValueError, match="1 data rows"):
        read_wrdata(path, ["v(a)"])


def test_blank_line_between_segments(tmp_path):
    path = write(tmp_path, "0 0\n1 1\n\n0 0\n1 1\n")
    with pytest.raises(ValueError, match="blank line"):
        read_wrdata(path, ["a"])


def test_bad_name_list():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_paired.txt", "v(a)")
    with pytest.raises(ValueError, match="duplicate"):
        read_wrdata(CASES / "wrdata_paired.txt", ["v(a)", "V(A)"])


# CROSSINGS

@pytest.fixture(scope="module")
def triangle():
    return read_wrdata(CASES / "wrdata_single_names.txt", ["v(a)"])["v(a)"]


def test_rising_and_falling_edge(triangle):
    time, values = triangle
    assert crossing(time, values, 0.9) == pytest.approx(0.5e-9, rel=1e-9)
    assert crossing(time, values, 0.9, rising=False) == pytest.approx(1.5e-9, rel=1e-9)
    assert crossing(time, values, 0.45) == pytest.approx(0.25e-9, rel=1e-9)


def test_crossing_after():
    time = np.arange(6.0)
    values = np.array([0, 2, 0, 2, 0, 2.0])
    assert crossing(time, values, 1.0) == 0.5
    assert crossing(time, values, 1.0, after=0.5) == 2.5
    assert crossing(time, values, 1.0, rising=False, after=2.0) == 3.5
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing(time, values, 1.0, after=4.5)


def test_no_crossing():
    with pytest.raises(ValueError, match="no falling crossing"):
        crossing([0, 1, 2], [0, 1, 2], 1.5, rising=False)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing([0, 1, 2], [0, 1, 2], 3.0)


def test_crossing_bad_input():
    with pytest.raises(ValueError, match="strictly increasing"):
        crossing([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError, match="points"):
        crossing([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="NaN"):
        crossing([0, 1, 2], [0, np.nan, 2], 0.5)


# INTERPOLATION

def test_value_at():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, 1.0]
    assert value_at(time, values, 0.25) == 0.5
    assert value_at(time, values, 2.0) == 1.5
    assert value_at(time, values, 3.0) == 1.0


def test_value_at_outside_record():
    with pytest.raises(ValueError, match="outside"):
        value_at([0, 1], [0, 1], 1.0001)
    with pytest.raises(ValueError, match="outside"):
        value_at([0, 1], [0, 1], -1e-12)
