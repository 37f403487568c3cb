import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench_tools  # noqa: E402
import drift  # noqa: E402
from pukeko.alarm import Slot  # noqa: E402

LOG = """state p12_base
Doing analysis at TEMP = {temp} and TNOM = 27.000000
Node                                   Voltage
vdd                                        {vdd}
vdl                                        {vdd}
"""


def hot_bench():
    return {"condition": "hot"}


# STATE CHECKS

def test_condition_header_fills(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    bench = drift.condition_bench({"dir": tmp_path, "header": header, "vdd": 1.8}, "cold")
    text = bench["header"].read_text()
    assert bench["vdd"] == 1.98 and bench["condition"] == "cold"
    assert text.index(f".include {header}") < text.index(".temp 0") < text.index(".param vdd=1.98")


def test_condition_taken_by_every_analysis():
    drift.check_condition(LOG.format(temp="85.000000", vdd="1.62") * 2, "run", hot_bench(), 2)


@pytest.mark.parametrize("log, message", [
    (LOG.format(temp="27.000000", vdd="1.62"), "not 85 C"),
    (LOG.format(temp="85.000000", vdd="1.8"), "not 1.62 V"),
    (LOG.format(temp="85.000000", vdd="1.62"), "for 2 analyses"),
    ("state p12_base\n", "0 temperatures"),
])
def test_condition_not_taken_fails(log, message):
    with pytest.raises(bench_tools.BenchError, match=message):
        drift.check_condition(log, "run", hot_bench(), 1 if message != "for 2 analyses" else 2)


# JUDGEMENT

def found_with(hot, cold):
    """Both states with b, c1, c2 and probe codes per imbalance, done high everywhere."""
    def slots(codes):
        return {f"{imbalance}_{change}": Slot(code, True) for imbalance in drift.IMBALANCES
                for change, code in zip(("base", "ref1", "ref2", "probe1", "probe2"), codes)}
    return {"hot": slots(hot), "cold": slots(cold)}


def test_steady_codes_neither_alarm_nor_miss():
    false_alarms, misses, _ = drift.judge(found_with((32, 39, 25, 39, 25), (33, 40, 26, 40, 26)))
    assert (false_alarms, misses) == (0, 0)


def test_drift_of_three_codes_alarms_one_way_and_misses_the_other():
    false_alarms, misses, notes = drift.judge(found_with((41, 49, 34, 48, 34), (38, 44, 32, 43, 33)))
    assert false_alarms == 4 and misses == 2
    assert len(notes) == 4


# STARVED DECKS

def test_starved_decks_take_the_cut_bias(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vernier_chain fin sin\n.ends\n")
    bench = {"header": Path("/run/header.spice"), "netlist": netlist, "dir": Path("/run"), "vdd": 1.98}
    reference = drift.line_states()[drift.REFERENCE]
    chain = drift.cp.chain_deck(bench, reference, drift.STARVED_BIAS, drift.STARVED_STOP)
    assert "bench_bias current=3.33333e-06" in chain
    assert "tran 1e-12 6.62e-08 0 1e-11" in chain
    assert "bench_bias current=1e-05" in drift.cp.chain_deck(bench, reference)
    front = drift.cp.front_end_deck(bench, drift.line_states(), (3e-15, 3e-15), drift.STARVED_BIAS)
    assert "bench_bias current=3.33333e-06" in front


# STORED OFFSET

def found_for_power_up(hot, cold):
    """Both states with base, ref1, ref2 codes unprobed and with a probe on L1 and on L2, done high."""
    def slots(codes):
        unprobed, probe1, probe2 = codes
        found = {}
        for imbalance in drift.IMBALANCES:
            for prefix, (b, c1, c2) in (("", unprobed), ("probe1", probe1), ("probe2", probe2)):
                names = (prefix or "base", f"{prefix}ref1" if prefix else "ref1", f"{prefix}ref2" if prefix else "ref2")
                found |= {f"{imbalance}_{name}": Slot(code, True) for name, code in zip(names, (b, c1, c2))}
        return found
    return {"hot": slots(hot), "cold": slots(cold)}


def test_power_up_states_cover_every_probe_and_reference():
    names = set(drift.line_states())
    for imbalance in drift.IMBALANCES:
        assert {f"{imbalance}_probe{line}ref{reference}" for line in (1, 2) for reference in (1, 2)} <= names
    state = drift.line_states()["p12_probe2ref1"]
    assert (state.near2, state.near1, state.reference) == (drift.cp.PROBE, 0.0, 1)


def test_stored_offset_stays_quiet_through_a_code_drift():
    # 41 hot and 38 cold is a 3 code drift but under 8 fF of offset.
    found = found_for_power_up(((41, 49, 35), (47, 54, 41), (35, 43, 29)),
                               ((38, 44, 33), (44, 50, 38), (32, 39, 26)))
    false_alarms, misses, notes = drift.judge_stored(found)
    assert (false_alarms, misses) == (0, 0)
    assert len(notes) == 4


def test_probe_calibrated_in_at_power_up_alarms():
    # Stored hot at 51 fF; a probe on L1 at cold power-up reads 43, on L2 34.
    found = found_for_power_up(((41, 49, 35), (47, 54, 41), (35, 43, 29)),
                               ((38, 44, 33), (43, 49, 37), (34, 40, 28)))
    assert drift.judge_stored(found)[:2] == (0, 0)
    swapped = found_for_power_up(((41, 49, 35), (41, 49, 35), (41, 49, 35)),
                                 ((38, 44, 33), (38, 44, 33), (38, 44, 33)))
    assert drift.judge_stored(swapped)[:2] == (0, 8)


def test_failed_stored_calibration_counts_as_an_alarm():
    found = found_for_power_up(((32, 34, 24), (38, 44, 32), (26, 32, 20)),
                               ((32, 40, 24), (38, 44, 32), (26, 32, 20)))
    # Nothing is stored hot, and the hot power-up calibration fails against the cold store.
    false_alarms, _, notes = drift.judge_stored(found)
    assert false_alarms == 4
    assert sum("calibration failed" in line for line in notes) == 2
