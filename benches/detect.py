import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pukeko import bisect, codes, jitter, linearity, margins, waves  # noqa: E402

STAGES = codes.STAGES
# The options come from the header. The project's largest step of 100 ps moved the shift check by
# 10 ps and the codes by up to two, and 10 ps gave the same shift error as 5 ps (about 1 ps).
LARGEST_STEP = 10e-12
PRINT_STEP = 1e-12
PARALLEL = 1  # a whole-detector run holds about 2.2 GB, and sign-off runs several benches side by side

# DETECTOR TIMES
EDGE_AT = 0.2e-9
CAPTURE_AFTER = 18e-9  # the chain decides within about 12 ns of the edge at ss_cold
SHORT_MARGIN = 0.35e-9  # past the later chain input of the full run, for the short runs

# LINE STATES
IMBALANCE_FF = {"m12": -48.0, "0": 0.0, "p12": 48.0}
CHANGES = ("base", "ref1", "ref2", "probe1", "probe2")
PROBE_FF = 40.0
SERIES_OHM = 500
REFERENCE = "p12_base"  # full run whose stage times every state borrows
CHECKED = "m12_base"  # full run that checks the shift
SAME_INPUTS_PS = 0.05  # largest difference of one state's chain inputs between two decks

# LATCH OFFSETS
LATCH_EDGE_AT = 0.1e-9
LATCH_CAPTURE_AFTER = 0.8e-9
LATCH_RANGE_PS = 40.0  # half the bracket around the driver skew; mismatch put offsets past 16 ps
LATCH_STEPS = 8  # with the centring run and the two end checks, eleven transients

# JITTER
NOISE_BAND_HZ = (1e9, 100e9)  # see element_jitter
WIDE_BAND_HZ = (1e6, 100e9)
SLOPE_STAGES = (8, 16, 24, 32, 40, 48, 56)
NOISE_PARTS = ("fast", "slow", "rx")

PROJECT_CELLS = ["detector", "fast_element", "slow_element", "tap_buffer", "nand_latch"]
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]


class BenchError(Exception):
    pass


def seconds(value):
    return f"{value:.6g}"


# SETTINGS

def settings(environment):
    wanted = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in wanted if not environment.get(name)]
    if missing:
        raise BenchError(f"the environment lacks {', '.join(missing)}")
    bench = {name: Path(environment[f"SIGNOFF_{name.upper()}"]) for name in ("dir", "header", "netlist")}
    for path in bench.values():
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    try:
        bench["vdd"] = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
    if not bench["vdd"] > 0:
        raise BenchError(f"SIGNOFF_VDD is {bench['vdd']}")
    return bench


def header_options(text):
    """The words of the header's .option lines, less the seed."""
    found = []
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.options?\s", line):
            found += [word for word in line.split()[1:] if not word.lower().startswith("seed=")]
    return " ".join(found)


def kit_subcircuits(text, names):
    """The .subckt blocks of the named kit cells, cut out of the kit's library."""
    blocks = []
    for name in names:
        found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if len(found) != 1:
            raise BenchError(f"{name} is defined {len(found)} times in the kit's library")
        blocks.append(found[0])
    return "\n\n".join(blocks) + "\n"


def includes(bench, solver):
    """Header, cells and the kit buffers. KLU is faster for the transients, and breaks .noise."""
    lines = [f".include {bench['header']}", f".include {bench['netlist']}"]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in PROJECT_CELLS]
    lines += [f".include {bench['dir'] / 'kit_cells.spice'}", f".options klu={1 if solver == 'klu' else 0}"]
    return "\n".join(lines)


def bias_cards():
    return [
        "vsup vdd 0 {vdd}",
        "iref gref 0 10u",
        "XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "XMS ibias gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58",
    ]


# NGSPICE LOGS

ERROR_LINE = re.compile(
    r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open|"
    r"undefined parameter|too (few|many) parameters|unknown subckt|could not find|\bfailed!|"
    r"incomplete or empty netlist|singular matrix"
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)")


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def redefinitions(text):
    """Subcircuits that a second include defined again; ngspice keeps the first."""
    kept = set(re.findall(r"(?im)^warning: redefinition of \.subckt (\S+), ignored", text))
    other = [line for line in text.splitlines() if re.search(r"(?i)redefin", line) and "ignored" not in line]
    if other:
        raise BenchError(f"unexpected redefinition: {other[0].strip()}")
    return kept


