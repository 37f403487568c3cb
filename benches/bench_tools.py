import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pukeko import spicelog  # noqa: E402

PLACEHOLDER = re.compile(r"@([A-Z_0-9]+)@")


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


# DECK TEMPLATES

def fill(template, values):
    """A deck template with every @NAME@ replaced. Unused values and unfilled names are both errors."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    wanted = set(PLACEHOLDER.findall(text))
    if missing := sorted(wanted - set(values)):
        raise BenchError(f"no value for {', '.join(missing)} in {getattr(template, 'name', 'the template')}")
    if unused := sorted(set(values) - wanted):
        raise BenchError(f"{getattr(template, 'name', 'the template')} has no place for {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


def deck(name):
    return ROOT / "benches" / name


def top_level(text, listed):
    """The detector's own .subckt block from cells/detector.spice, without the includes of its cells.

    The listed cells come from the netlist only, so the block must not define any of them.
    """
    blocks = re.findall(r"(?ims)^\.subckt\s+detector\s.*?^\.ends\b[^\n]*", text)
    if len(blocks) != 1:
        raise BenchError(f"cells/detector.spice defines the detector {len(blocks)} times")
    inner = re.findall(r"(?im)^\.(?:subckt\s+(\S+)|include\b.*)", blocks[0][1:])
    if inner:
        raise BenchError(f"the detector block holds its own definitions or includes: {inner[:3]}")
    used = {word.lower() for word in re.findall(r"(?im)^x\S*\s.*\s(\S+)\s*$", blocks[0])}
    if missing := sorted(used - {cell.lower() for cell in listed}):
        raise BenchError(f"the detector instantiates {', '.join(missing)}, which the bench's netlist lacks")
    return blocks[0] + "\n"


# CHAIN PARTS

CHAIN_PARTS = ("fast_element", "slow_element", "lag_element", "tap_buffer", "nand_latch", "initial_delay")


def chain_parts(netlist):
    """Files of the chain's own cells that the netlist lacks.

    An extracted chain is flat, so the benches that take one element, tap or latch out of the chain
    then read these cells' schematics, which are the units that the layout repeats.
    """
    text = Path(netlist).read_text()
    return [ROOT / "cells" / f"{cell}.spice" for cell in CHAIN_PARTS
            if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text)]


def part_includes(netlist):
    return "\n".join(f".include {path}" for path in chain_parts(netlist) if path.stem != "initial_delay")


# RUNS

def check_log(name, text):
    if bad := spicelog.errors(text):
        raise BenchError(f"{name}.log: {bad[0][:160]}")


def cpu_seconds():
    """CPU time of every finished child process so far (s)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_decks(folder, decks, parallel=1):
    """Run {name: deck text} with ngspice -b, at most `parallel` at once, and return {name: log text}."""
    pending, running, logs = list(decks.items()), {}, {}
    try:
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
                check_log(name, log)
                logs[name] = log
                print(f"# {name}.sp ran in {time.monotonic() - started:.0f} s", flush=True)
            if running:
                time.sleep(0.2)
    finally:
        for process, stream, _ in running.values():
            process.kill()
            process.wait()
            stream.close()
    return logs


def states(log, name):
    try:
        return spicelog.sections(log)
    except ValueError as error:
        raise BenchError(f"{name}.log: {error}") from None


class Session:
    """One ngspice in pipe mode, so that a search keeps one parsed circuit and its mismatch."""

    def __init__(self, folder, name, text):
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.name, self.count = name, 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.opening = self.command([f"source {name}.sp"])  # what the deck's own control section printed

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
        check_log(self.name, text)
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


# REPORT

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_bench(main, name):
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
