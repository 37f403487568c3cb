import functools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench_tools import ROOT, BenchError, chain_parts, deck, fill, run_decks, seconds, states, top_level
from pukeko import codes, compose, quiescent, spicelog

STAGES = codes.STAGES

# NODE NAMES
# Chain nodes inside vernier_chain and the chain's inputs inside the detector. Stage 0 is the dummy stage.
NODES = {
    "fast_stage": "f{stage}",
    "slow_stage": "s{stage}",
    "chain_in_detector": "xchain",
    "fast_input": "fin_l1",
    "slow_input": "fin_l2",
}
LISTED = ["bias_mirror", "edge_gate", "line_driver", "ref_switch", "vernier_chain"]

# TIMES
EDGE_AT = 0.2e-9
FRONT_STOP = 6e-9  # after the edge; the line delay is at most 2.5 ns
CHAIN_STOP = 17e-9  # after the front end's stop, if done never rises
CHAIN_START = 0.3e-9  # earlier input edge of a chain run from kit buffers
CHARGE_WINDOW = 0.5e-9  # from each kit buffer's source edge
CAPTURE_MARGIN = 1e-9  # past done, in the whole detector
CHARGE_BEFORE = 0.25e-9  # chain input charge window around the input's edge
CHARGE_AFTER = 0.5e-9
LARGEST_STEP = 10e-12
PRINT_STEP = 1e-12
LOAD_GUESS = 5e-15  # chain input load where no chain run has measured it
BIAS_CURRENT = 10e-6  # into the bias mirror

PROBE = 40e-15

# SLOT TIMING
# The test edge rises 2 ns after the slot opens, and q and done are captured on the clock edge
# 20 ns after the opening, so done must be high 18 ns after the edge starts to rise.
EDGE_AFTER_OPENING = 2e-9
CAPTURE_AFTER_OPENING = 20e-9
CAPTURE_AFTER_EDGE = CAPTURE_AFTER_OPENING - EDGE_AFTER_OPENING

# LINE CHANGES
# Each change of a line state against its imbalanced lines alone
CHANGES = {
    "base": {},
    "ref1": {"reference": 1},
    "ref2": {"reference": 2},
    "probe1": {"near1": PROBE},
    "probe2": {"near2": PROBE},
    "far1": {"far1": PROBE},
    "far2": {"far2": PROBE},
}

PARAMETERS = ("scale1", "scale2", "near1", "near2", "far1", "far2", "enable1", "enable2")


@dataclass(frozen=True)
class LineState:
    imbalance: float = 0.0  # of the 400 fF line, positive on L1
    near1: float = 0.0  # probe at the driver end (F)
    near2: float = 0.0
    far1: float = 0.0  # probe at the receiver end (F)
    far2: float = 0.0
    reference: int = 0  # 0, 1 or 2: which reference switch is on

    def parameters(self):
        return {
            "scale1": 1 + max(self.imbalance, 0.0), "scale2": 1 + max(-self.imbalance, 0.0),
            "near1": self.near1, "near2": self.near2, "far1": self.far1, "far2": self.far2,
            "enable1": int(self.reference == 1), "enable2": int(self.reference == 2),
        }


def stage_nodes(side, prefix=""):
    key = {"fast": "fast_stage", "slow": "slow_stage"}[side]
    return [prefix + NODES[key].format(stage=stage) for stage in range(STAGES + 1)]


def state_values(line_states):
    names = list(line_states)
    if not names or any(not re.fullmatch(r"[a-z0-9_]+", name) for name in names):
        raise BenchError(f"state names must be lower-case words: {names}")
    values = {"STATES": " ".join(names)}
    for parameter in PARAMETERS:
        values[parameter.upper()] = " ".join(f"{line_states[name].parameters()[parameter]:.6g}" for name in names)
    return values


def common_values(bench):
    return {"HEADER": bench["header"], "NETLIST": bench["netlist"], "ROOT": ROOT,
            "PRINT_STEP": seconds(PRINT_STEP), "LARGEST_STEP": seconds(LARGEST_STEP), "HALF": f"{bench['vdd'] / 2:g}"}


# IDLE STATE

@functools.lru_cache(maxsize=4)
def chain_levels(netlist):
    text = "\n".join(path.read_text() for path in [Path(netlist), *chain_parts(netlist)])
    try:
        return quiescent.levels(text, "vernier_chain", {"fin": 0, "sin": 0, "vbn": quiescent.BIAS})
    except ValueError as error:
        raise BenchError(f"idle chain levels: {error}") from None


def chain_nodeset(bench, prefix, idle):
    """.nodeset lines that hold every chain node at its level with both inputs low, if idle is set."""
    return quiescent.nodeset(chain_levels(str(bench["netlist"])), prefix, bench["vdd"]) if idle else ""