def sections(text):
    """{state: {name: value}} from the meas lines that follow each 'state NAME' echo."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "state":
            current = None if words[1] == "end" else words[1]
            if current in found:
                raise BenchError(f"state {current} appears twice")
            if current is not None:
                found[current] = {}
            continue
        match = VALUE_LINE.match(line)
        if match and current is not None:
            name, word = match[1].lower(), match[2]
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"state {current}: {name} has no value ({word!r})") from None
            if not math.isfinite(value):
                raise BenchError(f"state {current}: {name} is {word}")
            if name in found[current]:
                raise BenchError(f"state {current}: {name} was printed twice")
            found[current][name] = value
    return found


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing[:6])}" + " ..." * (len(missing) > 6))
    return [values[name] for name in names]


def run_decks(bench, decks, parallel=PARALLEL):
    """Run {name: deck text} with ngspice -b, a few at a time, and return {name: log text}."""
    folder, pending, running, logs = bench["dir"], list(decks.items()), {}, {}
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            (folder / f"{name}.sp").write_text(text)
            stream = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            running[name] = (process, stream, time.monotonic())
        for name, (process, stream, started) in list(running.items()):
            if process.poll() is None:
                continue
            stream.close()
            del running[name]
            log = (folder / f"{name}.log").read_text(errors="replace")
            if process.returncode != 0:
                raise BenchError(f"ngspice exited with {process.returncode} on {name}.sp; see {name}.log")
            if bad := log_errors(log):
                raise BenchError(f"{name}.log: {bad[0][:160]}")
            logs[name] = log
            print(f"# {name}.sp ran in {time.monotonic() - started:.0f} s", flush=True)
        if running:
            time.sleep(0.5)
    return logs


class Session:
    """One ngspice in pipe mode, so that a search keeps one parsed circuit and its mismatch."""

    def __init__(self, folder, name, deck):
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.name, self.count = name, 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command([f"source {name}.sp"])

    def command(self, lines):
        self.count += 1
        marker = f"session_marker_{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        else:
            raise BenchError(f"ngspice stopped with {self.process.wait()} in {self.name}; see {self.name}.log")
        text = "".join(text)
        if bad := log_errors(text):
            raise BenchError(f"{self.name}.log: {bad[0][:160]}")
        return text

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise BenchError(f"ngspice exited with {code} in {self.name}")

    def abort(self):
        self.process.kill()
        self.process.wait()
        self.log.close()


# DETECTOR

def line_sections(line):
    nodes = [f"l{line}_out", *(f"w{line}_{index}" for index in range(1, 5)), f"l{line}_in"]
    cards = []
    for index in range(5):
        cards += [f"rw{line}{index + 1} {nodes[index]} {nodes[index + 1]} 40", f"cw{line}{index + 1} {nodes[index + 1]} 0 80f"]
    return cards


def detector_circuit():
    pins = " ".join(f"q{stage}" for stage in range(1, STAGES + 1))
    cards = ["* SUPPLIES AND BIAS", *bias_cards(), "vlogic vdl 0 {vdd}", ""]
    cards += [
        "* TEST EDGE AND CONTROLS",
        f"vedge edge_s 0 pulse(0 {{vdd}} {seconds(EDGE_AT)} 100p 100p 40n 80n)",
        "redge edge_s edge 50",
        "vfire fire_s 0 {vdd}",
        "rfire fire_s fire_a 50",
        "xbfire fire_a 0 0 vdl vdl fire sky130_fd_sc_hd__buf_2",
        "vref1 ref1_a 0 0",
        "vref2 ref2_a 0 0",
        "xbref1 ref1_a 0 0 vdl vdl ref1 sky130_fd_sc_hd__buf_2",
        "xbref2 ref2_a 0 0 vdl vdl ref2 sky130_fd_sc_hd__buf_2",
        "",
        "* LINES",
        *line_sections(1),
        *line_sections(2),
        "",
        "* IMBALANCE AND PROBES",
        "* Both hang at the driver end through 500 ohm. alter sets them per state, and 1 aF stands for none.",
    ]
    for element, line in (("x", 1), ("x", 2), ("p", 1), ("p", 2)):
        cards += [f"r{element}{line} l{line}_out {element}b{line} {SERIES_OHM}", f"c{element}{line} {element}b{line} 0 1e-18"]
    cards += ["", "* DETECTOR AND q LOADS",
              f"xdut vdd 0 edge fire ibias l1_out l1_in l2_out l2_in ref1 ref2 {pins} done gated detector"]
    cards += [f"xbq{stage} q{stage} 0 0 vdl vdl qd{stage} sky130_fd_sc_hd__buf_1" for stage in range(1, STAGES + 1)]
    cards += ["xbdone done 0 0 vdl vdl doned sky130_fd_sc_hd__buf_1", "xbseen gated 0 0 vdl vdl seend sky130_fd_sc_hd__buf_1"]
    return "\n".join(cards)


def state_parts(name):
    """Imbalance and change of a state name such as p12_ref1 or 0_base."""
    imbalance, _, change = name.partition("_")
    if imbalance not in IMBALANCE_FF or change not in CHANGES:
        raise BenchError(f"unknown line state {name!r}")
    return imbalance, change


def alter_cards(name, vdd):
    imbalance, change = state_parts(name)
    extra = IMBALANCE_FF[imbalance]

    def farads(femto):
        return f"{max(femto, 1e-3) * 1e-15:.6g}"

    return [
        f"alter cx1 {farads(max(extra, 0.0))}",
        f"alter cx2 {farads(max(-extra, 0.0))}",
        f"alter cp1 {farads(PROBE_FF if change == 'probe1' else 0.0)}",
        f"alter cp2 {farads(PROBE_FF if change == 'probe2' else 0.0)}",
        f"alter vref1 dc={vdd if change == 'ref1' else 0}",
        f"alter vref2 dc={vdd if change == 'ref2' else 0}",
    ]


def chain_node(side, stage):
    return f"xdut.xchain.{side}{stage}"


def full_names():
    names = ["fin", "sin"] + [f"{side}{stage}" for side in "fs" for stage in range(STAGES + 1)]
    names += [f"q{stage}" for stage in range(1, STAGES + 1)]
    sloped = [f"{side}{stage}" for side in "fs" for stage in SLOPE_STAGES] + ["rx1", "rx2"]
    return names + [f"{level}_{name}" for name in sloped for level in ("low", "high")]


def detector_deck(bench, full, short):
    """One state to capture time, then short states up to both chain inputs, all on one parsed circuit."""
    vdd, step = bench["vdd"], seconds(LARGEST_STEP)
    half = f"{vdd / 2:g}"
    capture = EDGE_AT + CAPTURE_AFTER
    stop = capture + 10e-12
    rising = {"fin": "xdut.fin_l1", "sin": "xdut.fin_l2"}
    rising |= {f"{side}{stage}": chain_node(side, stage) for side in "fs" for stage in range(STAGES + 1)}
    sloped = {f"{side}{stage}": chain_node(side, stage) for side in "fs" for stage in SLOPE_STAGES}
    sloped |= {"rx1": "xdut.r1", "rx2": "xdut.fin_l2"}
    saved = [*rising.values(), "xdut.r1", *(f"q{stage}" for stage in range(1, STAGES + 1))]

    control = [".control", "save " + " ".join(f"v({node})" for node in saved)]
    control += [f"echo state {full}", *alter_cards(full, vdd), f"tran {seconds(PRINT_STEP)} {seconds(stop)} 0 {step}"]
    control += [f"meas tran {name} when v({node})={half} rise=1" for name, node in rising.items()]
    for name, node in sloped.items():
        control += [f"meas tran low_{name} when v({node})={0.4 * vdd:g} rise=1", f"meas tran high_{name} when v({node})={0.6 * vdd:g} rise=1"]
    control += [f"meas tran q{stage} find v(q{stage}) at={seconds(capture)}" for stage in range(1, STAGES + 1)]
    control += [f"let short_stop = max(fin, sin) + {seconds(SHORT_MARGIN)}", 'set short_stop = "$&short_stop"', "destroy all"]
    for name in short:
        control += [f"echo state {name}", *alter_cards(name, vdd), f"tran {seconds(PRINT_STEP)} $short_stop 0 {step}"]
        control += [f"meas tran {name} when v({rising[name]})={half} rise=1" for name in ("fin", "sin")]
        control.append("destroy all")
    control += ["echo state end", ".endc"]

    title = f"pukeko-watch detect: {full} to capture, then {len(short)} states up to the chain inputs"
    return "\n".join([title, includes(bench, "klu"), "", detector_circuit(), "", *control, ".end", ""])


def all_states():
    return [f"{imbalance}_{change}" for imbalance in IMBALANCE_FF for change in CHANGES]


def detector_decks(bench):
    """Two decks with the same circuit. The second repeats the reference state to show they draw the same devices."""
    short = [name for name in all_states() if name not in (REFERENCE, CHECKED)]
    half = (len(short) + 1) // 2
    return {
        "detect_reference": detector_deck(bench, REFERENCE, short[:half]),
        "detect_checked": detector_deck(bench, CHECKED, [*short[half:], REFERENCE]),
    }


def read_detector(logs):
    """Full records of the two captured states and the chain input times of every state."""
    reference = sections(logs["detect_reference"])
    checked = sections(logs["detect_checked"])
    full = {}
    for name, found in ((REFERENCE, reference), (CHECKED, checked)):
        full[name] = dict(zip(full_names(), need(found.pop(name), full_names(), name)))
    repeat = checked.pop(REFERENCE)
    inputs = {name: need(values, ["fin", "sin"], name) for name, values in {**reference, **checked}.items()}
    inputs |= {name: [record["fin"], record["sin"]] for name, record in full.items()}
    if missing := [name for name in all_states() if name not in inputs]:
        raise BenchError(f"no chain input times for {', '.join(missing)}")

    # The repeat must match to well under a picosecond, or the decks drew different devices.
    drift = max(abs(a - b) for a, b in zip(need(repeat, ["fin", "sin"], REFERENCE), inputs[REFERENCE])) * 1e12
    if drift > SAME_INPUTS_PS:
        raise BenchError(f"{REFERENCE} gave chain inputs {drift:.3g} ps apart in the two decks")
    return full, inputs, drift



# LATCH OFFSETS

def latch_deck(bench):
    """Every latch behind its own two taps, each tap driven by a fast element fed through 50 ohm."""
    start = seconds(LATCH_EDGE_AT)
    cards = ["pukeko-watch detect: latch offsets", includes(bench, "klu"), "", "* SUPPLIES AND BIAS", *bias_cards(),
             "xbias ibias vbn vbp vdd 0 bias_mirror", "", "* EDGES",
             f"vfast edge_f 0 pulse(0 {{vdd}} {start} 50p 50p 5n 10n)"]
    cards += [f"vslow{stage} edge_s{stage} 0 pulse(0 {{vdd}} {start} 50p 50p 5n 10n)" for stage in range(1, STAGES + 1)]
    cards.append("")
    for stage in range(1, STAGES + 1):
        cards += [
            f"* LATCH {stage}",
            f"rf{stage} edge_f f_in{stage} 50",
            f"rs{stage} edge_s{stage} s_in{stage} 50",
            f"xef{stage} f_in{stage} f{stage} vbn vbp vdd 0 fast_element",
            f"xes{stage} s_in{stage} s{stage} vbn vbp vdd 0 fast_element",
            # The next element's input pair loads each tap node as in the chain.
            f"XPF{stage} nf{stage} f{stage} vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98",
            f"XNF{stage} nf{stage} f{stage} 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78",
            f"XPS{stage} ns{stage} s{stage} vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98",
            f"XNS{stage} ns{stage} s{stage} 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78",
            f"xtf{stage} f{stage} tf{stage} vdd 0 tap_buffer",
            f"xts{stage} s{stage} ts{stage} vdd 0 tap_buffer",
            f"xl{stage} tf{stage} ts{stage} ql{stage} vdd 0 nand_latch",
            f"XPQ{stage} qm{stage} ql{stage} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
            f"XNQ{stage} qm{stage} ql{stage} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        ]
    return "\n".join([*cards, ".end", ""])


def latch_commands(skew_ps, vdd):
    """Commands for one transient with the slow edge of latch k late by skew_ps[k]."""
    half, capture = f"{vdd / 2:g}", seconds(LATCH_EDGE_AT + LATCH_CAPTURE_AFTER)
    stop = seconds(LATCH_EDGE_AT + LATCH_CAPTURE_AFTER + 10e-12)
    lines = [f"alter vslow{stage} pulse = [ 0 {vdd:g} {LATCH_EDGE_AT + skew * 1e-12:.9g} 50p 50p 5n 10n ]"
             for stage, skew in enumerate(skew_ps, start=1)]
    lines += ["echo state latch", f"tran {seconds(PRINT_STEP)} {stop} 0 {seconds(LARGEST_STEP)}"]
    for stage in range(1, STAGES + 1):
        lines += [f"meas tran f{stage} when v(f{stage})={half} rise=1", f"meas tran s{stage} when v(s{stage})={half} rise=1",
                  f"meas tran q{stage} find v(ql{stage}) at={capture}"]
    return lines + ["echo state end", "destroy all"]


def latch_record(text, vdd):
    """Decisions (fast edge first) and tap node skews in ps of one transient."""
    values = sections(text)["latch"]
    fast = np.array(need(values, [f"f{stage}" for stage in range(1, STAGES + 1)], "latch array"))
    slow = np.array(need(values, [f"s{stage}" for stage in range(1, STAGES + 1)], "latch array"))
    volts = need(values, [f"q{stage}" for stage in range(1, STAGES + 1)], "latch array")
    return codes.bits_from_volts(volts, vdd).astype(bool), (slow - fast) * 1e12


def latch_offsets(session, vdd):
    """Tap node skew (slow minus fast, ps) at which each latch turns to fast first."""
    decisions, tap_skews = [], []

    def decide(skew_ps):
        decided, tap_skew = latch_record(session.command(latch_commands(skew_ps, vdd)), vdd)
        decisions.append(decided)
        tap_skews.append(tap_skew)
        return decided

    # The driver elements' own mismatch adds several ps, so one transient at zero source skew
    # centres each latch's bracket first.
    decide(np.zeros(STAGES))
    centre = -tap_skews[0]
    bisect.bisect_many(decide, centre - LATCH_RANGE_PS, centre + LATCH_RANGE_PS, LATCH_STEPS)
    return tap_offsets(np.array(decisions), np.array(tap_skews))


def tap_offsets(decisions, tap_skews):
    """Midpoint between the largest tap skew read as slow first and the smallest read as fast first.

    The search steps the sources, and the driver elements add their own skew, which moves by up to
    about a picosecond with the other edges through the shared bias. So the offset is placed
    from the tap node times that each transient measured.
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


