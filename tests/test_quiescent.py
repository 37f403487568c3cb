from pathlib import Path

import pytest

from pukeko import quiescent

ROOT = Path(__file__).resolve().parent.parent
CELLS = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("fast_element", "tap_buffer", "nand_latch"))

STAGE = CELLS + """
.subckt stage fin sin q vbn vdd vss
XF fin f vbn vdd vss fast_element
XS sin s vbn vdd vss fast_element
XTF f tf vdd vss tap_buffer
XTS s ts vdd vss tap_buffer
XL tf ts q vdd vss nand_latch
.ends stage
"""

FLAT = """
.subckt pair a y vdd vss
X0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 open a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 fight vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 fight vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 m mr 100
Cm m vss 1f
.ends pair
"""


def test_idle_stage_settles_at_its_rails():
    found = quiescent.levels(STAGE, "stage", {"fin": 0, "sin": 0, "vbn": quiescent.BIAS})
    assert found["xf.mid"] == 1 and found["f"] == 0 and found["xf.tail"] == 0
    assert found["xtf.mid"] == 1 and found["tf"] == 0
    assert found["xl.qs"] == 1 and found["xl.qr"] == 1 and found["xl.ns"] == 0 and found["xl.qd"] == 0
    assert "q" not in found and "fin" not in found


def test_open_and_fighting_nodes_are_left_out():
    found = quiescent.levels(FLAT, "pair", {"a": 0})
    assert found == {"m": 1, "mr": 1}
    found = quiescent.levels(FLAT, "pair", {"a": 1})
    assert found == {"m": 0, "mr": 0, "open": 0}


def test_an_unknown_gate_leaves_its_node_out():
    found = quiescent.levels(FLAT, "pair", {})
    assert "m" not in found and "open" not in found


def test_nodeset_lines_take_the_instance_and_supply():
    text = quiescent.nodeset({"mid": 1, "f": 0}, "xchain.", 1.62)
    assert text.splitlines() == [".nodeset v(xchain.f)=0", ".nodeset v(xchain.mid)=1.62"]


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no vernier_chain"):
        quiescent.levels(FLAT, "vernier_chain", {})