def no_operating_point(log):
    """True when gmin and source stepping both failed in a log."""
    return bool(re.search(r"(?mi)^warning: source stepping failed|^note: transient op started", log))


def idle_on_failure(folder, name, run):
    """run(idle) from 0 V, and once more from the chain's idle levels if its log at folder/name.log
    shows that no operating point was found.

    Started from the chain's idle levels, a transient took about twice as long as from 0 V, so a
    run starts from them only after Newton from 0 V, gmin and source stepping have all failed.
    """
    try:
        return run(False)
    except BenchError:
        if not no_operating_point((folder / f"{name}.log").read_text(errors="replace")):
            raise
    print(f"# {name}: no operating point from 0 V, run again from the chain's idle levels", flush=True)
    return run(True)


def run_chain_decks(folder, makers):
    """run_decks for {name: make(idle) -> deck text} of decks that hold the chain."""
    logs = {}
    for name, make in makers.items():
        logs |= idle_on_failure(folder, name, lambda idle: run_decks(folder, {name: make(idle)}))
    return logs


# FRONT END

def front_end_deck(bench, line_states, loads, bias=BIAS_CURRENT):
    """The front end for each line state, with loads = (fast, slow) chain input loads (F) on the receivers."""
    values = common_values(bench) | state_values(line_states)
    values |= {"EDGE_AT": seconds(EDGE_AT), "STOP": seconds(EDGE_AT + FRONT_STOP), "LOAD1": f"{loads[0]:.6g}",
               "LOAD2": f"{loads[1]:.6g}", "BIAS": f"{bias:.6g}"}
    return fill(deck("front_end.sp"), values)


def front_end_times(log, name, expected):
    """{state: (fin, sin)} in seconds."""
    found = states(log, name)
    if sorted(found) != sorted(expected):
        raise BenchError(f"{name}: states {sorted(found)} printed, {sorted(expected)} expected")
    try:
        return {state: tuple(spicelog.need(values, ["fin", "sin"], state)) for state, values in found.items()}
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# CHAIN RUN

def chain_deck(bench, state, bias=BIAS_CURRENT, stop=CHAIN_STOP, idle=False):
    """The chain on the front end's receivers at one line state.

    The run ends once done has risen, or stop (s) after the front end's own stop.
    """
    values = common_values(bench) | {name.upper(): f"{value:.6g}" for name, value in state.parameters().items()}
    values |= {
        "EDGE_AT": seconds(EDGE_AT), "STOP": seconds(EDGE_AT + FRONT_STOP + stop), "BIAS": f"{bias:.6g}",
        "CHARGE_BEFORE": seconds(CHARGE_BEFORE), "CHARGE_AFTER": seconds(CHARGE_AFTER), "DONE_LEVEL": f"{0.9 * bench['vdd']:g}",
        "FAST_NODES": " ".join(stage_nodes("fast", "xchain.")), "SLOW_NODES": " ".join(stage_nodes("slow", "xchain.")),
        "NODESET": chain_nodeset(bench, "xchain.", idle),
    }
    return fill(deck("chain_run.sp"), values)


def edge_chain_deck(bench, skew, bias=BIAS_CURRENT, stop=CHAIN_STOP, idle=False):
    """The chain alone from kit buffers, with its fast input late by skew (s) against its slow input.

    The input skew can be set at will here, but the buffers' edges are sharper than the receivers'.
    The run ends once done has risen, or stop (s) after the later input.
    """
    fast_at = CHAIN_START + max(skew, 0.0)
    slow_at = CHAIN_START + max(-skew, 0.0)
    values = common_values(bench) | {
        "FAST_AT": seconds(fast_at), "SLOW_AT": seconds(slow_at),
        "FAST_TO": seconds(fast_at + CHARGE_WINDOW), "SLOW_TO": seconds(slow_at + CHARGE_WINDOW),
        "STOP": seconds(max(fast_at, slow_at) + stop), "DONE_LEVEL": f"{0.9 * bench['vdd']:g}", "BIAS": f"{bias:.6g}",
        "FAST_NODES": " ".join(stage_nodes("fast", "xchain.")), "SLOW_NODES": " ".join(stage_nodes("slow", "xchain.")),
        "NODESET": chain_nodeset(bench, "xchain.", idle),
    }
    return fill(deck("chain_edges.sp"), values)