# NOISE

NOISE_CIRCUITS = {
    "fast": ["vin in 0 0 ac 1", "xdut in out vbnq vbpq vdd 0 fast_element",
             "xnext out next vbnq vbpq vdd 0 fast_element", "xtap out tap vdd 0 tap_buffer"],
    "slow": ["vin in 0 0 ac 1", "xdut in out vbnq vbpq vdd 0 slow_element",
             "xnext out next vbnq vbpq vdd 0 slow_element", "xtap out tap vdd 0 tap_buffer"],
    "rx": ["vin l2_out 0 0 ac 1", *line_sections(2), "xdut l2_in out vbnq vbpq vdd 0 fast_element",
           "xnext out next vbnq vbpq vdd 0 slow_element"],
}


def noise_deck(bench, part):
    """One element with its chain load at its trip point. The L2 receiver (rx) sees the line."""
    vdd, half = bench["vdd"], f"{bench['vdd'] / 2:g}"
    low, high = NOISE_BAND_HZ
    cards = [f"pukeko-watch detect: {part} element noise at the trip point", includes(bench, "sparse"), "",
             "* BIAS", *bias_cards(), "xbias ibias vbn vbp vdd 0 bias_mirror",
             "* Ideal copies of vbn and vbp keep the mirror's noise, common to every element, out of the result.",
             "vbnq vbnq 0 0", "vbpq vbpq 0 0", "", f"* {part.upper()} ELEMENT AND LOAD", *NOISE_CIRCUITS[part], ""]

    # At typical every DC point here converged only through gmin stepping, so the sweeps are kept short.
    # At the trip point the gain is in the hundreds, and the operating point needs more iterations.
    control = [
        ".options itl1=1000",
        ".control",
        "op",
        "let bias_n = v(vbn)", "let bias_p = v(vbp)", 'set bias_n = "$&bias_n"', 'set bias_p = "$&bias_p"',
        "alter vbnq dc=$bias_n", "alter vbpq dc=$bias_p",
        f"dc vin {0.25 * vdd:g} {0.75 * vdd:g} 10m",
        f"meas dc coarse when v(out)={half} rise=1",
        "let from = coarse - 10m", "let to = coarse + 10m", 'set from = "$&from"', 'set to = "$&to"',
        "dc vin $from $to 0.2m",
        f"meas dc trip when v(out)={half} rise=1",
        'set trip = "$&trip"',
        "alter vin dc=$trip",
        "op",
        "let out_op = v(out)",
        f"echo state {part}",
        "echo trip = $trip",
        "print out_op",
        f"noise v(out) vin dec 40 {min(low, WIDE_BAND_HZ[0]):g} {max(high, WIDE_BAND_HZ[1]):g}",
        "setplot previous",
        f"wrdata noise_{part}.txt onoise_spectrum",
        "echo state end",
        ".endc",
    ]
    return "\n".join([*cards, *control, ".end", ""])


