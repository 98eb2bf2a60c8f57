"""ngspice raw files"""
from pathlib import Path

import numpy as np


class RawFileError(RuntimeError):
    """A raw file that is missing, garbled or shorter than its header says."""


def _header(lines, name):
    """The value of one header field, or RawFileError."""
    for line in lines:
        key, _, value = line.partition(":")
        if key.strip().lower() == name:
            return value.strip()
    raise RawFileError(f"the header has no '{name}' field")


def _line(data, position):
    """The next non-empty text line from position and the position after it, or None at the end."""
    while position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line:
            return line, position
    return None, position


def _plot(data, position, path):
    """One plot from position: its name, its vectors and the position after it."""
    lines = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            kind = line.strip()[:-1].lower()
            break
        lines.append(line)

    plotname = _header(lines, "plotname")
    flags = _header(lines, "flags").lower().split()
    try:
        count = int(_header(lines, "no. variables"))
        points = int(_header(lines, "no. points"))
    except ValueError:
        raise RawFileError(f"{path}: the variable or point count is not a number") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables and {points} points make no plot")
    complex_data = "complex" in flags

    # read the variable names
    start = next((i for i, line in enumerate(lines) if line.strip().lower() == "variables:"), None)
    if start is None or len(lines) < start + 1 + count:
        raise RawFileError(f"{path}: the variable list is shorter than {count}")
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())

    # read the values
    width = 2 if complex_data else 1
    if kind == "binary":
        size = points * count * width * 8
        if len(data) < position + size:
            raise RawFileError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count, width)
    else:
        values = np.empty((points, count, width))
        for point in range(points):
            for variable in range(count):
                line, position = _line(data, position)
                if line is None:
                    raise RawFileError(f"{path}: truncated at point {point} of {points}")
                fields = line.split()
                if variable == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        raise RawFileError(f"{path}: garbled point line {line!r}")
                    fields = fields[1:]
                if len(fields) != 1:
                    raise RawFileError(f"{path}: garbled value line {line!r}")
                parts = fields[0].split(",")
                if len(parts) != width:
                    raise RawFileError(f"{path}: value {fields[0]!r} does not match the flags")
                try:
                    values[point, variable] = [float(part) for part in parts]
                except ValueError:
                    raise RawFileError(f"{path}: value {fields[0]!r} is not a number") from None
    if complex_data:
        vectors = {name: values[:, i, 0] + 1j * values[:, i, 1] for i, name in enumerate(names)}
    else:
        vectors = {name: values[:, i, 0] for i, name in enumerate(names)}
    return plotname, vectors, position


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII, as a list of (plot name, {vector: array}).

    Vector names are lower case as ngspice writes them (time, v(pdo), i(vdd)). Complex plots give
    complex arrays. A file cut short, a header field missing or a value that is not a number raises
    RawFileError naming the file.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror or error}") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty")
    plots = []
    position = 0
    while position < len(data) and data[position:].strip():
        name, vectors, position = _plot(data, position, path)
        plots.append((name, vectors))
    return plots


def vectors(path, plot=None):
    """The vectors of one plot (the last one, or the last whose name starts with plot)."""
    plots = read(path)
    if plot is not None:
        plots = [entry for entry in plots if entry[0].lower().startswith(plot.lower())]
        if not plots:
            raise RawFileError(f"{path}: no plot named {plot!r}")
    return plots[-1][1]


def vector(table, name, path="raw file"):
    """One vector by name, or RawFileError naming what the file holds."""
    key = name.lower()
    if key not in table:
        raise RawFileError(f"{path}: no vector {name!r} among {', '.join(sorted(table))}")
    return table[key]
