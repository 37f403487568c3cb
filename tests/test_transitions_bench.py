import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench_tools  # noqa: E402
import composition  # noqa: E402
import transitions  # noqa: E402
from pukeko import compose, search  # noqa: E402

TURNS = np.array([0.03, -0.1, 0.6, -0.45])  # where each item turns, around centres at zero


class Counter:
    def __init__(self, turns):
        self.turns, self.asked = turns, []

    def __call__(self, items, points):
        self.asked.append((items.tolist(), points.tolist()))
        return points < self.turns[items]


# SEARCH

def test_bracket_holds_every_turn_near_its_centre():
    race = Counter(TURNS[:2])
    low, high = search.bracket_and_halve(race, np.zeros(2), 0.25, 0, 2)
    assert low.tolist() == [-0.25, -0.25] and high.tolist() == [0.25, 0.25]
    assert len(race.asked) == 2


def test_halvings_narrow_the_bracket():
    race = Counter(TURNS[:2])
    low, high = search.bracket_and_halve(race, np.zeros(2), 0.25, 3, 2)
    assert np.allclose(high - low, 0.0625)
    assert np.all((low <= TURNS[:2]) & (TURNS[:2] < high))
    assert len(race.asked) == 5


def test_widening_follows_a_turn_outside_the_first_bracket():
    race = Counter(TURNS)
    low, high = search.bracket_and_halve(race, np.zeros(4), 0.25, 2, 2)
    assert np.all((low <= TURNS) & (TURNS < high))
    assert low[2] >= 0.25 and high[3] <= -0.25
    assert race.asked[2][0] == [2, 3]


def test_a_turn_beyond_the_widenings_fails():
    with pytest.raises(ValueError, match=r"items \[2, 3\] turn more than 0.25"):
        search.bracket_and_halve(Counter(TURNS), np.zeros(4), 0.25, 0, 0)
    with pytest.raises(ValueError, match=r"items \[1\] turn more than 0.75"):
        search.bracket_and_halve(Counter(np.array([0.1, 0.9])), np.zeros(2), 0.25, 0, 1)


def test_an_inverted_item_fails():
    def inverted(items, points):
        return points > 0

    with pytest.raises(ValueError, match="read zero below and one above"):
        search.bracket_and_halve(inverted, np.zeros(1), 0.25, 0, 2)


def test_the_race_must_answer_in_bools_for_every_item():
    with pytest.raises(ValueError, match="bools"):
        search.bracket_and_halve(lambda items, points: points.astype(int), np.zeros(2), 0.25, 0, 0)
    with pytest.raises(ValueError, match="shape"):
        search.bracket_and_halve(lambda items, points: np.array([True]), np.zeros(2), 0.25, 0, 0)


def test_crossing_takes_the_measured_points():
    middle, width = search.crossing([-1.0, 2.0, 0.5, 1.5], np.array([True, False, True, False]))
    assert middle == pytest.approx(1.0) and width == pytest.approx(1.0)


def test_crossing_refuses_one_sided_or_disordered_readings():
    with pytest.raises(ValueError, match="both one and zero"):
        search.crossing([0.0, 1.0], np.array([True, True]))
    with pytest.raises(ValueError, match="above a race that read zero"):
        search.crossing([0.0, 1.0], np.array([False, True]))
    with pytest.raises(ValueError, match="bool"):
        search.crossing([0.0, 1.0], np.array([1, 0]))
    with pytest.raises(ValueError, match="NaN"):
        search.crossing([0.0, float("nan")], np.array([True, False]))


# RACE LOGS

RACE_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nstate race1\nNo. of Data Rows : 812\n"
            "fin                 =  6.322100e-10\nsin = 4.649241e-10\nfast = 5.230000e-09\nslow = 4.689000e-09\n"
            "q                   =  1.799000e+00\nstate end\n")


def test_distance_reaches_the_far_end_of_the_bracket():
    assert transitions.distance(1.0, 0.5, 0.9) == pytest.approx(0.35)
    assert transitions.distance(1.0, 0.5, 1.0) == pytest.approx(0.25)


def test_race_log_is_read():
    found = transitions.read_race(bench_tools.states(RACE_LOG, "race"), "race1")
    assert found["q"] == pytest.approx(1.799) and found["fin"] - found["sin"] == pytest.approx(1.672859e-10)


def test_garbled_or_missing_race_values_fail():
    with pytest.raises(bench_tools.BenchError, match="no value for q"):
        transitions.read_race(bench_tools.states(RACE_LOG.replace("q                   =  1.799000e+00\n", ""), "race"), "race1")
    with pytest.raises(bench_tools.BenchError, match="has no value"):
        bench_tools.states(RACE_LOG.replace("1.799000e+00", "failed"), "race")
    with pytest.raises(bench_tools.BenchError, match="stops inside"):
        bench_tools.states(RACE_LOG.replace("state end\n", ""), "race")
    with pytest.raises(bench_tools.BenchError, match="states"):
        transitions.read_race(bench_tools.states(RACE_LOG, "race"), "race2")
    with pytest.raises(bench_tools.BenchError, match="states"):
        transitions.read_race({}, "race1")