# ANALYSIS

def band_rms(frequency, density, band):
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"only {np.count_nonzero(inside)} noise points between {low:g} and {high:g} Hz")
    return jitter.rms_from_density(frequency[inside], density[inside])


def check_trip(values, part, vdd):
    trip, output = need(values, ["trip", "out_op"], f"{part} noise")
    if abs(output - vdd / 2) > 0.02 * vdd:
        raise BenchError(f"the {part} element sat at {output:.3g} V, not at its trip point, with {trip:.4g} V in")


def read_noise(path):
    frequency, density = waves.read_wrdata(path, ["onoise_spectrum"])["onoise_spectrum"]
    if not np.all(density > 0):
        raise BenchError(f"{path.name}: the noise density is zero or negative somewhere")
    return frequency, density


def element_sigmas(noise, slopes, band):
    """Edge jitter (ps) of one fast element, one slow element and one receiver.

    Below about 1 GHz the density at the trip point carries the element's full DC gain, which an edge
    passing in about 50 ps never sees, so the band for jitter_ps starts there.
    """
    found = {}
    for part in NOISE_PARTS:
        rms = band_rms(*noise[part], band)
        found[part] = jitter.element_jitter(rms, slopes[part]) * 1e12
    return found


def initial_elements(netlist):
    """Fast elements in the netlist's initial_delay."""
    block = re.search(r"(?ims)^\.subckt\s+initial_delay\s.*?^\.ends\b", netlist)
    if not block:
        raise BenchError("the netlist has no initial_delay")
    count = len(re.findall(r"(?im)^x\S*\s[^;$\n]*\sfast_element(?=\s|$)", block[0]))
    if count == 0:
        raise BenchError("initial_delay holds no fast_element")
    return count


