import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pukeko.margins import Thresholds

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("detect", ROOT / "benches" / "detect.py")
detect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detect)

STAGE = np.arange(65)


def chain(fast_ps=90.0, slow_ps=103.0, fin=1000.0, sin=700.0):
    """Stage times with the dummy stage's output one element after each input."""
    return fin + fast_ps * (STAGE + 1), sin + slow_ps * (STAGE + 1), fin, sin


# LINE STATES

def test_imbalance_sign():
    plus = detect.alter_cards("p12_base", 1.8)
    minus = detect.alter_cards("m12_probe2", 1.8)
    assert "alter cx1 4.8e-14" in plus and "alter cx2 1e-18" in plus
    assert "alter cx1 1e-18" in minus and "alter cx2 4.8e-14" in minus
    assert "alter cp2 4e-14" in minus and "alter cp1 1e-18" in minus
    assert "alter vref1 dc=1.8" in detect.alter_cards("0_ref1", 1.8)
    assert "alter vref2 dc=0" in detect.alter_cards("0_ref1", 1.8)


def test_unknown_state():
    with pytest.raises(detect.BenchError, match="unknown line state"):
        detect.state_parts("p24_base")
    with pytest.raises(detect.BenchError, match="unknown line state"):
        detect.state_parts("0_probe3")


def test_every_state_runs_once():
    decks = detect.detector_decks({"header": "h", "netlist": "n", "dir": Path("/tmp"), "vdd": 1.8})
    states = [line.split()[2] for text in decks.values() for line in text.splitlines() if line.startswith("echo state ")]
    states = [name for name in states if name != "end"]
    assert sorted(states) == sorted(detect.all_states() + [detect.REFERENCE])
    assert len(detect.all_states()) == 15


# STAGE TIMES

def test_stage_lsbs():
    fast, slow, _, _ = chain()
    slow = slow.copy()
    slow[10:] += 5.0  # stage 10 of the slow chain 5 ps late
    lsb = detect.stage_lsbs(fast, slow)
    assert lsb.shape == (64,)
    assert lsb[8] == pytest.approx(13.0)
    assert lsb[9] == pytest.approx(18.0)
    with pytest.raises(detect.BenchError, match="do not rise"):
        detect.stage_lsbs(fast[::-1], slow)
    with pytest.raises(detect.BenchError, match="65"):
        detect.stage_lsbs(fast[:64], slow[:64])


def test_shifted_skew_sign():
    reference = chain()
    # F0 - S0 = (1000 + 90) - (700 + 103) = 287 ps at the reference inputs.
    assert detect.shifted_skew(reference, [1000.0, 700.0]) == pytest.approx(287.0)
    # A later fin (L1 loaded) raises the skew and so the code; a later sin lowers it.
    assert detect.shifted_skew(reference, [1030.0, 700.0]) == pytest.approx(317.0)
    assert detect.shifted_skew(reference, [1000.0, 720.0]) == pytest.approx(267.0)


def test_shift_error_window():
    reference = chain()
    fast, slow, fin, sin = chain(fin=1000.0, sin=900.0)
    slow = slow.copy()
    slow[20] += 0.3
    slow[40] += 2.0  # far from the crossing
    checked = (fast, slow, fin, sin)
    assert detect.shift_error(reference, checked, 20) == pytest.approx(0.3)
    assert detect.shift_error(reference, checked, 38) == pytest.approx(2.0)
    assert detect.shift_error(reference, checked, 10) == pytest.approx(0.0, abs=1e-9)


def test_latched_code():
    record = {f"q{stage}": (1.8 if stage > 30 else 0.0) for stage in range(1, 65)}
    assert detect.latched_code(record, 1.8) == 30
    record["q12"] = 0.9
    with pytest.raises(ValueError, match="undecided"):
        detect.latched_code(record, 1.8)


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
    skews[1, 5] = -1.0  # fast first at a smaller skew than slow first
    with pytest.raises(detect.BenchError, match=r"latches \[6\]"):
        detect.tap_offsets(decisions, skews)
    with pytest.raises(detect.BenchError, match="both ways"):
        detect.tap_offsets(np.zeros((2, 64), dtype=bool), skews)


# JITTER

