import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pukeko import bisect, codes, jitter, linearity, margins, waves  # noqa: E402

STAGES = codes.STAGES
LARGEST_STEP = 5e-12  # accepted largest time step for the race edges
PARALLEL = 2  # ngspice processes at once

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
LATCH_EDGE_AT = 0.2e-9
LATCH_CAPTURE_AFTER = 1.3e-9
LATCH_RANGE_PS = 12.0  # source skew bracket, covers the driver elements' own mismatch
LATCH_STEPS = 6  # with the two end checks, eight transients

# JITTER
NOISE_BAND_HZ = (1e6, 100e9)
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
    bench["seed"] = environment.get("SIGNOFF_SEED", "")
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


def run_decks(bench, decks):
    """Run {name: deck text} with ngspice -b, PARALLEL at a time, and return {name: log text}."""
    folder, pending, running, logs = bench["dir"], list(decks.items()), {}, {}
    while pending or running:
        while pending and len(running) < PARALLEL:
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
    names += [f"slope_{side}{stage}" for side in "fs" for stage in SLOPE_STAGES] + ["slope_rx1", "slope_rx2"]
    return names


def detector_deck(bench, full, short):
    """One state to capture time, then short states up to both chain inputs, all on one parsed circuit."""
    vdd, step = bench["vdd"], seconds(LARGEST_STEP)
    half = f"{vdd / 2:g}"
    stop = EDGE_AT + CAPTURE_AFTER
    rising = {"fin": "xdut.fin_l1", "sin": "xdut.fin_l2"}
    rising |= {f"{side}{stage}": chain_node(side, stage) for side in "fs" for stage in range(STAGES + 1)}
    sloped = {f"{side}{stage}": chain_node(side, stage) for side in "fs" for stage in SLOPE_STAGES}
    sloped |= {"rx1": "xdut.r1", "rx2": "xdut.fin_l2"}
    saved = [*rising.values(), "xdut.r1", *(f"q{stage}" for stage in range(1, STAGES + 1))]

    control = [".control", "save " + " ".join(f"v({node})" for node in saved)]
    control += [f"echo state {full}", *alter_cards(full, vdd), f"tran 1p {seconds(stop)} 0 {step}"]
    control += [f"meas tran {name} when v({node})={half} rise=1" for name, node in rising.items()]
    control += [f"meas tran slope_{name} deriv v({node}) when v({node})={half} rise=1" for name, node in sloped.items()]
    control += [f"meas tran q{stage} find v(q{stage}) at={seconds(stop)}" for stage in range(1, STAGES + 1)]
    control += [f"let short_stop = max(fin, sin) + {seconds(SHORT_MARGIN)}", 'set short_stop = "$&short_stop"', "destroy all"]
    for name in short:
        control += [f"echo state {name}", *alter_cards(name, vdd), f"tran 1p $short_stop 0 {step}"]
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
    half, stop = f"{vdd / 2:g}", seconds(LATCH_EDGE_AT + LATCH_CAPTURE_AFTER)
    lines = [f"alter vslow{stage} pulse = [ 0 {vdd:g} {seconds(LATCH_EDGE_AT + skew * 1e-12)} 50p 50p 5n 10n ]"
             for stage, skew in enumerate(skew_ps, start=1)]
    lines += ["echo state latch", f"tran 1p {stop} 0 {seconds(LARGEST_STEP)}"]
    for stage in range(1, STAGES + 1):
        lines += [f"meas tran f{stage} when v(f{stage})={half} rise=1", f"meas tran s{stage} when v(s{stage})={half} rise=1",
                  f"meas tran q{stage} find v(ql{stage}) at={stop}"]
    return lines + ["echo state end", "destroy all"]


def latch_record(text, skew_ps, vdd):
    """Decisions (fast edge first) and tap node skews in ps of one transient."""
    values = sections(text)["latch"]
    fast = np.array(need(values, [f"f{stage}" for stage in range(1, STAGES + 1)], "latch array"))
    slow = np.array(need(values, [f"s{stage}" for stage in range(1, STAGES + 1)], "latch array"))
    volts = need(values, [f"q{stage}" for stage in range(1, STAGES + 1)], "latch array")
    return codes.bits_from_volts(volts, vdd).astype(bool), (slow - fast) * 1e12


