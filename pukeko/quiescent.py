import re

from pukeko.parallel import joined_lines

NFET = re.compile(r"(?i)sky130_fd_pr__nfet_")
PFET = re.compile(r"(?i)sky130_fd_pr__pfet_")
BIAS = "bias"  # an nfet gate level that conducts, such as vbn


def subcircuits(text):
    """{name: (ports, lines)} of every .subckt block in the text, names in lower case."""
    found, current = {}, None
    for line in joined_lines(text):
        words = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = (ports, [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword[0] in "xrm":
            found[current][1].append(words)
    return found


def flat_devices(cells, name, nodes=None, prefix=""):
    """Transistors (kind, drain, gate, source) and resistors (kind, a, None, b) of a subcircuit, flattened."""
    ports, lines = cells[name]
    nodes = nodes or {}

    def node(word):
        word = word.lower()
        if word in ("0", "gnd"):
            return "0"
        return nodes.get(word, word if not prefix and word in ports else prefix + word)

    devices = []
    for words in lines:
        kind = words[0][0].lower()
        if kind == "r":
            devices.append(("r", node(words[1]), None, node(words[2])))
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals[-1].lower()
        if model in cells:
            inner = dict(zip(cells[model][0], (node(word) for word in terminals[:-1])))
            devices += flat_devices(cells, model, inner, f"{prefix}{words[0].lower()}.")
        elif NFET.match(model) or PFET.match(model):
            drain, gate, source = (node(word) for word in terminals[:3])
            devices.append(("n" if NFET.match(model) else "p", drain, gate, source))
    return devices


def levels(text, cell, fixed, high="vdd", low="vss"):
    """Logic level (0 or 1) of each inner node of `cell` that a switch-level solve settles.

    fixed holds port levels, 0, 1 or BIAS. A node takes a rail's level when conducting channels
    join it to that rail and no channel that may conduct joins it to the other. A node that
    stays open, or that a ratioed pair holds between the rails, is left out.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise ValueError(f"the netlist has no {cell}")
    devices = flat_devices(cells, cell.lower())
    given = {port.lower(): value for port, value in fixed.items()} | {high: 1, low: 0}
    free = sorted({terminal for device in devices for terminal in (device[1], device[3])} - set(given) - {"0"})
    known = dict(given)

    def rails(conducts):
        """The rails that each node reaches through channels that pass `conducts`, never across a rail."""
        parent, touched = {}, []

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for kind, first, gate, second in devices:
            if not conducts(kind, known.get(gate)):
                continue
            ends = [node for node in (first, second) if node not in (high, low)]
            if len(ends) == 2:
                parent[root(first)] = root(second)
            elif len(ends) == 1:
                touched.append((ends[0], 1 if high in (first, second) else 0))
        reached = {}
        for node, value in touched:
            reached.setdefault(root(node), set()).add(value)
        return {node: reached.get(root(node), set()) for node in free}

    for _ in range(len(free) + 1):
        surely = rails(lambda kind, gate: kind == "r" or (kind == "n" and gate in (1, BIAS)) or (kind == "p" and gate == 0))
        maybe = rails(lambda kind, gate: kind == "r" or (kind == "n" and gate != 0) or (kind == "p" and gate not in (1, BIAS)))
        settled = given | {node: next(iter(maybe[node])) for node in free if len(maybe[node]) == 1 and surely[node] == maybe[node]}
        if settled == known:
            ports = set(cells[cell.lower()][0])
            return {node: value for node, value in settled.items() if node not in ports and node not in given}
        known = settled
    raise ValueError(f"the switch-level solve of {cell} did not settle")


def nodeset(found, prefix, vdd):
    """.nodeset lines for levels() taken inside the instance named by prefix (for example 'xchain.')."""
    return "\n".join(f".nodeset v({prefix}{node})={value * vdd:g}" for node, value in sorted(found.items())) + "\n"
