import re

DEVICE = re.compile(r"^[Xx]\S*\s")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("ad", "as", "pd", "ps")


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """Netlist text with every group of transistors that share model, w, l, gate, bulk and the
    drain-source pair written as one instance with m and mult set to the group's size.

    mult scales the kit's mismatch by 1/sqrt(mult), so one draw for the group has the spread of
    the sum of its members' own draws. Junction areas and perimeters are averaged, since m
    multiplies them again. Every other line is kept as it is.
    """
    groups, order = {}, []
    for line in joined_lines(text):
        if not DEVICE.match(line):
            order.append(line)
            continue
        words = line.split()
        if len(words) < 6:
            raise ValueError(f"short device line: {line!r}")
        name, drain, gate, source, bulk, model = words[:6]
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise ValueError(f"{name}: parameter without a value: {word!r}")
            values[key.lower()] = value
        if "m" in values or "mult" in values or "nf" in values:
            raise ValueError(f"{name}: already carries m, mult or nf")
        if "w" not in values or "l" not in values:
            raise ValueError(f"{name}: no w or l")
        key = (model, values["w"], values["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((drain, source, values))

    lines, count = [], 0
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        members = groups[item]
        model, width, length, gate, bulk, _ = item
        drain, source, _ = members[0]
        size = len(members)
        areas = " ".join(f"{key}={sum(number(values.get(key, '0')) for _, _, values in members) / size:.6g}" for key in SUMMED)
        multiple = f" mult={size} m={size}" if size > 1 else ""
        lines.append(f"X{count} {drain} {gate} {source} {bulk} {model} w={width} l={length} {areas}{multiple}")
        count += 1
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys
    from pathlib import Path

    source, target = map(Path, sys.argv[1:3])
    target.write_text(merge(source.read_text()))
