import os
import re
import sys
import time

import numpy as np

import composition as cp
import detect
from bench_tools import ROOT, BenchError, cpu_seconds, deck, fill, print_figures, run_bench, run_decks, seconds, Session, settings, states
from pukeko import codes, compose, linearity, search, spicelog

STAGES = codes.STAGES

# CHECKED STAGES
END_STAGES = (18, 45)  # near the end codes that the detector reaches at +/-12 % imbalance
CENTRE = "0_base"  # the transition nearest this state's skew is checked too

# SEARCH
# Each race is a transient of the whole extracted chain up to the stage read, about a minute,
# so the row brackets each transition and does not halve the bracket. The bracket sits 0.02 LSB
# inside the row's limit, and a race may land at most 0.01 LSB beyond its end.
BRACKET_LSB = 0.23  # half-width of the first bracket around each prediction
HALVINGS = 0
WIDENINGS = 2
RETARGET_WITHIN = 0.01  # LSB beyond its target that a race may land, away from the prediction
RETARGETS = 2
CAPTURE_AFTER = 0.6e-9  # q is read this long after the later of the stage's two chain edges
EDGE_BEFORE_CAPTURE = 0.4e-9  # at least, else the race is void

# STEP CHECK
# Run by hand with --step-check: one transition, found at the bench's own largest step and
# again with every run at 1 ps, to a bracket well below 1 % of an LSB.
STEP_CHECK_STAGE = 18
STEP_CHECK_BRACKET_LSB = 0.06
STEP_CHECK_HALVINGS = 5
STEP_CHECK_WIDENINGS = 3
STEP_CHECK_LARGEST = 1e-12


def bench_netlist(bench):
    """The signed-off cells, with the schematics of the listed front-end cells that they lack.

    The chain's own configuration lists the chain alone, and the front end stays idle in the
    chain run only to load vbn as in the detector.
    """
    text = bench["netlist"].read_text()
    if not re.search(r"(?im)^\.subckt\s+vernier_chain\s", text):
        raise BenchError(f"{bench['netlist']} has no vernier_chain")
    parts = [text]
    for cell in cp.LISTED:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            parts.append((ROOT / "cells" / f"{cell}.spice").read_text())
    path = bench["dir"] / "transitions_cells.spice"
    path.write_text("\n".join(parts))
    return bench | {"netlist": path}


# RACES

def source_delays(skew):
    """Fast and slow source delays (s) of the chain deck for a source skew, as composition sets them."""
    return cp.CHAIN_START + max(skew, 0.0), cp.CHAIN_START + max(-skew, 0.0)


def nearest_offset(pairs, target):
    """Measured less source skew of the (measured, source) pair whose measured skew is nearest the target."""
    measured, source = min(pairs, key=lambda pair: abs(pair[0] - target))
    return measured - source


def outward_miss(measured, target, predicted):
    """How far a race's measured skew lies beyond its target, away from the prediction (s)."""
    return (measured - target) * (1.0 if target >= predicted else -1.0)


