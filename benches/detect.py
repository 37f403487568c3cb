import math
import os
import re
import resource
import time

import numpy as np

import composition as cp
from bench_tools import ROOT, BenchError, chain_parts, deck, fill, part_includes, print_figures, run_bench, run_decks, seconds, Session, settings, states
from pukeko import bisect, codes, compose, jitter, linearity, margins, spicelog, waves

STAGES = codes.STAGES

# LINE STATES
IMBALANCES = {"m12": -0.12, "0": 0.0, "p12": 0.12}
CHANGES = cp.CHANGES
REFERENCE = "p12_base"  # line state of the chain run that every state borrows
CHECKED = "m12_base"  # whole-detector state that checks the shift and the composition

# LATCH OFFSETS
LATCH_EDGE_AT = 0.1e-9
LATCH_CAPTURE_AFTER = 1.0e-9
LATCH_RANGE_PS = 16.0  # half the bracket around the centring run's own skew; 30 stage samples stayed within 7 ps
LATCH_STEPS = 6  # 0.5 ps bracket

# JITTER
NOISE_PARTS = ("fast", "slow", "lag", "rx", "drv")
ELEMENT_NODE = "mid"  # switched node inside fast_element, slow_element and lag_element
RECEIVER_NODE = "rmid"  # switched node of the receiver inside line_driver
FLICKER_FROM_HZ = 1.0


def state_of(name):
    imbalance, _, change = name.partition("_")
    if imbalance not in IMBALANCES or change not in CHANGES:
        raise BenchError(f"unknown line state {name!r}")
    return cp.LineState(imbalance=IMBALANCES[imbalance], **CHANGES[change])


def all_states():
    return {f"{imbalance}_{change}": state_of(f"{imbalance}_{change}") for imbalance in IMBALANCES for change in CHANGES}


# LATCH OFFSETS

def latch_commands(skew_ps, vdd):
    """Commands for one transient with the slow edge of latch k late by skew_ps[k]."""
    half, capture = f"{vdd / 2:g}", seconds(LATCH_EDGE_AT + LATCH_CAPTURE_AFTER)
    stop = seconds(LATCH_EDGE_AT + LATCH_CAPTURE_AFTER + 10e-12)
    lines = [f"alter vslow{stage} dc = {skew:.9g}" for stage, skew in enumerate(skew_ps, start=1)]
    lines += ["echo state latch", f"tran {seconds(cp.PRINT_STEP)} {stop} 0 {seconds(cp.LARGEST_STEP)}"]
    for stage in range(1, STAGES + 1):
        lines += [f"meas tran f{stage} when v(xcell{stage}.f)={half} rise=1",
                  f"meas tran s{stage} when v(xcell{stage}.s)={half} rise=1",
                  f"meas tran q{stage} find v(q{stage}) at={capture}"]
    return lines + ["echo state end", "destroy all"]


def latch_record(text, vdd):
    """Decisions (fast edge first) and tap node skews S - F in ps of one transient."""
    values = states(text, "detect_latches").get("latch", {})
    try:
        fast = np.array(spicelog.need(values, [f"f{stage}" for stage in range(1, STAGES + 1)], "latch array"))
        slow = np.array(spicelog.need(values, [f"s{stage}" for stage in range(1, STAGES + 1)], "latch array"))
        volts = np.array(spicelog.need(values, [f"q{stage}" for stage in range(1, STAGES + 1)], "latch array"))
    except ValueError as error:
        raise BenchError(str(error)) from None

    # The search walks every latch onto its balance point, and at ss_cold a latch within a small
    # fraction of a ps of it can still be resolving at capture. It is read by the side of half
    # supply that it has reached, which is right to well within the last bracket.
    resolving = np.flatnonzero(np.abs(volts - vdd / 2) <= codes.UNDECIDED_BAND * vdd)
    if resolving.size:
        print(f"# latch search: q{', q'.join(str(index + 1) for index in resolving)} still resolving at capture", flush=True)
    return volts > vdd / 2, (slow - fast) * 1e12


