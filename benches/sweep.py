import os

import numpy as np

import chain_steps
import composition as cp
from bench_tools import BenchError, cpu_seconds, print_figures, run_bench, run_decks, settings
from pukeko import compose, monotonic, sweep

STEP_FF = 5
REACH_FF = 100
DETECTOR_POINTS = (-100, 100)  # the two ends, where the inputs move furthest from the reference run

# SLOWEST LINE STATES
# The heavier line at +12 % with its own reference switched on
SLOWEST = {"p12_ref1": cp.LineState(imbalance=0.12, reference=1), "m12_ref2": cp.LineState(imbalance=-0.12, reference=2)}


def probe_states():
    """A probe at the driver end of L1 for positive capacitance and of L2 for negative."""
    found = {}
    for cap in range(-REACH_FF, REACH_FF + 1, STEP_FF):
        name = f"{'m' if cap < 0 else 'p'}{abs(cap)}"
        found[name] = (cap, cp.LineState(near1=max(cap, 0) * 1e-15, near2=max(-cap, 0) * 1e-15))
    return found


def line_skews(front, points, line):
    """Chain input skews fin - sin by probe capacitance (fF) on one line, from 0 fF."""
    sign = 1 if line == 1 else -1
    return {sign * cap: compose.input_skew(*front[name]) for name, (cap, _) in points.items() if sign * cap >= 0}


def step_chain(bench, chain, levels, lsb, centre_skew, centre_code, largest=cp.LARGEST_STEP, skews=None, name="sweep_steps"):
    """Codes of the chain's own latches stepped across the transition nearest the unprobed code."""
    stage = chain_steps.stepped_stage(levels, centre_skew, centre_code)
    last = min(stage + chain_steps.LATCHES_PAST, cp.STAGES)
    refine = skews is None
    if refine:
        skews = chain_steps.source_skews(levels[stage - 1], lsb)
    started = cpu_seconds()
    source, measured, found, taps = cp.idle_on_failure(
        bench["dir"], name, lambda idle: chain_steps.run_races(bench, chain, last, skews, lsb, name, largest, refine, idle))
    return {"stage": stage, "last": last, "source": source, "measured": measured, "codes": found,
            "taps": taps, "cpu": cpu_seconds() - started, "predicted": levels[stage - 1]}


def main():
    bench = settings(os.environ)
    points = probe_states()
    line_states = {name: state for name, (_, state) in points.items()} | SLOWEST
    folder = bench["dir"]

    # CHAIN AT THE CENTRE
    log = cp.run_chain_decks(folder, {"sweep_chain": lambda idle: cp.chain_deck(bench, line_states["p0"], idle=idle)})["sweep_chain"]
    chain, loads = cp.read_chain(log, "sweep_chain", bench["vdd"])

    # FRONT END
    log = run_decks(folder, {"sweep_front": cp.front_end_deck(bench, line_states, loads)})["sweep_front"]
    front = cp.front_end_times(log, "sweep_front", list(line_states))

    # COMPOSED CODES
    # Without mismatch every latch has about the same decision offset, which moves all codes alike.
    # The composed codes take none, and the whole-detector points give the end codes themselves.
    levels = compose.transitions(chain, np.zeros(cp.STAGES))
    lsb = float(np.mean(compose.stage_lsbs(chain)))
    found = {cap: compose.code(levels, *front[name]) for name, (cap, _) in points.items()}

    # STEPPED CHAIN
    steps = step_chain(bench, chain, levels, lsb, compose.input_skew(*front["p0"]), found[0])
    chain_reversals = stepped_reversals(steps, lsb)

    # WHOLE DETECTOR
    checks = {name: line_states[name] for name, (cap, _) in points.items() if cap in DETECTOR_POINTS}
    logs = cp.run_chain_decks(folder, {"sweep_detector": lambda idle: cp.detector_deck(bench, checks, front, cp.chain_duration(chain), idle)})
    detector = cp.read_detector(logs["sweep_detector"], "sweep_detector", list(checks), bench["vdd"])
    latched = {points[name][0]: record.code for name, record in detector.items()}
    error_lsb, notes = cp.composition_check(chain, levels, front, detector, lsb)
    for line in notes:
        print(line)
    if not all(record.done for record in detector.values()):
        raise BenchError("done was low at capture in a whole-detector point")

    # DONE MARGIN
    duration = cp.chain_duration(chain)
    done = {name: cp.done_after_edge(front[name], duration) for name in SLOWEST}
    for name, moment in done.items():
        print(f"# {name}: done {moment * 1e9:.2f} ns after the edge, captured at {cp.CAPTURE_AFTER_EDGE * 1e9:g} ns")

    # FRONT-END SKEWS
    skew_reversals = 0
    for line in (1, 2):
        skews = line_skews(front, points, line)
        try:
            skew_reversals += monotonic.skew_reversals(skews, line, STEP_FF, REACH_FF)
        except ValueError as error:
            raise BenchError(f"front-end skews: {error}") from None
        print(f"# L{line} skews at 0 to {REACH_FF} fF (ps):", " ".join(f"{skews[cap] * 1e12:.2f}" for cap in sorted(skews)))

    figures = sweep.figures(found) | {"code_minus100": latched[-100], "code_plus100": latched[100],
                                      "composition_error_lsb": error_lsb, "lsb_ps": lsb * 1e12,
                                      "code_reversals": skew_reversals + chain_reversals,
                                      "skew_reversals": skew_reversals, "chain_reversals": chain_reversals,
                                      "done_margin_ns": (cp.CAPTURE_AFTER_EDGE - max(done.values())) * 1e9}
    print(f"# chain input loads {loads[0] * 1e15:.2f} and {loads[1] * 1e15:.2f} fF; composed end codes {found[-100]} and {found[100]}")
    print_figures(figures)
    for cap, code in sorted(found.items()):
        print(f"code_{'m' if cap < 0 else 'p'}{abs(cap)} = {code}")


def stepped_reversals(steps, lsb):
    """Falls of the stepped codes, with a comment line for each step."""
    order = np.argsort(steps["measured"])
    skews, found = steps["measured"][order], [steps["codes"][index] for index in order]
    spread = (steps["taps"] + steps["measured"]) - np.median(steps["taps"] + steps["measured"])
    for index in order:
        print(f"# step at {steps['measured'][index] * 1e12:+.2f} ps ({steps['source'][index] * 1e12:+.2f} ps at the sources): "
              f"code {steps['codes'][index]}, stage {steps['last']} skew off a rigid shift by {spread[index] / lsb:+.3f} LSB")
    print(f"# stepped stage {steps['stage']} (predicted at {steps['predicted'] * 1e12:+.2f} ps), latches 1 to {steps['last']} read; "
          f"{len(found)} races, one transient each, {steps['cpu']:.0f} s of CPU", flush=True)
    try:
        return monotonic.code_reversals(skews, found, chain_steps.STEP_LSB * lsb)
    except ValueError as error:
        raise BenchError(f"stepped chain: {error}") from None


if __name__ == "__main__":
    run_bench(main, "sweep")
