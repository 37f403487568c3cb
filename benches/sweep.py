import os

import numpy as np

import composition as cp
from bench_tools import BenchError, print_figures, run_bench, run_decks, settings
from pukeko import compose, sweep

STEP_FF = 5
REACH_FF = 100
DETECTOR_POINTS = (-100, 100)  # the two ends, where the inputs move furthest from the reference run


def probe_states():
    """A probe at the driver end of L1 for positive capacitance and of L2 for negative."""
    found = {}
    for cap in range(-REACH_FF, REACH_FF + 1, STEP_FF):
        name = f"{'m' if cap < 0 else 'p'}{abs(cap)}"
        found[name] = (cap, cp.LineState(near1=max(cap, 0) * 1e-15, near2=max(-cap, 0) * 1e-15))
    return found


def main():
    bench = settings(os.environ)
    points = probe_states()
    line_states = {name: state for name, (_, state) in points.items()}
    folder = bench["dir"]

    # CHAIN AT THE CENTRE
    log = run_decks(folder, {"sweep_chain": cp.chain_deck(bench, line_states["p0"])})["sweep_chain"]
    chain, loads = cp.read_chain(log, "sweep_chain", bench["vdd"])

    # FRONT END AND WHOLE DETECTOR
    checks = {name: line_states[name] for name, (cap, _) in points.items() if cap in DETECTOR_POINTS}
    log = run_decks(folder, {"sweep_front": cp.front_end_deck(bench, line_states, loads)})["sweep_front"]
    front = cp.front_end_times(log, "sweep_front", list(line_states))
    logs = {"sweep_detector": cp.detector_deck(bench, checks, front, cp.chain_duration(chain))}
    logs = run_decks(folder, logs)
    detector = cp.read_detector(logs["sweep_detector"], "sweep_detector", list(checks), bench["vdd"])

    # CODES
    # Without mismatch every latch has about the same decision offset, which moves all codes alike.
    # The composed codes take none, and the whole-detector points give the end codes themselves.
    levels = compose.transitions(chain, np.zeros(cp.STAGES))
    lsb = float(np.mean(compose.stage_lsbs(chain)))
    found = {cap: compose.code(levels, *front[name]) for name, (cap, _) in points.items()}
    latched = {points[name][0]: record.code for name, record in detector.items()}
    error_lsb, notes = cp.composition_check(chain, levels, front, detector, lsb)
    for line in notes:
        print(line)
    if not all(record.done for record in detector.values()):
        raise BenchError("done was low at capture in a whole-detector point")

    figures = sweep.figures(found) | {"code_minus100": latched[-100], "code_plus100": latched[100],
                                      "composition_error_lsb": error_lsb, "lsb_ps": lsb * 1e12}
    print(f"# chain input loads {loads[0] * 1e15:.2f} and {loads[1] * 1e15:.2f} fF; composed end codes {found[-100]} and {found[100]}")
    print_figures(figures)
    for cap, code in sorted(found.items()):
        print(f"code_{'m' if cap < 0 else 'p'}{abs(cap)} = {code}")


if __name__ == "__main__":
    run_bench(main, "sweep")
