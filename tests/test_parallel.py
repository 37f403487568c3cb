import pytest

from pukeko import parallel

UNITS = """* cell
.subckt cell a b vbn vss
X0 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=1
X1 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=0.42 l=1
X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=1
X3 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.5 ps=5
+ w=2 l=0.15
Cw0 a vss 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_instance():
    merged = parallel.merge(UNITS)
    found = devices(merged)
    assert len(found) == 2
    units = found[0]
    assert units[1:6] == ["tail", "vbn", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "mult=3" in units and "m=3" in units
    assert "ad=0.2" in units and "as=0.2" in units and "pd=2" in units


def test_single_devices_and_other_lines_stay():
    merged = parallel.merge(UNITS)
    switch = devices(merged)[1]
    assert switch[1:4] == ["a", "b", "tail"] and "w=2" in switch and not any(word.startswith("m") for word in switch[6:])
    assert "Cw0 a vss 1.5e-15" in merged and merged.splitlines()[1].startswith(".subckt cell")
    assert merged.rstrip().endswith(".ends cell")


def test_other_gate_or_size_is_not_merged():
    text = UNITS.replace("X2 tail vbn vss", "X2 tail vbp vss")
    assert len(devices(parallel.merge(text))) == 3
    text = UNITS.replace("X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=1",
                         "X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=2")
    assert len(devices(parallel.merge(text))) == 3


def test_unreadable_devices_fail():
    with pytest.raises(ValueError, match="already carries"):
        parallel.merge(UNITS.replace("w=0.42 l=1\nX1", "w=0.42 l=1 m=2\nX1"))
    with pytest.raises(ValueError, match="without a value"):
        parallel.merge(UNITS.replace("ps=3 w=0.42", "ps=3 0.42"))
    with pytest.raises(ValueError, match="no w or l"):
        parallel.merge(".subckt c a\nX0 a a a a sky130_fd_pr__nfet_01v8 ad=1\n.ends\n")
    with pytest.raises(ValueError, match="not a number"):
        parallel.merge(UNITS.replace("ad=0.3 pd=3 as=0.1", "ad=x pd=3 as=0.1"))