def path_jitter(sigmas, stage, initial):
    """Per-edge jitter (ps) of the two paths to latch `stage`, so that in_sigma's sqrt(2) makes the skew's."""
    # One element's .noise holds both of its starved inverters, so the paths count elements. Each path
    # has its line driver and receiver, both taken at the receiver's figure. The fast path also has the
    # initial delay, and both have the dummy stage and stages 1..stage.
    ends = 2 * sigmas["rx"] ** 2
    fast = ends + (initial + stage + 1) * sigmas["fast"] ** 2
    slow = ends + (stage + 1) * sigmas["slow"] ** 2
    return math.sqrt((fast + slow) / 2)


def edge_slopes(record, vdd):
    """Rising slope (V/s) between 40 and 60 % of vdd: chain means, and the L2 receiver."""

    def slope(name):
        rise = record[f"high_{name}"] - record[f"low_{name}"]
        if not rise > 0:
            raise BenchError(f"the edge at {name} does not rise from 40 to 60 % of vdd")
        return 0.2 * vdd / rise

    return {
        "fast": float(np.mean([slope(f"f{stage}") for stage in SLOPE_STAGES])),
        "slow": float(np.mean([slope(f"s{stage}") for stage in SLOPE_STAGES])),
        "rx": slope("rx2"),
    }