class Races:
    """Races of the chain run's circuit at chosen input skews, one transient each, read at one stage."""

    def __init__(self, session, chain_text, reference, vdd, lsb, largest_step=cp.LARGEST_STEP):
        self.session, self.reference, self.vdd, self.lsb, self.largest_step = session, reference, vdd, lsb, largest_step
        self.pulses = {}
        for source in ("vfast", "vslow"):
            fields = cp.pulse_fields(chain_text, source)
            self.pulses[source] = [f"{vdd:g}" if field == "{vdd}" else field for field in fields]
        fast_at, slow_at = (float(self.pulses[source][2]) for source in ("vfast", "vslow"))
        self.reference_at = (fast_at, slow_at)
        self.pairs = [(reference.fin - reference.sin, fast_at - slow_at)]  # measured and source skew of each run
        self.records = []  # (stage, measured skew, reads one, q volts)

    def commands(self, stage, source_skew, name):
        fast_at, slow_at = source_delays(source_skew)
        fast_node = "xchain." + cp.NODES["fast_stage"].format(stage=stage)
        slow_node = "xchain." + cp.NODES["slow_stage"].format(stage=stage)
        expected_fast = self.reference.fast[stage] + fast_at - self.reference_at[0]
        expected_slow = self.reference.slow[stage] + slow_at - self.reference_at[1]
        capture = max(expected_fast, expected_slow) + CAPTURE_AFTER
        pulses = {}
        for source, at in (("vfast", fast_at), ("vslow", slow_at)):
            fields = list(self.pulses[source])
            fields[2] = seconds(at)
            pulses[source] = " ".join(fields)
        text = fill(deck("transition_race.sp"), {
            "NAME": name, "FAST_NODE": fast_node, "SLOW_NODE": slow_node, "Q_NODE": f"q{stage}",
            "FAST_PULSE": pulses["vfast"], "SLOW_PULSE": pulses["vslow"], "HALF": f"{self.vdd / 2:g}",
            "PRINT_STEP": seconds(cp.PRINT_STEP), "LARGEST_STEP": seconds(self.largest_step),
            "STOP": seconds(capture + 10e-12), "CAPTURE": seconds(capture),
        })
        return [line for line in text.splitlines() if line.strip() and not line.startswith("*")], capture

    def race(self, stage, source_skew):
        name = f"race{len(self.records) + 1}"
        lines, capture = self.commands(stage, source_skew, name)
        values = read_race(states(self.session.command(lines), self.session.name), name)
        measured, edge = values["fin"] - values["sin"], max(values["fast"], values["slow"])
        if capture - edge < EDGE_BEFORE_CAPTURE:
            raise BenchError(f"{name} at stage {stage}: the later chain edge came {(capture - edge) * 1e12:.0f} ps "
                             "before capture")
        volts = values["q"]
        if abs(volts - self.vdd / 2) <= codes.UNDECIDED_BAND * self.vdd:
            print(f"# {name} at stage {stage}: q{stage} still resolving at capture ({volts:.3f} V)", flush=True)
        ones = volts > self.vdd / 2
        self.pairs.append((measured, source_skew))
        self.records.append((stage, measured, ones, volts))
        return measured, ones

    def run(self, stage, target, predicted):
        """True when latch `stage` reads one (the fast input first) at measured input skew `target` (s).

        The input buffers' own skew changes with the input skew, by several ps where the two
        edges overlap, so each race is set from the run whose measured skew lies nearest. A race
        that lands beyond its target, away from the prediction, is set again from itself.
        """
        source = target - nearest_offset(self.pairs, target)
        for _ in range(RETARGETS + 1):
            measured, ones = self.race(stage, source)
            if outward_miss(measured, target, predicted) <= RETARGET_WITHIN * self.lsb:
                break
            source -= measured - target
        return ones

    def racer(self, stages, predicted):
        """race(items, points) for search.bracket_and_halve over the given stages."""
        def race(items, points):
            return np.array([self.run(stages[item], point, predicted[item]) for item, point in zip(items, points)],
                            dtype=bool)
        return race

    def crossings(self, stage):
        points = [record[1] for record in self.records if record[0] == stage]
        ones = np.array([record[2] for record in self.records if record[0] == stage], dtype=bool)
        try:
            return search.crossing(points, ones)
        except ValueError as error:
            raise BenchError(f"stage {stage}: {error}") from None


def read_race(found, name):
    if list(found) != [name]:
        raise BenchError(f"{name}: states {list(found)} printed")
    try:
        fin, sin, fast, slow, volts = spicelog.need(found[name], ["fin", "sin", "fast", "slow", "q"], name)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return {"fin": fin, "sin": sin, "fast": fast, "slow": slow, "q": volts}


# STAGES

def checked_stages(levels, centre_skew):
    """The end stages and the latch whose transition lies nearest the centre state's skew, and its code."""
    code = linearity.code_of(levels * 1e12, centre_skew * 1e12)
    if not 1 <= code < STAGES:
        raise BenchError(f"the centre state reads code {code}, which has no transition on both sides")
    nearest = min((code, code + 1), key=lambda stage: abs(levels[stage - 1] - centre_skew))
    return sorted({*END_STAGES, nearest}), code


def distance(observed, width, predicted):
    """Largest distance from a prediction to the observed bracket's far end."""
    return abs(observed - predicted) + width / 2


# MAIN