def read_chain(log, name, vdd):
    """ChainRun and the (fast, slow) input loads (F) taken from the charge into each chain input."""
    found = states(log, name).get("chain")
    if found is None:
        raise BenchError(f"{name}: no chain state in the log")
    try:
        fin, sin, done, charge_fin, charge_sin = spicelog.need(found, ["fin", "sin", "done_at", "charge_fin", "charge_sin"], name)
        fast = spicelog.need(found, [f"f{stage}" for stage in range(STAGES + 1)], name)
        slow = spicelog.need(found, [f"s{stage}" for stage in range(STAGES + 1)], name)
        run = compose.chain_run(fin, sin, fast, slow, done)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    loads = [charge_fin / vdd, charge_sin / vdd]
    if not all(0 < load < 100e-15 for load in loads):
        raise BenchError(f"{name}: chain input loads of {loads[0] * 1e15:.3g} and {loads[1] * 1e15:.3g} fF")
    return run, tuple(loads)


# WHOLE DETECTOR

def pulse_fields(text, source):
    """The fields of a pulse source in a filled deck, with vdd written as a number by the caller."""
    found = re.findall(rf"(?m)^{source}\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text)
    if len(found) != 1:
        raise BenchError(f"the chain deck has {len(found)} pulse sources named {source}")
    fields = found[0].split()
    if len(fields) != 7:
        raise BenchError(f"{source} has {len(fields)} pulse fields, 7 expected")
    return fields


def done_after_edge(front, duration):
    """Time from the start of the test edge to done (s), for chain inputs at front = (fin, sin)."""
    return max(front) - EDGE_AT + duration


def chain_duration(run):
    """Time from the later chain input to done (s)."""
    if run.done is None:
        raise BenchError("the chain run has no done time")
    return run.done - max(run.fin, run.sin)


def detector_deck(bench, line_states, front, duration, idle=False):
    """The whole detector for each state, read past done.

    The capture time follows the latest chain input of these states in the front end, plus the
    chain's own time from its later input to done.
    """
    top = bench["dir"] / "detector_top.spice"
    top.write_text(top_level((ROOT / "cells" / "detector.spice").read_text(), LISTED))
    prefix = f"xdut.{NODES['chain_in_detector']}."
    capture = max(max(front[name]) for name in line_states) + duration + CAPTURE_MARGIN
    values = common_values(bench) | state_values(line_states) | {
        "TOP": top, "EDGE_AT": seconds(EDGE_AT), "STOP": seconds(capture + 10e-12), "CAPTURE": seconds(capture),
        "FIN_NODE": f"xdut.{NODES['fast_input']}", "SIN_NODE": f"xdut.{NODES['slow_input']}",
        "FAST_NODES": " ".join(stage_nodes("fast", prefix)), "SLOW_NODES": " ".join(stage_nodes("slow", prefix)),
        "NODESET": chain_nodeset(bench, prefix, idle),
    }
    return fill(deck("detector_states.sp"), values)


@dataclass(frozen=True)
class DetectorState:
    run: compose.ChainRun
    code: int
    done: bool


def read_detector(log, name, expected, vdd):
    found = states(log, name)
    if sorted(found) != sorted(expected):
        raise BenchError(f"{name}: states {sorted(found)} printed, {sorted(expected)} expected")
    records = {}
    for state, values in found.items():
        try:
            fin, sin, done = spicelog.need(values, ["fin", "sin", "done"], state)
            fast = spicelog.need(values, [f"f{stage}" for stage in range(STAGES + 1)], state)
            slow = spicelog.need(values, [f"s{stage}" for stage in range(STAGES + 1)], state)
            volts = spicelog.need(values, [f"q{stage}" for stage in range(1, STAGES + 1)], state)
            run = compose.chain_run(fin, sin, fast, slow)
            code = codes.first_one(codes.bits_from_volts(volts, vdd))
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        records[state] = DetectorState(run, code, done > vdd / 2)
    return records


def composition_check(chain, levels, front, detector, lsb):
    """Largest error in LSB of the composed skews S_k - F_k around each checked state's crossing.

    The composed skews come from the chain run shifted by the front end's input times. The whole
    detector's own skews are read at the same stages, so the figure holds the front end's and the
    chain's errors both, and no latch offset.
    """
    worst, lines = 0.0, []
    for state, record in detector.items():
        fin, sin = front[state]
        predicted = compose.tap_skews(chain, fin, sin)
        measured = compose.tap_skews(record.run)
        stages = compose.window(compose.crossing_stage(measured))
        error = compose.skew_error(predicted, measured, stages) / lsb
        worst = max(worst, error)
        composed = compose.code(levels, fin, sin)
        lines.append(f"# {state}: latched code {record.code}, composed {composed}, skew error {error:.3f} LSB, "
                     f"inputs {1e12 * (record.run.fin - fin):+.2f} and {1e12 * (record.run.sin - sin):+.2f} ps off the front end")
        if not record.done:
            lines.append(f"# {state}: done was low at capture")
    return worst, lines
