import re
import sys
import time
from pathlib import Path

import numpy as np

import chain_steps
import composition as cp
from bench_tools import BenchError, cpu_seconds, print_figures, run_bench, settings
from pukeko import compose
from sweep import step_chain

FINE_STEP = 1e-12


def run_settings(run, out):
    """Bench settings that take the header, netlist and chain run of an earlier sweep run."""
    header = run / "header.spice"
    found = re.findall(r"(?m)^\.param vdd=(\S+)", header.read_text())
    if len(found) != 1:
        raise BenchError(f"{header} sets vdd {len(found)} times")
    out.mkdir(parents=True, exist_ok=True)
    return settings({"SIGNOFF_DIR": str(out), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                     "SIGNOFF_VDD": found[0]})


def main():
    if len(sys.argv) < 4:
        raise BenchError("usage: sweep_step.py RUN_FOLDER OUT_FOLDER SOURCE_SKEW_PS...")
    run, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    skews = np.array([float(word) * 1e-12 for word in sys.argv[3:]])
    bench = run_settings(run, out)
    chain, _ = cp.read_chain((run / "sweep_chain.log").read_text(), "sweep_chain", bench["vdd"])
    levels = compose.transitions(chain, np.zeros(cp.STAGES))
    lsb = float(np.mean(compose.stage_lsbs(chain)))
    centre = compose.code(levels, chain.fin, chain.sin)
    started, cpu = time.monotonic(), cpu_seconds()

    # ONE RACE A TRANSIENT
    # Each source skew races alone, at the bench's largest step and at 1 ps.
    changed, figures = 0, {}
    for index, skew in enumerate(skews, start=1):
        found = {}
        for largest in (cp.LARGEST_STEP, FINE_STEP):
            name = f"step{index}_{largest * 1e12:g}ps"
            found[largest] = step_chain(bench, chain, levels, lsb, chain.fin - chain.sin, centre, largest, [skew], name)
            record = found[largest]
            print(f"# source {skew * 1e12:+.3f} ps at {largest * 1e12:g} ps: measured {record['measured'][0] * 1e12:+.3f} ps, "
                  f"code {record['codes'][0]}, stage {record['last']} tap skew {record['taps'][0] * 1e12:+.3f} ps, "
                  f"{record['cpu']:.0f} s of CPU", flush=True)
        changed += found[cp.LARGEST_STEP]["codes"][0] != found[FINE_STEP]["codes"][0]
        figures[f"code_{index}_own"] = found[cp.LARGEST_STEP]["codes"][0]
        figures[f"code_{index}_fine"] = found[FINE_STEP]["codes"][0]
        shifted = {largest: record["taps"][0] + record["measured"][0] for largest, record in found.items()}
        figures[f"tap_move_{index}_lsb"] = float(shifted[FINE_STEP] - shifted[cp.LARGEST_STEP]) / lsb
    print(f"# step check ran in {time.monotonic() - started:.0f} s, {cpu_seconds() - cpu:.0f} s of CPU", flush=True)
    print_figures({"step_code_changes": changed} | figures)


if __name__ == "__main__":
    run_bench(main, "sweep_step")