def chain_times(record):
    """Fast and slow stage times f0..f64 and s0..s64 in ps, and the chain inputs."""
    fast = np.array([record[f"f{stage}"] for stage in range(STAGES + 1)]) * 1e12
    slow = np.array([record[f"s{stage}"] for stage in range(STAGES + 1)]) * 1e12
    return fast, slow, record["fin"] * 1e12, record["sin"] * 1e12


def stage_lsbs(fast, slow):
    """LSB of stages 1..64: the slow element's delay less the fast one's."""
    if fast.shape != (STAGES + 1,) or slow.shape != (STAGES + 1,):
        raise BenchError(f"expected {STAGES + 1} stage times per chain")
    if np.any(np.diff(fast) <= 0) or np.any(np.diff(slow) <= 0):
        raise BenchError("stage times do not rise along the chain")
    return np.diff(slow) - np.diff(fast)


def shifted_skew(reference, inputs):
    """Skew F0 - S0 (ps) of a state whose chain inputs arrive at inputs = (fin, sin) in ps."""
    fast, slow, fin, sin = reference
    return (fast[0] + inputs[0] - fin) - (slow[0] + inputs[1] - sin)


def shift_error(reference, checked, crossing):
    """Largest error (ps) of the shifted prediction of S_k - F_k at the latches around the crossing."""
    fast, slow, fin, sin = reference
    fast_c, slow_c, fin_c, sin_c = checked
    predicted = (slow - fast) + (sin_c - sin) - (fin_c - fin)
    error = np.abs(predicted - (slow_c - fast_c))
    first, last = max(1, crossing - 2), min(STAGES, crossing + 3)
    return float(np.max(error[first:last + 1]))


