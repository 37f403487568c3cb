import os
import re

import numpy as np

import composition as cp
from bench_tools import BenchError, cpu_seconds, deck, fill, print_figures, run_bench, run_decks, settings
from pukeko import alarm, compose

# SUPPLY AND TEMPERATURE STATES
CONDITIONS = {"hot": (1.62, 85.0), "cold": (1.98, 0.0)}  # vdd (V), temperature (C)
DIRECTIONS = (("hot", "cold"), ("cold", "hot"))  # calibrated at the first, detected at the second

# LINE STATES
IMBALANCES = {"m12": -0.12, "p12": 0.12}
CHANGES = {name: cp.CHANGES[name] for name in ("base", "ref1", "ref2", "probe1", "probe2")}
# A probe landed before power-up is in the power-up calibration's reference slots too
POWER_UP = {f"probe{line}ref{reference}": cp.CHANGES[f"probe{line}"] | cp.CHANGES[f"ref{reference}"]
            for line in (1, 2) for reference in (1, 2)}
CHANGES |= POWER_UP
REFERENCE = "p12_base"  # line state of the chain run, as in detect
LABELS = {"base": "b", "ref1": "c1", "ref2": "c2"}

# STARVED BIAS
# The cut bias is tried at 1.98 V and 0 C, where done comes earliest.
STARVED_AT = "cold"
STARVED_BIAS = cp.BIAS_CURRENT / 3
STARVED_STOP = 60e-9  # after the front end's stop, well past the starved chain's done

def line_states():
    return {f"{imbalance}_{change}": cp.LineState(imbalance=value, **CHANGES[change])
            for imbalance, value in IMBALANCES.items() for change in CHANGES}


# RUNS

def condition_bench(bench, condition):
    """The bench settings with the header of one supply and temperature state."""
    vdd, temperature = CONDITIONS[condition]
    header = bench["dir"] / f"header_{condition}.spice"
    header.write_text(fill(deck("condition.sp"), {"HEADER": bench["header"], "TEMP": f"{temperature:g}", "VDD": f"{vdd:g}"}))
    return bench | {"header": header, "vdd": vdd, "condition": condition}


def check_condition(log, name, bench, analyses):
    """Fail unless every analysis of the run took the state's temperature and supply."""
    vdd, temperature = CONDITIONS[bench["condition"]]
    temperatures = [float(value) for value in re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)]
    supplies = [float(value) for value in re.findall(r"(?m)^vdd\s+(\S+)\s*$", log)]
    if len(temperatures) != analyses or len(supplies) != analyses:
        raise BenchError(f"{name}.log: {len(temperatures)} temperatures and {len(supplies)} supplies printed "
                         f"for {analyses} analyses")
    if any(abs(value - temperature) > 1e-6 for value in temperatures):
        raise BenchError(f"{name}.log: analyses at {sorted(set(temperatures))} C, not {temperature:g} C")
    if any(abs(value - vdd) > 1e-6 for value in supplies):
        raise BenchError(f"{name}.log: vdd at {sorted(set(supplies))} V, not {vdd:g} V")


def run(bench, name, text, analyses):
    """Run one deck, or a chain deck given as make(idle) -> text, and check its condition."""
    used = cpu_seconds()
    if callable(text):
        log = cp.run_chain_decks(bench["dir"], {name: text})[name]
    else:
        log = run_decks(bench["dir"], {name: text})[name]
    cpu = cpu_seconds() - used
    print(f"# {name} took {cpu:.0f} s of CPU", flush=True)
    check_condition(log, name, bench, analyses)
    return log, cpu


def simulate(bench, wanted, bias=cp.BIAS_CURRENT, stop=cp.CHAIN_STOP, loads=None):
    """Front-end times of the wanted line states and the chain run at the reference line state, in one condition."""
    prefix, cpu = f"drift_{bench['condition']}" + ("_starved" if bias != cp.BIAS_CURRENT else ""), 0.0

    # CHAIN RUN
    log, used = run(bench, f"{prefix}_chain", lambda idle: cp.chain_deck(bench, wanted[REFERENCE], bias, stop, idle), 1)
    reference, measured = cp.read_chain(log, f"{prefix}_chain", bench["vdd"])
    cpu += used

    # FRONT END
    log, used = run(bench, f"{prefix}_front", cp.front_end_deck(bench, wanted, loads or measured, bias), len(wanted))
    front = cp.front_end_times(log, f"{prefix}_front", list(wanted))
    return reference, measured, front, cpu + used


# SLOTS

def slots(reference, front):
    """Code and done at capture of each line state, with no decision offsets.

    Without mismatch every latch has about the same decision offset, which moves all codes alike.
    """
    levels = compose.transitions(reference, np.zeros(cp.STAGES))
    duration = cp.chain_duration(reference)
    return {name: alarm.Slot(compose.code(levels, *pair), cp.done_after_edge(pair, duration) <= cp.CAPTURE_AFTER_EDGE)
            for name, pair in front.items()}


def calibration_of(found, imbalance):
    return alarm.calibrate(*(found[f"{imbalance}_{change}"] for change in ("base", "ref1", "ref2")))