def latch_offsets(session, vdd):
    """Tap node skew (slow minus fast, ps) at which each latch turns to fast first."""
    drivers = []

    def decide(skew_ps):
        decided, tap_skew = latch_record(session.command(latch_commands(skew_ps, vdd)), skew_ps, vdd)
        drivers.append(tap_skew - skew_ps)
        return decided

    source = bisect.bisect_many(decide, np.full(STAGES, -LATCH_RANGE_PS), np.full(STAGES, LATCH_RANGE_PS), LATCH_STEPS)
    return driver_corrected(source, np.array(drivers))


def driver_corrected(source_ps, drivers_ps):
    """Offsets at the tap nodes: the source skews plus the driver elements' own skew, which must hold still."""
    spread = float(np.max(np.ptp(drivers_ps, axis=0)))
    if spread > 0.1:
        raise BenchError(f"the driver elements' skew moved by {spread:.3g} ps between transients")
    return source_ps + drivers_ps.mean(axis=0), spread


# NOISE

def noise_deck(bench):
    """A fast element, a slow element and the L2 receiver, each with its chain load, on noiseless bias."""
    vdd, half = bench["vdd"], f"{bench['vdd'] / 2:g}"
    cards = ["pukeko-watch detect: element noise at the trip point", includes(bench, "sparse"), "",
             "* BIAS", *bias_cards(), "xbias ibias vbn vbp vdd 0 bias_mirror",
             "* Ideal copies of vbn and vbp keep the mirror's noise, common to every element, out of the result.",
             "vbnq vbnq 0 0", "vbpq vbpq 0 0", "",
             "* FAST ELEMENT", "vin_fast in_fast 0 0 ac 1", "xfast in_fast out_fast vbnq vbpq vdd 0 fast_element",
             "xfast_next out_fast next_fast vbnq vbpq vdd 0 fast_element", "xfast_tap out_fast tap_fast vdd 0 tap_buffer", "",
             "* SLOW ELEMENT", "vin_slow in_slow 0 0 ac 1", "xslow in_slow out_slow vbnq vbpq vdd 0 slow_element",
             "xslow_next out_slow next_slow vbnq vbpq vdd 0 slow_element", "xslow_tap out_slow tap_slow vdd 0 tap_buffer", "",
             "* RECEIVER", "vin_rx l2_out 0 0 ac 1", *line_sections(2),
             "xrx l2_in out_rx vbnq vbpq vdd 0 fast_element", "xrx_next out_rx next_rx vbnq vbpq vdd 0 slow_element", ""]
    # The element sits at its trip point with a gain in the hundreds, so the operating point needs more iterations.
    control = [".options itl1=1000 itl2=1000", ".control", "op", "let bias_n = v(vbn)", "let bias_p = v(vbp)",
               'set bias_n = "$&bias_n"', 'set bias_p = "$&bias_p"', "alter vbnq dc=$bias_n", "alter vbpq dc=$bias_p"]
    low, high = NOISE_BAND_HZ
    for name in NOISE_PARTS:
        source, output = f"vin_{name}", f"v(out_{name})"
        control += [
            f"dc {source} 0 {vdd:g} 2m",
            f"meas dc coarse_{name} when {output}={half} rise=1",
            f"let from = coarse_{name} - 4m", f"let to = coarse_{name} + 4m",
            'set from = "$&from"', 'set to = "$&to"',
            f"dc {source} $from $to 10u",
            f"meas dc trip_{name} when {output}={half} rise=1",
            f'set trip = "$&trip_{name}"',
            f"alter {source} dc=$trip",
            "op",
            f"echo state {name}",
            f"echo trip_{name} = $trip",
            f"let out_op = {output}",
            "print out_op",
            f"noise {output} {source} dec 40 {low:g} {high:g}",
            "setplot previous",
            f"wrdata noise_{name}.txt onoise_spectrum",
            "echo state end",
            f"alter {source} dc=0",
        ]
    control.append(".endc")
    return "\n".join([*cards, *control, ".end", ""])