def latched_code(record, vdd):
    volts = [record[f"q{stage}"] for stage in range(1, STAGES + 1)]
    return codes.first_one(codes.bits_from_volts(volts, vdd))


def calibrate(levels, skews):
    """Codes b, c1, c2, thresholds and margins (ps) of each imbalance."""
    found = {}
    for imbalance in IMBALANCE_FF:
        code = {change: linearity.code_of(levels, skews[f"{imbalance}_{change}"]) for change in CHANGES}
        limits = margins.thresholds(code["base"], code["ref1"], code["ref2"])
        found[imbalance] = {
            "b": code["base"], "c1": code["ref1"], "c2": code["ref2"],
            "probe1": code["probe1"], "probe2": code["probe2"], "thresholds": limits,
            "alarm_l1": margins.alarm_margin(levels, skews[f"{imbalance}_probe1"], code["base"], limits.t1, limits.t2, "L1"),
            "alarm_l2": margins.alarm_margin(levels, skews[f"{imbalance}_probe2"], code["base"], limits.t1, limits.t2, "L2"),
            "quiet": margins.quiet_margin(levels, skews[f"{imbalance}_base"], code["base"], limits.t1, limits.t2),
        }
    return found


def deciding_stage(calibration):
    """The farthest latch that any margin is taken at: the L1 alarm's at the largest baseline."""
    return max(min(entry["b"] + entry["thresholds"].t1, STAGES) for entry in calibration.values())


def margins_in_sigma(calibration, jitter_ps):
    """Smallest alarm and quiet margins in sigma. A calibration that is not valid fails both, and says why."""
    alarm, quiet, notes = [], [], []
    for imbalance, entry in calibration.items():
        alarm_sigma = min(margins.in_sigma(entry[key], jitter_ps) for key in ("alarm_l1", "alarm_l2"))
        quiet_sigma = margins.in_sigma(entry["quiet"], jitter_ps)
        if not entry["thresholds"].valid:
            notes.append(f"# calibration at {imbalance} is not valid (b {entry['b']}, c1 {entry['c1']}, c2 {entry['c2']}), "
                         "so both margins fail")
            alarm_sigma, quiet_sigma = min(alarm_sigma, -1.0), min(quiet_sigma, -1.0)
        alarm.append(alarm_sigma)
        quiet.append(quiet_sigma)
    return min(alarm), min(quiet), notes


# MAIN

def run_latches(bench, result):
    session = None
    try:
        session = Session(bench["dir"], "detect_latches", latch_deck(bench))
        result["offsets"] = latch_offsets(session, bench["vdd"])
        session.close()
    except Exception as error:  # handed to the main thread, which reports it
        result["error"] = error
        if session is not None and session.process.poll() is None:
            session.abort()


def simulate(bench):
    logs = run_decks(bench, detector_decks(bench))

    # The latch search keeps one ngspice busy while the noise decks share the other core.
    latches = {}
    worker = threading.Thread(target=run_latches, args=(bench, latches))
    started = time.monotonic()
    worker.start()
    try:
        logs |= run_decks(bench, {f"detect_noise_{part}": noise_deck(bench, part) for part in NOISE_PARTS}, parallel=1)
    finally:
        worker.join()
    if "error" in latches:
        raise latches["error"]
    print(f"# detect_latches ran in {time.monotonic() - started:.0f} s", flush=True)
    return logs, latches["offsets"]