def tap_offsets(decisions, tap_skews):
    """Midpoint between the largest tap skew read as slow first and the smallest read as fast first.

    The search steps the sources, and the driving elements add their own skew, so the offset is
    placed from the tap node times that each transient measured.
    """
    decisions = np.asarray(decisions, dtype=bool)
    tap_skews = np.asarray(tap_skews, dtype=float)
    if decisions.shape != tap_skews.shape or decisions.ndim != 2 or decisions.shape[1] != STAGES:
        raise BenchError(f"expected transients by {STAGES} latches, got {decisions.shape} and {tap_skews.shape}")
    slow_first = np.where(decisions, -np.inf, tap_skews).max(axis=0)
    fast_first = np.where(decisions, tap_skews, np.inf).min(axis=0)
    if not np.all(np.isfinite(slow_first) & np.isfinite(fast_first)):
        raise BenchError("a latch never decided both ways")
    if np.any(slow_first >= fast_first):
        latches = (np.flatnonzero(slow_first >= fast_first) + 1).tolist()
        raise BenchError(f"latches {latches} decided against the order of their tap skews")
    return (slow_first + fast_first) / 2, float(np.max(fast_first - slow_first))


def latch_offsets(session, vdd):
    decisions, tap_skews = [], []

    def decide(skew_ps):
        decided, tap_skew = latch_record(session.command(latch_commands(skew_ps, vdd)), vdd)
        decisions.append(decided)
        tap_skews.append(tap_skew)
        return decided

    # The driving elements' own mismatch adds several ps, so one transient centres each latch's
    # bracket first. It runs at a skew that every latch decides, since equal edges on a latch
    # without mismatch can sit at its balance point past the capture.
    start = np.full(STAGES, LATCH_RANGE_PS)
    decide(start)
    centre = start - tap_skews[0]
    try:
        bisect.bisect_many(decide, centre - LATCH_RANGE_PS, centre + LATCH_RANGE_PS, LATCH_STEPS)
    except ValueError as error:
        raise BenchError(f"latch offsets: {error}") from None
    return tap_offsets(np.array(decisions), np.array(tap_skews))