def test_element_sigmas():
    frequency = np.logspace(9, 11, 41)
    noise = {part: (frequency, np.full(41, 1e-6)) for part in detect.NOISE_PARTS}
    slopes = {"fast": 3e10, "slow": -2e10, "rx": 1e10}
    sigmas = detect.element_sigmas(noise, slopes, (1e9, 1e11))
    rms = 1e-6 * math.sqrt(1e11 - 1e9)
    assert sigmas["fast"] == pytest.approx(rms / 3e10 * 1e12)
    assert sigmas["slow"] == pytest.approx(rms / 2e10 * 1e12)
    assert sigmas["rx"] == pytest.approx(rms / 1e10 * 1e12)


def test_path_jitter():
    sigmas = {"fast": 0.3, "slow": 0.4, "rx": 1.0}
    # Latch 10 behind five initial elements: fast path 2 + 16 elements, slow path 2 + 11.
    fast = 2 * 1.0 + 16 * 0.09
    slow = 2 * 1.0 + 11 * 0.16
    assert detect.path_jitter(sigmas, 10, 5) == pytest.approx(math.sqrt((fast + slow) / 2))


def test_initial_elements():
    netlist = (ROOT / "cells" / "fast_element.spice").read_text() + """
.subckt initial_delay in out vbn vbp vdd vss
XE1 in d1 vbn vbp vdd vss fast_element
XE2 d1 d2 vbn vbp vdd vss fast_element
XE3 d2 out vbn vbp vdd vss fast_element
XT1 d1 t1 vdd vss tap_buffer
.ends initial_delay
.subckt other in out vbn vbp vdd vss
XE9 in out vbn vbp vdd vss fast_element
.ends
"""
    assert detect.initial_elements(netlist) == 3
    with pytest.raises(detect.BenchError, match="no initial_delay"):
        detect.initial_elements(netlist.replace("initial_delay", "delay"))


# CALIBRATION AND MARGINS

def entry(b, c1, c2, alarm_l1, alarm_l2, quiet):
    return {"b": b, "c1": c1, "c2": c2, "thresholds": detect.margins.thresholds(b, c1, c2),
            "alarm_l1": alarm_l1, "alarm_l2": alarm_l2, "quiet": quiet}


def test_calibrate_on_an_ideal_chain():
    levels = 10.0 * np.arange(1, 65)  # code c for skews in [10c, 10c + 10)
    skews = {}
    for imbalance, base in (("m12", 205.0), ("0", 305.0), ("p12", 405.0)):
        skews |= {f"{imbalance}_base": base, f"{imbalance}_ref1": base + 80, f"{imbalance}_ref2": base - 80,
                  f"{imbalance}_probe1": base + 70, f"{imbalance}_probe2": base - 90}
    found = detect.calibrate(levels, skews)
    zero = found["0"]
    assert (zero["b"], zero["c1"], zero["c2"], zero["probe1"], zero["probe2"]) == (30, 38, 22, 37, 21)
    assert zero["thresholds"] == Thresholds(4, 4, True)
    # L1 alarm from code 34 at 340 ps, L2 alarm from code 26 and below, which ends at 270 ps.
    assert zero["alarm_l1"] == pytest.approx(375.0 - 340.0)
    assert zero["alarm_l2"] == pytest.approx(270.0 - 215.0)
    assert zero["quiet"] == pytest.approx(min(340.0 - 305.0, 305.0 - 270.0))
    assert detect.deciding_stage(found) == 44


def test_margins_take_the_smallest_in_both_orders():
    jitter = 2.0 / math.sqrt(2.0)  # a skew sigma of 2 ps
    first = {"m12": entry(25, 33, 17, 20.0, 30.0, 12.0), "p12": entry(40, 48, 32, 40.0, 14.0, 30.0)}
    second = dict(reversed(first.items()))
    for table in (first, second):
        alarm, quiet, notes = detect.margins_in_sigma(table, jitter)
        assert alarm == pytest.approx(7.0)
        assert quiet == pytest.approx(6.0)
        assert notes == []


def test_failed_calibration_fails_both_margins():
    jitter = 1.0
    table = {"0": entry(32, 40, 24, 20.0, 20.0, 20.0), "p12": entry(40, 42, 32, 20.0, 20.0, 20.0)}
    alarm, quiet, notes = detect.margins_in_sigma(table, jitter)
    assert alarm < 0 and quiet < 0
    assert len(notes) == 1 and "p12 is not valid" in notes[0]
    assert notes[0].startswith("#")
    # A margin already below -1 sigma stays where it is.
    table["p12"]["quiet"] = -10.0
    assert detect.margins_in_sigma(table, jitter)[1] == pytest.approx(-10.0 / math.sqrt(2.0))