def test_failed_measure_voids_the_race():
    assert bench_tools.spicelog.errors(" meas tran q find v(q18) at=5.9e-09 failed!\n")


# DECKS

def reference_run():
    fast = 3.1e-9 + 0.132e-9 * np.arange(65)
    slow = 2.2e-9 + 0.156e-9 * np.arange(65)
    return compose.chain_run(0.632e-9, 0.465e-9, fast, slow, 12.5e-9)


def chain_text(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vernier_chain fin sin\n.ends\n")
    bench = {"header": Path("/run/header.spice"), "netlist": netlist, "dir": Path("/run"), "vdd": 1.8}
    return composition.edge_chain_deck(bench, 0.2e-9)


def test_race_commands_fill_from_the_chain_deck(tmp_path):
    text = chain_text(tmp_path)
    assert transitions.cp.pulse_fields(text, "vfast") == ["0", "{vdd}", "5e-10", "100p", "100p", "40n", "80n"]
    races = transitions.Races(None, text, reference_run(), 1.8, 23e-12)
    assert races.pairs == [(pytest.approx(0.632e-9 - 0.465e-9), pytest.approx(0.2e-9))]
    lines, capture = races.commands(18, -0.1e-9, "race3")
    assert "alter @vfast[pulse] = [ 0 1.8 3e-10 100p 100p 40n 80n ]" in lines
    assert "alter @vslow[pulse] = [ 0 1.8 4e-10 100p 100p 40n 80n ]" in lines
    assert not any("@" in line.replace("@vfast", "").replace("@vslow", "") for line in lines)
    assert "meas tran q find v(q18) at=" + bench_tools.seconds(capture) in lines
    assert not any(line.startswith("*") for line in lines)
    assert capture == pytest.approx(max(3.1e-9 + 18 * 0.132e-9 - 0.2e-9, 2.2e-9 + 18 * 0.156e-9 + 0.1e-9)
                                    + transitions.CAPTURE_AFTER)


class ScriptedRaces(transitions.Races):
    """Races whose inputs add a skew that grows toward zero input skew, as the input buffers do."""

    def __init__(self, turn):
        self.pairs, self.records, self.lsb, self.turn, self.sources = [(150e-12, 160e-12)], [], 23e-12, turn, []

    def race(self, stage, source_skew):
        self.sources.append(source_skew)
        measured = source_skew - 10e-12 + (3.6e-12 if abs(source_skew) < 13e-12 else 0.0)
        self.pairs.append((measured, source_skew))
        self.records.append((stage, measured, measured < self.turn, 0.0))
        return measured, measured < self.turn


def test_races_are_set_from_the_nearest_run_and_set_again_when_beyond():
    races = ScriptedRaces(turn=3e-12)
    assert races.run(32, 2e-12, 0.0)
    assert len(races.sources) == 2
    assert races.records[-1][1] == pytest.approx(2e-12)
    assert races.run(32, -300e-12, 0.0)
    assert races.records[-1][1] == pytest.approx(-300e-12)
    assert len(races.sources) == 4
    assert not races.run(32, 7e-12, 0.0)
    assert len(races.sources) == 5


def test_offsets_and_misses():
    pairs = [(150e-12, 160e-12), (-5e-12, 1e-12)]
    assert transitions.nearest_offset(pairs, 0.0) == pytest.approx(-6e-12)
    assert transitions.nearest_offset(pairs, 100e-12) == pytest.approx(-10e-12)
    assert transitions.outward_miss(6e-12, 5e-12, 0.0) == pytest.approx(1e-12)
    assert transitions.outward_miss(-6e-12, -5e-12, 0.0) == pytest.approx(1e-12)
    assert transitions.outward_miss(-4e-12, -5e-12, 0.0) == pytest.approx(-1e-12)


def test_a_chain_deck_without_one_pulse_source_fails(tmp_path):
    text = chain_text(tmp_path)
    with pytest.raises(bench_tools.BenchError, match="0 pulse sources"):
        transitions.cp.pulse_fields(text.replace("vfast fast_s", "vquick fast_s"), "vfast")


def test_netlist_gets_the_front_end_schematics_it_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vernier_chain fin sin\n.ends\n.subckt bias_mirror a b\n.ends\n")
    bench = transitions.bench_netlist({"netlist": netlist, "dir": tmp_path})
    text = bench["netlist"].read_text()
    assert text.lower().count(".subckt bias_mirror") == 1
    for cell in ("edge_gate", "line_driver", "ref_switch"):
        assert f".subckt {cell} " in text
    netlist.write_text(".subckt bias_mirror a b\n.ends\n")
    with pytest.raises(bench_tools.BenchError, match="no vernier_chain"):
        transitions.bench_netlist({"netlist": netlist, "dir": tmp_path})


def test_checked_stages_hold_the_centre_code():
    levels = (np.arange(1, 65) - 32.5) * 23e-12
    stages, code = transitions.checked_stages(levels, 0.0)
    assert code == 32 and stages == [18, 32, 45]
    stages, code = transitions.checked_stages(levels, 0.2e-12)
    assert code == 32 and stages == [18, 33, 45]
    with pytest.raises(bench_tools.BenchError, match="code 64"):
        transitions.checked_stages(levels, 1e-9)
