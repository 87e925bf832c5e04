"""Tables written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_table(path, width, min_points, header=None):
    """Return the rows of a wrdata file as an array of shape (points, width).

    The first line is a header of width names, which must equal header
    where one is given.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != width:
        raise TableError(f"{path.name} has no header of {width} columns")
    if header is not None and tuple(word.lower() for word in lines[0]) != tuple(header):
        raise TableError(f"{path.name} does not start with the columns {' '.join(header)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != width:
            raise TableError(f"line {number} of {path.name} holds {len(line)} values, not {width}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]]).reshape(-1, width)
    except ValueError as error:
        raise TableError(f"{path.name} holds a value that is not a number: {error}") from None
    if len(table) < min_points:
        raise TableError(f"{path.name} holds {len(table)} points, fewer than {min_points}")
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path.name} holds a value that is not finite")
    return table