def main():
    bench = settings(os.environ)
    header = bench["header"].read_text()
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), KIT_LIBRARY)
    if not kit.exists():
        raise BenchError(f"{kit} does not exist")
    (bench["dir"] / "kit_cells.spice").write_text(kit_subcircuits(kit.read_text(), KIT_CELLS))
    print(f"# transients: options '{header_options(header) or 'none'}' from the header, "
          f"largest step {LARGEST_STEP * 1e12:g} ps, KLU")

    logs, (offsets, bracket) = simulate(bench)
    kept = set().union(*(redefinitions(log) for log in logs.values()))
    print(f"# {len(kept)} subcircuits came again from the project's cell files, and ngspice kept the netlist's")

    # STAGE TIMES AND SHIFTED SKEWS
    full, inputs, repeat_drift = read_detector(logs)
    reference = chain_times(full[REFERENCE])
    checked = chain_times(full[CHECKED])
    skews = {name: shifted_skew(reference, [time_s * 1e12 for time_s in pair]) for name, pair in inputs.items()}
    levels = linearity.transitions(stage_lsbs(*reference[:2]), offsets)
    chain = linearity.dnl_inl(levels)

    # SHIFT CHECK
    latched = {name: latched_code(full[name], bench["vdd"]) for name in full}
    predicted = {name: linearity.code_of(levels, skews[name]) for name in full}
    shift_ps = shift_error(reference, checked, latched[CHECKED])
    for name in full:
        if predicted[name] != latched[name]:
            print(f"# {name}: latched code {latched[name]}, predicted {predicted[name]}")

    # JITTER
    # jitter_ps is an estimate from .noise at each element's trip point, since ngspice has no periodic noise analysis.
    slopes = edge_slopes(full[REFERENCE], bench["vdd"])
    for part in NOISE_PARTS:
        check_trip(sections(logs[f"detect_noise_{part}"]).get(part, {}), part, bench["vdd"])
    noise = {part: read_noise(bench["dir"] / f"noise_{part}.txt") for part in NOISE_PARTS}
    calibration = calibrate(levels, skews)
    stage = deciding_stage(calibration)
    sigmas = element_sigmas(noise, slopes, NOISE_BAND_HZ)
    initial = initial_elements(bench["netlist"].read_text())
    jitter_ps = path_jitter(sigmas, stage, initial)
    wide_ps = path_jitter(element_sigmas(noise, slopes, WIDE_BAND_HZ), stage, initial)
    alarm_sigma, quiet_sigma, notes = margins_in_sigma(calibration, jitter_ps)

    # FIGURES
    print(f"# jitter_ps is an estimate from .noise at each element's trip point over {NOISE_BAND_HZ[0]:g} to "
          f"{NOISE_BAND_HZ[1]:g} Hz, on the paths to latch {stage} with {initial} initial-delay elements")
    print(f"# element jitter (ps): fast {sigmas['fast']:.3f}, slow {sigmas['slow']:.3f}, receiver {sigmas['rx']:.3f}")
    print(f"# latch offsets bracketed to {bracket:.3f} ps, repeated state within {repeat_drift:.4f} ps")
    for line in notes:
        print(line)
    figures = {
        "dnl_codes": chain.dnl_max,
        "inl_codes": chain.inl_max,
        "alarm_margin_sigma": alarm_sigma,
        "quiet_margin_sigma": quiet_sigma,
        "shift_error_ps": shift_ps,
        "latch_offset_sigma_ps": float(np.std(offsets, ddof=1)),
        "jitter_ps": jitter_ps,
        "jitter_wide_band_ps": wide_ps,
        "lsb_ps": chain.lsb_ps,
        "missing_codes": len(chain.missing_codes),
        "alarm_margin_ps": min(min(entry["alarm_l1"], entry["alarm_l2"]) for entry in calibration.values()),
        "quiet_margin_ps": min(entry["quiet"] for entry in calibration.values()),
        "latched_code_p12": latched[REFERENCE],
        "latched_code_m12": latched[CHECKED],
        "predicted_code_m12": predicted[CHECKED],
    }
    for imbalance, entry in calibration.items():
        figures |= {f"{key}_{imbalance}": entry[key] for key in ("b", "c1", "c2", "probe1", "probe2")}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"detect: {error}", file=sys.stderr)
        sys.exit(1)
