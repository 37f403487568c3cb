import math
import re

ERROR_LINE = re.compile(
    r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open|"
    r"undefined parameter|too (few|many) parameters|unknown subckt|could not find|\bfailed!|"
    r"incomplete or empty netlist|singular matrix|transient op started|redefinition of"
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)")


def errors(text):
    """Lines of an ngspice log that void the run.

    A transient operating point leaves latches and the bias unsettled, and a redefined subcircuit means
    that a second copy of a cell came in beside the netlist, so both count as errors here.
    """
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def sections(text):
    """{state: {name: value}} from the values printed after each 'state NAME' echo, up to 'state end'."""
    found, current, ended = {}, None, False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "state":
            if words[1] == "end":
                current, ended = None, True
                continue
            if words[1] in found:
                raise ValueError(f"state {words[1]} appears twice")
            current = words[1]
            found[current] = {}
            continue
        match = VALUE_LINE.match(line)
        if not match or current is None:
            continue
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"state {current}: {name} has no value ({word!r})") from None
        if not math.isfinite(value):
            raise ValueError(f"state {current}: {name} is {word}")
        if name in found[current]:
            raise ValueError(f"state {current}: {name} was printed twice")
        found[current][name] = value
    if found and not ended:
        raise ValueError(f"the log stops inside state {list(found)[-1]}")
    return found


def need(values, names, where):
    """The named values in order, or ValueError naming the first missing ones."""
    missing = [name for name in names if name not in values]
    if missing:
        more = " ..." if len(missing) > 6 else ""
        raise ValueError(f"{where}: no value for {', '.join(missing[:6])}{more}")
    return [values[name] for name in names]