def judge(found):
    """False alarms, misses and notes over both directions and imbalances."""
    false_alarms, misses, notes = 0, 0, []
    for calibrated_at, detected_at in DIRECTIONS:
        for imbalance in IMBALANCES:
            calibration = calibration_of(found[calibrated_at], imbalance)
            results = {change: alarm.alarms(calibration, found[detected_at][f"{imbalance}_{change}"])
                       for change in ("base", "probe1", "probe2")}
            false_alarms += results["base"]
            misses += (not results["probe1"]) + (not results["probe2"])
            codes = {change: found[detected_at][f"{imbalance}_{change}"].code for change in results}
            words = ", ".join(f"{change} {codes[change]} {'alarm' if results[change] else 'quiet'}" for change in results)
            notes.append(f"# calibrated {calibrated_at}, detected {detected_at}, {imbalance}: b {calibration.b}, "
                         f"T1 {calibration.t1}, T2 {calibration.t2}, {'valid' if calibration.valid else 'failed'}; {words}")
    return false_alarms, misses, notes


def calibration_slots(found, imbalance, probe=""):
    """The base, ref1 and ref2 slots of a calibration, with a probe on the lines or none."""
    names = (probe or "base", f"{probe}ref1" if probe else "ref1", f"{probe}ref2" if probe else "ref2")
    return [found[f"{imbalance}_{name}"] for name in names]


def judge_stored(found):
    """False alarms and misses of the offset stored at one state against power-up calibrations at the other."""
    false_alarms, misses, notes = 0, 0, []
    for stored_at, powered_at in DIRECTIONS:
        for imbalance in IMBALANCES:
            base, ref1, ref2 = calibration_slots(found[stored_at], imbalance)
            stored = alarm.calibrate(base, ref1, ref2)
            if not stored.valid:
                false_alarms += 1
                notes.append(f"# stored {stored_at}, {imbalance}: calibration failed, nothing to store")
                continue
            stored_ff = alarm.offset_ff(stored, ref1.code, ref2.code)
            results, words = {}, []
            for probe in ("", "probe1", "probe2"):
                powered = alarm.power_up_offset(*calibration_slots(found[powered_at], imbalance, probe))
                results[probe or "base"] = alarm.stored_alarm(stored_ff, powered)
                offset = "failed" if powered is None else f"{powered:+.1f} fF"
                words.append(f"{probe or 'base'} {offset} {'alarm' if results[probe or 'base'] else 'quiet'}")
            false_alarms += results["base"]
            misses += (not results["probe1"]) + (not results["probe2"])
            words = ", ".join(words)
            notes.append(f"# stored {stored_at} at {stored_ff:+.1f} fF, powered up {powered_at}, {imbalance}: {words}")
    return false_alarms, misses, notes


# MAIN

def main():
    bench = settings(os.environ)
    wanted = line_states()
    found, runs, cpu = {}, {}, 0.0

    # SUPPLY AND TEMPERATURE STATES
    # ngspice holds one temperature a run, so each state composes its own front end and chain.
    for condition in CONDITIONS:
        reference, loads, front, used = simulate(condition_bench(bench, condition), wanted)
        found[condition] = slots(reference, front)
        runs[condition] = (reference, loads, front)
        cpu += used

    # STARVED BIAS
    # The calibration is taken at full bias, and the detection slot then runs with the bias cut.
    starved_bench = condition_bench(bench, STARVED_AT)
    unprobed = {name: state for name, state in wanted.items() if name.endswith("_base")}
    starved, _, starved_front, used = simulate(starved_bench, unprobed, STARVED_BIAS, STARVED_STOP, runs[STARVED_AT][1])
    starved_slots = slots(starved, starved_front)
    cpu += used
    starved_done = max(cp.done_after_edge(pair, cp.chain_duration(starved)) for pair in starved_front.values())
    starved_alarms = all(alarm.alarms(calibration_of(found[STARVED_AT], name.partition("_")[0]), slot)
                         for name, slot in starved_slots.items())

    # FIGURES
    false_alarms, misses, notes = judge(found)
    stored_false_alarms, stored_misses, stored_notes = judge_stored(found)
    notes += stored_notes
    drift = max(abs(found["hot"][f"{imbalance}_base"].code - found["cold"][f"{imbalance}_base"].code) for imbalance in IMBALANCES)
    for line in notes:
        print(line)
    for condition, (reference, loads, front) in runs.items():
        vdd, temperature = CONDITIONS[condition]
        duration = cp.chain_duration(reference)
        latest = max(cp.done_after_edge(pair, duration) for pair in front.values())
        print(f"# {condition}: {vdd:g} V, {temperature:g} C, chain input loads {loads[0] * 1e15:.2f} and {loads[1] * 1e15:.2f} fF, "
              f"LSB {np.mean(compose.stage_lsbs(reference)) * 1e12:.2f} ps, done {latest * 1e9:.2f} ns after the edge")
    print(f"# starved at {STARVED_AT}, bias {STARVED_BIAS * 1e6:.2f} uA: done {starved_done * 1e9:.2f} ns after the edge, "
          f"captured at {cp.CAPTURE_AFTER_EDGE * 1e9:g} ns; codes "
          + ", ".join(f"{name} {slot.code}" for name, slot in starved_slots.items()))
    figures = {"code_drift": drift, "false_alarms": false_alarms, "misses": misses,
               "stored_false_alarms": stored_false_alarms, "stored_misses": stored_misses, "starved_alarm": int(starved_alarms),
               "starved_done_ns": starved_done * 1e9, "cpu_minutes": cpu / 60}
    for condition in CONDITIONS:
        for name, slot in found[condition].items():
            imbalance, _, change = name.partition("_")
            figures[f"{LABELS.get(change, change)}_{condition}_{imbalance}"] = slot.code
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "drift")