def test_deciding_stage_stops_at_the_chain_end():
    table = {"p12": entry(62, 63, 50, 0.0, 0.0, 0.0)}
    assert detect.deciding_stage(table) == 64


def test_edge_slopes():
    record = {}
    for name in [f"{side}{stage}" for side in "fs" for stage in detect.SLOPE_STAGES] + ["rx1", "rx2"]:
        record[f"low_{name}"] = 1e-9
        record[f"high_{name}"] = 1e-9 + (12e-12 if name.startswith("f") else 18e-12)
    record["high_rx2"] = 1e-9 + 36e-12
    slopes = detect.edge_slopes(record, 1.8)
    assert slopes["fast"] == pytest.approx(0.36 / 12e-12)
    assert slopes["slow"] == pytest.approx(0.36 / 18e-12)
    assert slopes["rx"] == pytest.approx(0.36 / 36e-12)
    record["high_s40"] = record["low_s40"]
    with pytest.raises(detect.BenchError, match="s40 does not rise"):
        detect.edge_slopes(record, 1.8)


# DECKS

def test_netlist_comes_before_the_project_cells():
    bench = {"header": Path("/run/header.spice"), "netlist": Path("/run/cells.spice"), "dir": Path("/run"), "vdd": 1.8}
    lines = detect.includes(bench, "klu").splitlines()
    assert lines[0] == ".include /run/header.spice"
    assert lines[1] == ".include /run/cells.spice"
    assert lines[2].endswith("cells/detector.spice")
    assert lines[-1] == ".options klu=1"
    assert detect.includes(bench, "sparse").splitlines()[-1] == ".options klu=0"


def test_latch_skew_delays_the_slow_edge():
    skews = np.zeros(64)
    skews[2] = 5.0
    skews[3] = -2.5
    lines = detect.latch_commands(skews, 1.8)
    assert "alter vslow3 pulse = [ 0 1.8 1.05e-10 50p 50p 5n 10n ]" in lines
    assert "alter vslow4 pulse = [ 0 1.8 9.75e-11 50p 50p 5n 10n ]" in lines
    assert "alter vslow1 pulse = [ 0 1.8 1e-10 50p 50p 5n 10n ]" in lines
    assert "meas tran q64 find v(ql64) at=9e-10" in lines


def test_latch_record_reads_decisions_and_skews():
    text = "state latch\n" + "".join(
        f"f{stage} = 3.0e-10\ns{stage} = {3.0e-10 + stage * 1e-13:.6e}\nq{stage} = {1.8 if stage % 2 else 0.0}\n"
        for stage in range(1, 65)) + "state end\n"
    decided, tap_skew = detect.latch_record(text, 1.8)
    assert decided[0] and not decided[1]
    assert tap_skew[9] == pytest.approx(1.0)
    with pytest.raises(detect.BenchError, match="no value for q64"):
        detect.latch_record(text.replace("q64 = 0.0\n", ""), 1.8)


class FakeLatches:
    """Latch array with known driver skews and offsets, answering the bench's commands."""

    def __init__(self, driver_ps, offset_ps):
        self.driver, self.offset, self.runs = driver_ps, offset_ps, 0

    def command(self, lines):
        self.runs += 1
        source = np.zeros(64)
        for line in lines:
            words = line.split()
            if words[:2] and words[0] == "alter":
                stage = int(words[1][len("vslow"):])
                source[stage - 1] = (float(words[7]) - detect.LATCH_EDGE_AT) * 1e12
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
    assert widest == pytest.approx(2 * detect.LATCH_RANGE_PS / 2**detect.LATCH_STEPS, abs=1e-4)
    assert np.max(np.abs(found - offset)) <= widest / 2 + 1e-4


def test_latch_offset_outside_the_bracket_fails():
    offset = np.zeros(64)
    offset[9] = detect.LATCH_RANGE_PS + 3.0
    with pytest.raises(ValueError, match=r"does not bracket items \[9\]"):
        detect.latch_offsets(FakeLatches(np.zeros(64), offset), 1.8)
