from pathlib import Path

import numpy as np

from .checks import finite_number, waveform


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _read_rows(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    # ngspice separates sweep segments with a blank line. We refuse those
    # records rather than splice segments into one non-monotonic trace.
    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            raise ValueError(f"{path}:{number}: blank line inside the data")
        rows.append((number, tokens))
    return rows


def _layout(path, header, columns, names):
    """Map each requested name to its (scale column, value column)."""
    if header is not None:
        paired = (
            len(header) % 2 == 0
            and len(header) > 2
            and all(token == header[0] for token in header[0::2])
        )
        if paired:
            vectors = {index: 2 * index + 1 for index in range(len(header) // 2)}
            titles = header[1::2]
        else:
            vectors = {index: index + 1 for index in range(len(header) - 1)}
            titles = header[1:]
        lowered = [title.lower() for title in titles]

        positions = {}
        for name in names:
            hits = [index for index, title in enumerate(lowered) if title == name.lower()]
            if not hits:
                raise ValueError(f"{path}: {name!r} is not in the header {titles}")
            if len(hits) > 1:
                raise ValueError(f"{path}: {name!r} appears {len(hits)} times in the header")
            column = vectors[hits[0]]
            positions[name] = (column - 1 if paired else 0, column)
        return positions, paired

    # Without a header the names must cover every vector in file order.
    count = len(names)
    if columns == 2 * count:
        return {name: (2 * index, 2 * index + 1) for index, name in enumerate(names)}, True
    if columns == count + 1:
        return {name: (0, index + 1) for index, name in enumerate(names)}, False
    raise ValueError(
        f"{path}: {columns} columns do not fit {count} vectors "
        f"(expected {2 * count} paired or {count + 1} with wr_singlescale)"
    )


def read_wrdata(path, names, min_rows=2):
    """Read an ngspice wrdata file into {name: (time, values)}."""
    if isinstance(names, str) or not names:
        raise ValueError("names must be a non-empty list of vector names")
    names = list(names)
    if len({name.lower() for name in names}) != len(names):
        raise ValueError(f"duplicate names in {names}")

    rows = _read_rows(path)
    if not rows:
        raise ValueError(f"{path}: no data")

    header = None
    if not _is_number(rows[0][1][0]):
        header = rows[0][1]
        rows = rows[1:]
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least {min_rows}")

    columns = len(header) if header is not None else len(rows[0][1])
    table = np.empty((len(rows), columns))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != columns:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        for column, token in enumerate(tokens):
            try:
                table[index, column] = float(token)
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric cell {token!r}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinity in the data")

    positions, paired = _layout(path, header, columns, names)

    # Cross-check the scale columns. This catches a name list of the wrong
    # length that happens to fit the column count of the other layout.
    scale = table[:, 0]
    if paired:
        for column in range(2, columns, 2):
            if not np.array_equal(table[:, column], scale):
                raise ValueError(
                    f"{path}: column {column + 1} should repeat the scale but differs"
                )
    elif header is None:
        for column in range(1, columns):
            if np.array_equal(table[:, column], scale):
                raise ValueError(
                    f"{path}: column {column + 1} repeats the scale; the name list "
                    "does not match the file"
                )

    return {
        name: (table[:, scale_column].copy(), table[:, value_column].copy())
        for name, (scale_column, value_column) in positions.items()
    }


def crossing(time, values, level, rising=True, after=0.0):
    """Time of the first crossing of level strictly after `after`, linearly interpolated."""
    time, values = waveform(time, values)
    level = finite_number(level, "level")
    after = finite_number(after, "after")

    start, end = values[:-1], values[1:]
    if rising:
        candidates = (start < level) & (end >= level)
    else:
        candidates = (start > level) & (end <= level)

    for index in np.flatnonzero(candidates):
        fraction = (level - start[index]) / (end[index] - start[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if moment > after:
            return float(moment)

    edge = "rising" if rising else "falling"
    raise ValueError(f"no {edge} crossing of {level} after t = {after}")


def value_at(time, values, moment):
    """Linearly interpolated value at time `moment`."""
    time, values = waveform(time, values)
    moment = finite_number(moment, "moment")
    if moment < time[0] or moment > time[-1]:
        raise ValueError(f"t = {moment} is outside the record [{time[0]}, {time[-1]}]")
    return float(np.interp(moment, time, values))
