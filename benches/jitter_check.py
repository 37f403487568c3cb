import math
import os

import numpy as np

import composition as cp
import detect
from bench_tools import ROOT, BenchError, deck, fill, run_bench, run_decks, seconds, settings
from pukeko import jitter, spicelog

STAGES = 16
EDGES = 40
PERIOD = 4e-9  # the 16 elements take about 1.8 ns at tt, within half a period
SAMPLE = 5e-12  # a fifth of the fast element's ramp, so the held samples look white across it
AGREEMENT = 0.30


def main():
    bench = settings(os.environ)

    # DENSITIES FROM .NOISE
    log = run_decks(bench["dir"], {"detect_noise": detect.noise_deck(bench, cp.LOAD_GUESS)})["detect_noise"]
    fast = detect.read_noise(bench, log)["fast"]
    bias = [float(line.split()[-1]) for line in log.splitlines() if line.startswith("vbn ")]
    if not bias:
        raise BenchError("detect_noise.log: no operating point of vbn")
    sigma = math.sqrt(fast["white"] / (2 * SAMPLE))
    estimate = math.sqrt(STAGES) * jitter.white_sigma(fast["white"], fast["ramp"], fast["current"])

    # SEEDED TRANSIENT
    text = fill(deck("jitter_chain.sp"), {
        "HEADER": bench["header"], "NETLIST": bench["netlist"], "ROOT": ROOT, "BIAS_N": f"{bias[0]:.6g}",
        "HALF_PERIOD": seconds(PERIOD / 2), "PERIOD": seconds(PERIOD), "SAMPLE": seconds(SAMPLE),
        "SIGMA": f"{sigma:.6g}", "STOP": seconds(0.5e-9 + EDGES * PERIOD), "EDGES": EDGES,
        "HALF": f"{bench['vdd'] / 2:g}", "ELEMENT_NODE": detect.ELEMENT_NODE,
    })
    log = run_decks(bench["dir"], {"jitter_chain": text})["jitter_chain"]
    values = {}
    for line in log.splitlines():
        match = spicelog.VALUE_LINE.match(line)
        if match and match[1].startswith(("in", "out")):
            values[match[1]] = float(match[2])
    try:
        starts = np.array(spicelog.need(values, [f"in{edge}" for edge in range(EDGES)], "jitter_chain"))
        ends = np.array(spicelog.need(values, [f"out{edge}" for edge in range(EDGES)], "jitter_chain"))
    except ValueError as error:
        raise BenchError(str(error)) from None
    delays = ends - starts
    if np.any(delays <= 0) or np.any(delays > PERIOD / 2):
        raise BenchError("an edge did not pass the chain within half a period")
    measured = float(np.std(delays, ddof=1))
    ratio = measured / estimate

    print(f"# {STAGES} fast elements, {EDGES} edges; source sigma {sigma * 1e6:.3f} uA sampled every "
          f"{SAMPLE * 1e12:g} ps from {fast['white']:.3g} A^2/Hz; ramp {fast['ramp'] * 1e12:.1f} ps at "
          f"{fast['current'] * 1e6:.2f} uA; white part only, from .noise")
    print(f"jitter_estimate_ps = {estimate * 1e12:.5g}")
    print(f"jitter_measured_ps = {measured * 1e12:.5g}")
    print(f"jitter_ratio = {ratio:.4g}")
    print(f"jitter_held = {int(abs(ratio - 1) <= AGREEMENT)}")


if __name__ == "__main__":
    run_bench(main, "jitter_check")