def run_latches(bench):
    text = fill(deck("latch_array.sp"), {"HEADER": bench["header"], "NETLIST": bench["netlist"], "PARTS": part_includes(bench["netlist"]),
                                         "ROOT": ROOT, "EDGE_AT": seconds(LATCH_EDGE_AT)})
    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    session = Session(bench["dir"], "detect_latches", text)
    try:
        found = latch_offsets(session, bench["vdd"])
    except BaseException:
        session.abort()
        raise
    session.close()
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = done.ru_utime + done.ru_stime - used.ru_utime - used.ru_stime
    print(f"# detect_latches ran in {time.monotonic() - started:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return found


# NOISE

def noise_deck(bench, load):
    return fill(deck("element_noise.sp"), {
        "HEADER": bench["header"], "NETLIST": bench["netlist"], "PARTS": part_includes(bench["netlist"]), "ROOT": ROOT,
        "HALF": f"{bench['vdd'] / 2:g}", "VDD": f"{bench['vdd']:g}", "LOAD": f"{load:.6g}",
        "FAST_NODE": f"xfast.{ELEMENT_NODE}", "SLOW_NODE": f"xslow.{ELEMENT_NODE}", "LAG_NODE": f"xlag.{ELEMENT_NODE}",
        "RECEIVER_NODE": f"xline_rx.{RECEIVER_NODE}", "RECEIVER_LOCAL": RECEIVER_NODE, "ELEMENT_NODE": ELEMENT_NODE,
    })


def read_noise(bench, log):
    """Per part: current (A), ramp (s), white level (A^2/Hz) and rms flicker current (A)."""
    found = states(log, "detect_noise")
    try:
        held = found["held"]
        ramps = found["ramps"]
    except KeyError as error:
        raise BenchError(f"detect_noise.log: no {error.args[0]} values") from None
    trips = {part: float(value) for part, value in re.findall(r"(?m)^trip_(\w+) = (\S+)", log)}
    parts = {}
    for part in NOISE_PARTS:
        try:
            trip, current = trips[part], spicelog.need(held, [f"current_{part}"], "detect_noise")[0]
            first, second = spicelog.need(ramps, [f"{part}_upper", f"{part}_lower"] if part != "drv"
                                          else [f"{part}_lower", f"{part}_upper"], "detect_noise")
        except (KeyError, ValueError) as error:
            raise BenchError(f"detect_noise.log: {error}") from None
        if not second > first:
            raise BenchError(f"detect_noise.log: the {part} ramp does not pass its trip point in order")
        slope = 0.1 / (second - first)
        ramp = (trip if part == "drv" else bench["vdd"] - trip) / slope
        frequency, density = waves.read_wrdata(bench["dir"] / f"noise_{part}.txt", ["onoise_spectrum"])["onoise_spectrum"]
        white, flicker = jitter.split_density(frequency, density, ramp, FLICKER_FROM_HZ)
        parts[part] = {"trip": trip, "current": current, "ramp": ramp, "white": white, "flicker": flicker,
                       "white_ps": jitter.white_sigma(white, ramp, current) * 1e12,
                       "flicker_ps": jitter.flicker_sigma(flicker, ramp, current) * 1e12}
    return parts


def path_elements(netlist, block, start, end):
    """Element cells met on the path from port start to port end inside one subcircuit, in order."""
    found = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends\b", netlist)
    if not found:
        raise BenchError(f"the netlist has no {block}")
    stages = {}
    for words in (line.split() for line in found[0].splitlines() if re.match(r"(?i)x", line)):
        if words[-1].lower() in ("fast_element", "slow_element", "lag_element"):
            stages[words[1].lower()] = (words[2].lower(), words[-1].lower())
    path, node = [], start
    while node != end:
        if node not in stages or len(path) > 100:
            raise BenchError(f"no element path from {start} to {end} in {block}")
        node, cell = stages[node]
        path.append(cell)
    return path


def skew_jitter(parts, pre_fast, pre_slow, stage):
    """Rms skew (ps) between a detection and its baseline at latch `stage`, and its white and flicker parts."""
    def sigma(kind, cell):
        return parts[{"fast_element": "fast", "slow_element": "slow", "lag_element": "lag"}.get(cell, cell)][f"{kind}_ps"]

    paths = [[*pre_fast, *["fast_element"] * (stage + 1)], [*pre_slow, *["slow_element"] * (stage + 1)]]
    ends = ["drv", "rx", "drv", "rx"]
    white = sum(sigma("white", cell) ** 2 for path in paths for cell in path) + sum(sigma("white", part) ** 2 for part in ends)
    flicker = sum(sigma("flicker", cell) ** 2 for path in paths for cell in path) + sum(sigma("flicker", part) ** 2 for part in ends)
    return math.sqrt(2 * white + flicker), math.sqrt(white), math.sqrt(flicker)


# CALIBRATION AND MARGINS

def calibrate(levels, skews):
    """Codes b, c1, c2, probe codes, thresholds and margins (ps) of each imbalance."""
    found = {}
    for imbalance in IMBALANCES:
        code = {change: linearity.code_of(levels, skews[f"{imbalance}_{change}"]) for change in CHANGES}
        limits = margins.thresholds(code["base"], code["ref1"], code["ref2"])

        def alarm(change, line):
            return margins.alarm_margin(levels, skews[f"{imbalance}_{change}"], code["base"], limits.t1, limits.t2, line)

        found[imbalance] = {
            "b": code["base"], "c1": code["ref1"], "c2": code["ref2"], "probe1": code["probe1"], "probe2": code["probe2"],
            "far1": code["far1"], "far2": code["far2"], "thresholds": limits,
            "alarm": min(alarm("probe1", "L1"), alarm("probe2", "L2"), alarm("far1", "L1"), alarm("far2", "L2")),
            "quiet": margins.quiet_margin(levels, skews[f"{imbalance}_base"], code["base"], limits.t1, limits.t2),
        }
    return found


def deciding_stage(calibration):
    """The farthest latch that any margin is taken at: the L1 alarm's at the largest baseline."""
    return max(min(entry["b"] + entry["thresholds"].t1, STAGES) for entry in calibration.values())


def margins_in_sigma(calibration, jitter_ps):
    alarm, quiet, notes = [], [], []
    for imbalance, entry in calibration.items():
        alarm_sigma = margins.in_skew_sigma(entry["alarm"], jitter_ps)
        quiet_sigma = margins.in_skew_sigma(entry["quiet"], jitter_ps)
        if not entry["thresholds"].valid:
            notes.append(f"# calibration at {imbalance} is not valid (b {entry['b']}, c1 {entry['c1']}, c2 {entry['c2']}), "
                         "so both margins fail")
            alarm_sigma, quiet_sigma = min(alarm_sigma, -1.0), min(quiet_sigma, -1.0)
        alarm.append(alarm_sigma)
        quiet.append(quiet_sigma)
    return min(alarm), min(quiet), notes


# MAIN

def simulate(bench):
    line_states = all_states()
    folder = bench["dir"]

    # CHAIN RUN
    # A chain run, the latch array and the whole detector each hold over 2 GB, so the bench runs one
    # ngspice at a time, and sign-off can run several samples side by side.
    log = cp.run_chain_decks(folder, {"detect_chain": lambda idle: cp.chain_deck(bench, line_states[REFERENCE], idle=idle)})["detect_chain"]
    reference, loads = cp.read_chain(log, "detect_chain", bench["vdd"])

    # FRONT END AND LATCH OFFSETS
    log = run_decks(folder, {"detect_front": cp.front_end_deck(bench, line_states, loads)})["detect_front"]
    front = cp.front_end_times(log, "detect_front", list(line_states))
    offsets = run_latches(bench)

    # WHOLE DETECTOR AND NOISE
    # The -12 % baseline moves the crossing furthest from the reference run, so one whole-detector
    # state there checks both the shift of the chain times and the composition with the front end.
    checks = {CHECKED: line_states[CHECKED]}
    logs = cp.run_chain_decks(folder, {"detect_detector": lambda idle: cp.detector_deck(bench, checks, front, cp.chain_duration(reference), idle)})
    logs |= run_decks(folder, {"detect_noise": noise_deck(bench, float(np.mean(loads)))})
    detector = cp.read_detector(logs["detect_detector"], "detect_detector", list(checks), bench["vdd"])
    return reference, loads, offsets, front, detector, logs["detect_noise"]


def main():
    bench = settings(os.environ)
    reference, loads, (offsets, bracket), front, detector, noise_log = simulate(bench)

    # TRANSITIONS
    levels = compose.transitions(reference, np.asarray(offsets) * 1e-12) * 1e12
    skews = {name: compose.input_skew(*pair) * 1e12 for name, pair in front.items()}
    chain = linearity.dnl_inl(levels)
    lsb = float(np.mean(compose.stage_lsbs(reference))) * 1e12

    # SHIFT AND COMPOSITION CHECKS
    checked = detector[CHECKED].run
    measured = compose.tap_skews(checked)
    shifted = compose.tap_skews(reference, checked.fin, checked.sin)
    shift_ps = compose.skew_error(shifted, measured, compose.window(compose.crossing_stage(measured))) * 1e12
    composition_lsb, notes = cp.composition_check(reference, levels * 1e-12, front, detector, lsb * 1e-12)

    # JITTER
    parts = read_noise(bench, noise_log)
    netlist = "\n".join(path.read_text() for path in [bench["netlist"], *chain_parts(bench["netlist"])])
    pre_fast = path_elements(netlist, "initial_delay", "ain", "aout")
    pre_slow = path_elements(netlist, "initial_delay", "bin", "bout")
    calibration = calibrate(levels, skews)
    stage = deciding_stage(calibration)
    jitter_ps, white_ps, flicker_ps = skew_jitter(parts, pre_fast, pre_slow, stage)
    alarm_sigma, quiet_sigma, margin_notes = margins_in_sigma(calibration, jitter_ps)

    # REPORT
    for line in notes + margin_notes:
        print(line)
    for part, entry in parts.items():
        print(f"# {part}: trip {entry['trip']:.3f} V, current {entry['current'] * 1e6:.2f} uA, ramp {entry['ramp'] * 1e12:.1f} ps, "
              f"white {entry['white_ps'] * 1e3:.1f} fs, flicker {entry['flicker_ps'] * 1e3:.1f} fs")
    print(f"# jitter_ps is an estimate from .noise (short-circuit current at each starved node's trip point) on the paths "
          f"to latch {stage}, {len(pre_fast)} and {len(pre_slow)} pre-chain elements; white {white_ps:.3f} ps once for "
          f"the detection and once for its baseline, flicker {flicker_ps:.3f} ps from {FLICKER_FROM_HZ:g} Hz, which "
          "assumes a recalibration at least once a second, and the controller does not do that yet")
    print(f"# chain input loads {loads[0] * 1e15:.2f} and {loads[1] * 1e15:.2f} fF, latch offsets bracketed to {bracket:.3f} ps")
    figures = {
        "dnl_codes": chain.dnl_max,
        "inl_codes": chain.inl_max,
        "alarm_margin_sigma": alarm_sigma,
        "quiet_margin_sigma": quiet_sigma,
        "shift_error_ps": shift_ps,
        "latch_offset_sigma_lsb": float(np.std(offsets, ddof=1)) / lsb,
        "composition_error_lsb": composition_lsb,
        "centre_code": calibration["0"]["b"],
        "jitter_ps": jitter_ps,
        "lsb_ps": lsb,
        "missing_codes": len(chain.missing_codes),
        "alarm_margin_ps": min(entry["alarm"] for entry in calibration.values()),
        "quiet_margin_ps": min(entry["quiet"] for entry in calibration.values()),
    }
    for imbalance, entry in calibration.items():
        figures |= {f"{key}_{imbalance}": entry[key] for key in ("b", "c1", "c2", "probe1", "probe2", "far1", "far2")}
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "detect")
