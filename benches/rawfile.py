"""ngspice raw file reader."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    variables: list
    types: list
    data: np.ndarray


def canonical_name(name):
    """Return the lower-case name that v(x) and x, or i(x) and x#branch, share."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1].strip()
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1].strip() + "#branch"
    return name


def _next_line(content, position, path, header=True):
    end = content.find(b"\n", position)
    if end < 0:
        if header:
            raise RawFileError(f"{path}: file ends inside a header")
        end = len(content)
    try:
        line = content[position:end].decode("utf-8").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-text bytes at byte {position} where text was expected") from None
    return line, end + 1


def _count(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a count: {header[key]!r}") from None
    if value < 1:
        raise RawFileError(f"{path}: '{key}' is {value}")
    return value


def _read_header(content, position, path):
    header = {}
    while True:
        line, position = _next_line(content, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: cannot read header line {line!r}")
        key = key.strip()
        if key == "Variables":
            break
        header[key] = value.strip()

    # read the variable table
    count = _count(header, "No. Variables", path)
    variables = []
    types = []
    for index in range(count):
        line, position = _next_line(content, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: cannot read variable line {line!r}")
        variables.append(fields[1])
        types.append(fields[2].lower())

    # find the start of the data
    line, position = _next_line(content, position, path)
    kind = line.strip()
    if kind not in ("Binary:", "Values:"):
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:' after the variables, found {line!r}")
    return header, variables, types, kind, position


def _read_binary(content, position, points, count, path):
    size = points * count * 8
    if len(content) - position < size:
        raise RawFileError(
            f"{path}: truncated, {len(content) - position} bytes of data where "
            f"{points} points of {count} variables need {size}"
        )
    data = np.frombuffer(content, dtype="<f8", count=points * count, offset=position)
    return data.reshape(points, count).copy(), position + size


def _read_ascii(content, position, points, count, path):
    data = np.empty((points, count))
    for point in range(points):
        for variable in range(count):
            line = ""
            while not line.strip():
                if position >= len(content):
                    raise RawFileError(f"{path}: truncated, ends at point {point} of {points}")
                line, position = _next_line(content, position, path, header=False)
            fields = line.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: expected point {point}, found {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: cannot read value line {line!r}")
                text = fields[0]
            try:
                data[point, variable] = float(text)
            except ValueError:
                raise RawFileError(f"{path}: cannot read value {text!r} at point {point}") from None
    return data, position


def read_plots(path):
    """Return every plot of a raw file, in file order."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None
    if not content.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while content[position:].strip():
        header, variables, types, kind, position = _read_header(content, position, path)

        # refuse data that is not real
        flags = tuple(header.get("Flags", "").lower().split())
        if "complex" in flags:
            raise RawFileError(f"{path}: complex data, only real data is read")
        if "real" not in flags:
            raise RawFileError(f"{path}: flags {header.get('Flags')!r} do not say real data")

        points = _count(header, "No. Points", path)
        if kind == "Binary:":
            data, position = _read_binary(content, position, points, len(variables), path)
        else:
            data, position = _read_ascii(content, position, points, len(variables), path)
        plots.append(Plot(header.get("Title", ""), header.get("Plotname", ""),
                          flags, variables, types, data))
    return plots


def _transient(plots, path):
    for plot in plots:
        if plot.types[0] == "time":
            return plot
    names = ", ".join(plot.name for plot in plots)
    raise RawFileError(f"{path}: no transient plot, only {names}")


def _vector(plot, name, path):
    key = canonical_name(name)
    columns = [index for index, variable in enumerate(plot.variables)
               if index > 0 and canonical_name(variable) == key]
    if not columns:
        raise RawFileError(f"{path}: no vector {name!r} among {', '.join(plot.variables[1:])}")

    # ngspice can write one vector twice (i(x) and x#branch), which is harmless only if equal
    first = plot.data[:, columns[0]]
    for column in columns[1:]:
        if not np.array_equal(first, plot.data[:, column]):
            raise RawFileError(f"{path}: vector {name!r} appears twice with different data")
    return first.copy()


def read_transient(path, names=None):
    """Return the time vector and a dict of the named vectors of the first transient plot.

    Names match without regard to case, and v(x) matches x, and i(x) matches
    x#branch, in either direction. Without names every vector is returned
    under the name that the file gives it.
    """
    plot = _transient(read_plots(path), path)
    time = plot.data[:, 0].copy()
    if not np.all(np.isfinite(plot.data)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time runs backwards")

    if names is None:
        names = plot.variables[1:]
    return time, {name: _vector(plot, name, path) for name in names}