def measure(bench, reference_skew, largest, stages=None, bracket=BRACKET_LSB, halvings=HALVINGS, widenings=WIDENINGS):
    """Predicted and observed transitions at one largest step, with the prediction's runs at that step too."""
    folder, saved, name = bench["dir"], cp.LARGEST_STEP, f"transitions_{largest * 1e12:g}ps"
    cp.LARGEST_STEP = largest
    try:
        # LATCH OFFSETS
        offsets, latch_bracket = detect.run_latches(bench)

        # CHAIN RUN
        # The races set their input skews at will, so the prediction's chain run takes kit buffers' edges
        # as the races do. The races reuse its circuit in the same ngspice, so the deck is parsed once.
        chain_text = cp.edge_chain_deck(bench, reference_skew)
        session = Session(folder, f"{name}_chain", chain_text)
        try:
            reference, loads = cp.read_chain(session.opening, f"{name}_chain", bench["vdd"])
            levels = compose.transitions(reference, np.asarray(offsets) * 1e-12)
            lsb = float(np.mean(compose.stage_lsbs(reference)))

            # CENTRE
            centre = {CENTRE: detect.state_of(CENTRE)}
            log = run_decks(folder, {f"{name}_front": cp.front_end_deck(bench, centre, loads)})[f"{name}_front"]
            centre_skew = compose.input_skew(*cp.front_end_times(log, f"{name}_front", [CENTRE])[CENTRE])
            found, centre_code = checked_stages(levels, centre_skew)
            stages = stages or found

            # RACES
            races = Races(session, chain_text, reference, bench["vdd"], lsb, largest)
            predicted = np.array([levels[stage - 1] for stage in stages])
            try:
                search.bracket_and_halve(races.racer(stages, predicted), predicted, bracket * lsb, halvings, widenings)
            except ValueError as error:
                raise BenchError(f"transition search: {error}") from None
        except BaseException:
            session.abort()
            raise
        session.close()
    finally:
        cp.LARGEST_STEP = saved

    errors, widths, distances = [], [], []
    for stage, prediction in zip(stages, predicted):
        observed, width = races.crossings(stage)
        errors.append((observed - prediction) / lsb)
        widths.append(width / lsb)
        distances.append(distance(observed, width, prediction) / lsb)
        print(f"# stage {stage} at {largest * 1e12:g} ps: predicted {prediction * 1e12:.2f} ps, observed between "
              f"{(observed - width / 2) * 1e12:.2f} and {(observed + width / 2) * 1e12:.2f} ps, "
              f"at most {distances[-1]:.3f} LSB away", flush=True)
    print(f"# {len(races.records)} races at {largest * 1e12:g} ps, latch offsets bracketed to {latch_bracket:.3f} ps, "
          f"chain input loads {loads[0] * 1e15:.2f} and {loads[1] * 1e15:.2f} fF", flush=True)
    return {"stages": stages, "errors": np.array(errors), "widths": np.array(widths), "distances": np.array(distances),
            "lsb": lsb, "centre": centre_code}


def main():
    step_check = sys.argv[1:] == ["--step-check"]
    if sys.argv[1:] and not step_check:
        raise BenchError(f"unknown arguments {sys.argv[1:]}")
    bench = bench_netlist(settings(os.environ))
    started, cpu = time.monotonic(), cpu_seconds()

    # REFERENCE SKEW
    first = {detect.REFERENCE: detect.state_of(detect.REFERENCE)}
    log = run_decks(bench["dir"], {"transitions_front_first": cp.front_end_deck(bench, first, (cp.LOAD_GUESS, cp.LOAD_GUESS))})
    guess = cp.front_end_times(log["transitions_front_first"], "transitions_front_first", list(first))
    reference_skew = compose.input_skew(*guess[detect.REFERENCE])

    if step_check:
        search_settings = ([STEP_CHECK_STAGE], STEP_CHECK_BRACKET_LSB, STEP_CHECK_HALVINGS, STEP_CHECK_WIDENINGS)
        own = measure(bench, reference_skew, cp.LARGEST_STEP, *search_settings)
        fine = measure(bench, reference_skew, STEP_CHECK_LARGEST, *search_settings)
        figures = {"step_error_lsb": float(own["errors"][0] - fine["errors"][0]),
                   "step_bracket_lsb": float(max(own["widths"][0], fine["widths"][0])),
                   "own_error_lsb": float(own["errors"][0]), "fine_error_lsb": float(fine["errors"][0])}
    else:
        found = measure(bench, reference_skew, cp.LARGEST_STEP)
        worst = int(np.argmax(found["distances"]))
        figures = {
            "transition_error_lsb": float(found["distances"][worst]),
            "transition_bracket_lsb": float(np.max(found["widths"])),
            "worst_stage": found["stages"][worst],
            "centre_code": found["centre"],
            "lsb_ps": found["lsb"] * 1e12,
        }
    print(f"# transitions ran in {time.monotonic() - started:.0f} s, {cpu_seconds() - cpu:.0f} s of CPU", flush=True)
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "transitions")
