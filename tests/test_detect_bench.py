import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench_tools  # noqa: E402
import composition  # noqa: E402
import detect  # noqa: E402
from pukeko import compose  # noqa: E402
from pukeko.margins import Thresholds  # noqa: E402


# SETTINGS AND TEMPLATES

def test_settings_need_every_path(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.62"}
    bench = bench_tools.settings(environment)
    assert bench["vdd"] == 1.62
    assert bench["netlist"] == netlist
    with pytest.raises(bench_tools.BenchError, match="SIGNOFF_NETLIST"):
        bench_tools.settings({key: value for key, value in environment.items() if key != "SIGNOFF_NETLIST"})
    with pytest.raises(bench_tools.BenchError, match="does not exist"):
        bench_tools.settings(environment | {"SIGNOFF_HEADER": str(tmp_path / "missing.spice")})
    with pytest.raises(bench_tools.BenchError, match="not a number"):
        bench_tools.settings(environment | {"SIGNOFF_VDD": "1.8V"})


def test_fill_needs_every_place_and_value():
    assert bench_tools.fill("a @ONE@ b @TWO@ @ONE@", {"ONE": 1, "TWO": "x"}) == "a 1 b x 1"
    with pytest.raises(bench_tools.BenchError, match="no value for TWO"):
        bench_tools.fill("@ONE@ @TWO@", {"ONE": 1})
    with pytest.raises(bench_tools.BenchError, match="no place for THREE"):
        bench_tools.fill("@ONE@", {"ONE": 1, "THREE": 3})


def test_every_template_fills(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vernier_chain fin sin\n.ends\n")
    bench = {"header": Path("/run/header.spice"), "netlist": netlist, "dir": Path("/run"), "vdd": 1.8}
    states = {name: detect.state_of(name) for name in ("p12_base", "0_far2")}
    text = composition.front_end_deck(bench, states, (3e-15, 4e-15))
    assert "cload1 fin_l1 0 3e-15" in text and "cload2 fin_l2 0 4e-15" in text
    assert "foreach state p12_base 0_far2" in text
    assert "compose scale1_of values 1.12 1" in text
    assert "compose far2_of values 0 4e-14" in text
    chain = composition.chain_deck(bench, states["0_far2"])
    assert ".param scale1=1 scale2=1 near1=0 near2=0 far1=0 far2=4e-14 enable1=0 enable2=0" in chain
    assert "integ i(vinf) from=$&charge_from" in chain and "@" not in chain
    assert "xchain.f64" in chain and "xchain.s0" in chain
    noise = detect.noise_deck(bench, 3e-15)
    assert "@" not in noise and f".include {ROOT}/cells/tap_buffer.spice" in noise


def test_chain_parts_only_where_the_netlist_lacks_them(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt vernier_chain fin sin\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert [path.stem for path in bench_tools.chain_parts(flat)] == list(bench_tools.CHAIN_PARTS)
    assert "initial_delay" not in bench_tools.part_includes(flat)
    tree = tmp_path / "tree.spice"
    tree.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in bench_tools.CHAIN_PARTS))
    assert bench_tools.chain_parts(tree) == [] and bench_tools.part_includes(tree) == ""


def test_top_level_keeps_only_the_detector():
    text = (ROOT / "cells" / "detector.spice").read_text()
    block = bench_tools.top_level(text, composition.LISTED)
    assert block.startswith(".subckt detector") and ".include" not in block
    with pytest.raises(bench_tools.BenchError, match="lacks"):
        bench_tools.top_level(text, ["bias_mirror"])
    with pytest.raises(bench_tools.BenchError, match="own definitions"):
        bench_tools.top_level(text.replace("XBIAS", ".include x.spice\nXBIAS"), composition.LISTED)
    with pytest.raises(bench_tools.BenchError, match="0 times"):
        bench_tools.top_level("* nothing\n", composition.LISTED)


# LINE STATES

def test_line_states():
    assert len(detect.all_states()) == 21
    plus = detect.state_of("p12_probe1").parameters()
    assert plus["scale1"] == pytest.approx(1.12) and plus["scale2"] == 1 and plus["near1"] == pytest.approx(40e-15)
    minus = detect.state_of("m12_ref2").parameters()
    assert minus["scale1"] == 1 and minus["scale2"] == pytest.approx(1.12)
    assert (minus["enable1"], minus["enable2"]) == (0, 1)
    assert detect.state_of("0_far1").parameters()["far1"] == pytest.approx(40e-15)
    with pytest.raises(bench_tools.BenchError, match="unknown line state"):
        detect.state_of("p24_base")
    with pytest.raises(bench_tools.BenchError, match="unknown line state"):
        detect.state_of("0_probe3")


def test_front_end_times_need_every_state():
    log = "state a\nfin = 1.2e-9\nsin = 1.1e-9\nstate b\nfin = 1.3e-9\nsin = 1.0e-9\nstate end\n"
    assert composition.front_end_times(log, "front", ["a", "b"])["b"] == (1.3e-9, 1.0e-9)
    with pytest.raises(bench_tools.BenchError, match="expected"):
        composition.front_end_times(log, "front", ["a", "b", "c"])
    with pytest.raises(bench_tools.BenchError, match="no value for sin"):
        composition.front_end_times(log.replace("sin = 1.0e-9\n", ""), "front", ["a", "b"])


def chain_log(fin, sin, fast, slow, charge=3e-15 * 1.8, slow_charge=4e-15 * 1.8):
    rows = ["state chain", f"fin = {fin:.9e}", f"sin = {sin:.9e}", f"charge_fin = {charge:.6e}", f"charge_sin = {slow_charge:.6e}",
            f"done_at = {max(fast[-1], slow[-1]) + 0.2e-9:.9e}"]
    rows += [f"f{stage} = {value:.9e}" for stage, value in enumerate(fast)]
    rows += [f"s{stage} = {value:.9e}" for stage, value in enumerate(slow)]
    return "\n".join(rows + ["state end", ""])


def test_read_chain():
    stages = np.arange(65)
    fast, slow = 1e-9 + 80e-12 * (stages + 1), 1e-9 + 100e-12 * (stages + 1)
    run, loads = composition.read_chain(chain_log(1e-9, 1e-9, fast, slow), "chain", 1.8)
    assert loads == pytest.approx((3e-15, 4e-15))
    assert np.allclose(compose.stage_lsbs(run), 20e-12)
    assert composition.chain_duration(run) == pytest.approx(100e-12 * 65 + 0.2e-9)
    with pytest.raises(bench_tools.BenchError, match="no value for s64"):
        composition.read_chain(chain_log(1e-9, 1e-9, fast, slow[:64]), "chain", 1.8)
    with pytest.raises(bench_tools.BenchError, match="loads"):
        composition.read_chain(chain_log(1e-9, 1e-9, fast, slow, charge=-1e-15), "chain", 1.8)
    with pytest.raises(bench_tools.BenchError, match="no chain state"):
        composition.read_chain("state other\nstate end\n", "chain", 1.8)


def test_composition_check_in_lsb():
    stages = np.arange(65)
    fast, slow = 1e-9 + 80e-12 * (stages + 1), 1e-9 + 100e-12 * (stages + 1)
    chain = compose.chain_run(1e-9, 1e-9, fast, slow)
    levels = compose.transitions(chain, np.zeros(64))
    # The detector's inputs are 210 ps apart (code 9), and its slow chain runs 4 ps late past stage 9.
    measured = compose.chain_run(1.21e-9, 1.0e-9, fast + 0.21e-9, slow + 4e-12 * (stages >= 9))
    record = composition.DetectorState(measured, 9, True)
    worst, lines = composition.composition_check(chain, levels, {"s": (1.21e-9, 1.0e-9)}, {"s": record}, 20e-12)
    assert worst == pytest.approx(0.2)
    assert "latched code 9, composed 9" in lines[0]


# LATCH OFFSETS

def test_tap_offsets_from_both_sides():
    decisions = np.zeros((3, 64), dtype=bool)
    skews = np.zeros((3, 64))
    skews[:, 0] = [-4.0, 2.0, 0.5]
    decisions[:, 0] = [False, True, True]
    skews[:, 1:] = [[-1.0], [1.0], [0.0]]
    decisions[:, 1:] = [[False], [True], [False]]
    offsets, widest = detect.tap_offsets(decisions, skews)
    assert offsets[0] == pytest.approx(-1.75)
    assert offsets[1] == pytest.approx(0.5)
    assert widest == pytest.approx(4.5)


def test_tap_offsets_refuse_crossed_decisions():
    decisions = np.zeros((2, 64), dtype=bool)
    decisions[1] = True
    skews = np.zeros((2, 64))
    skews[1] = 1.0
    skews[1, 5] = -1.0
    with pytest.raises(bench_tools.BenchError, match=r"latches \[6\]"):
        detect.tap_offsets(decisions, skews)
    with pytest.raises(bench_tools.BenchError, match="both ways"):
        detect.tap_offsets(np.zeros((2, 64), dtype=bool), skews)


def test_latch_skew_delays_the_slow_edge():
    skews = np.zeros(64)
    skews[2], skews[3] = 5.0, -2.5
    lines = detect.latch_commands(skews, 1.8)
    assert "alter vslow3 dc = 5" in lines
    assert "alter vslow4 dc = -2.5" in lines
    assert "meas tran q64 find v(q64) at=1.1e-09" in lines


class FakeLatches:
    """Latch array with known driver skews and offsets, answering the bench's commands."""

    def __init__(self, driver_ps, offset_ps):
        self.driver, self.offset, self.runs = driver_ps, offset_ps, 0

    def command(self, lines):
        self.runs += 1
        source = np.zeros(64)
        for line in lines:
            words = line.split()
            if words[:1] == ["alter"]:
                source[int(words[1][len("vslow"):]) - 1] = float(words[4])
        tap = source + self.driver
        rows = ["state latch"]
        for stage in range(64):
            rows += [f"f{stage + 1} = 3e-10", f"s{stage + 1} = {3e-10 + tap[stage] * 1e-12:.9e}",
                     f"q{stage + 1} = {1.8 if tap[stage] > self.offset[stage] else 0.0}"]
        return "\n".join(rows + ["state end"])


def test_latch_offsets_found_around_the_driver_skew():
    rng = np.random.default_rng(7)
    driver = rng.uniform(-5.0, 5.0, 64)
    offset = rng.uniform(-10.0, 10.0, 64)
    offset[0], offset[1] = 14.0, -14.0
    fake = FakeLatches(driver, offset)
    found, widest = detect.latch_offsets(fake, 1.8)
    assert fake.runs == 3 + detect.LATCH_STEPS
    assert np.max(np.abs(found - offset)) <= widest / 2 + 1e-4


def test_latch_offset_outside_the_bracket_fails():
    offset = np.zeros(64)
    offset[9] = detect.LATCH_RANGE_PS + 3.0
    with pytest.raises(bench_tools.BenchError, match=r"does not bracket items \[9\]"):
        detect.latch_offsets(FakeLatches(np.zeros(64), offset), 1.8)


# JITTER

def test_path_elements_follow_the_path():
    netlist = """
.subckt initial_delay ain aout bin bout vbn vdd vss
XA2 a1 aout vbn vdd vss slow_element
XA1 ain a1 vbn vdd vss slow_element
XT1 a1 t1 vdd vss tap_buffer
XB1 bin bout vbn vdd vss fast_element
.ends initial_delay
"""
    assert detect.path_elements(netlist, "initial_delay", "ain", "aout") == ["slow_element", "slow_element"]
    assert detect.path_elements(netlist, "initial_delay", "bin", "bout") == ["fast_element"]
    with pytest.raises(bench_tools.BenchError, match="no element path"):
        detect.path_elements(netlist.replace("XB1", "* XB1"), "initial_delay", "bin", "bout")
    with pytest.raises(bench_tools.BenchError, match="the netlist has no initial$"):
        detect.path_elements(netlist, "initial", "ain", "aout")


def test_skew_jitter_adds_the_baseline_white_part_once_more():
    parts = {part: {"white_ps": 0.0, "flicker_ps": 0.0} for part in detect.NOISE_PARTS}
    parts["fast"]["white_ps"] = 0.3
    parts["slow"]["white_ps"] = 0.4
    parts["drv"]["flicker_ps"] = 0.5
    total, white, flicker = detect.skew_jitter(parts, ["fast_element"] * 2, [], 10)
    # fast path: 2 pre-chain, the dummy stage and 10 stages; slow path: the dummy stage and 10 stages
    assert white == pytest.approx(math.sqrt(13 * 0.09 + 11 * 0.16))
    assert flicker == pytest.approx(math.sqrt(2 * 0.25))
    assert total == pytest.approx(math.sqrt(2 * white**2 + flicker**2))
    swapped = detect.skew_jitter(parts, [], ["fast_element"] * 2, 10)
    assert swapped[1] == pytest.approx(white)


# CALIBRATION AND MARGINS

def test_calibrate_on_an_ideal_chain():
    levels = 10.0 * np.arange(1, 65)
    skews = {}
    for imbalance, base in (("m12", 205.0), ("0", 305.0), ("p12", 405.0)):
        skews |= {f"{imbalance}_base": base, f"{imbalance}_ref1": base + 80, f"{imbalance}_ref2": base - 80,
                  f"{imbalance}_probe1": base + 70, f"{imbalance}_probe2": base - 90,
                  f"{imbalance}_far1": base + 72, f"{imbalance}_far2": base - 60}
    found = detect.calibrate(levels, skews)
    zero = found["0"]
    assert (zero["b"], zero["c1"], zero["c2"], zero["probe1"], zero["probe2"]) == (30, 38, 22, 37, 21)
    assert zero["thresholds"] == Thresholds(4, 4, True)
    # L1 alarms from 340 ps, L2 below 270 ps: the far L2 probe at 245 ps has the least margin
    assert zero["alarm"] == pytest.approx(270.0 - 245.0)
    assert zero["quiet"] == pytest.approx(35.0)
    assert detect.deciding_stage(found) == 44


def entry(b, c1, c2, alarm, quiet):
    return {"b": b, "c1": c1, "c2": c2, "thresholds": detect.margins.thresholds(b, c1, c2), "alarm": alarm, "quiet": quiet}


def test_margins_take_the_smallest_in_both_orders():
    first = {"m12": entry(25, 33, 17, 20.0, 12.0), "p12": entry(40, 48, 32, 14.0, 30.0)}
    for table in (first, dict(reversed(first.items()))):
        alarm, quiet, notes = detect.margins_in_sigma(table, 2.0)
        assert alarm == pytest.approx(7.0)
        assert quiet == pytest.approx(6.0)
        assert notes == []


def test_failed_calibration_fails_both_margins():
    table = {"0": entry(32, 40, 24, 20.0, 20.0), "p12": entry(40, 42, 32, 20.0, 20.0)}
    alarm, quiet, notes = detect.margins_in_sigma(table, 1.0)
    assert alarm < 0 and quiet < 0
    assert len(notes) == 1 and "p12 is not valid" in notes[0]
