"""Hold noise margin from the butterfly."""

import sys
from pathlib import Path

import numpy as np

from signoff_env import run_settings
from wrdata import read_table

Q_CURVE = "hold_q.txt"
QB_CURVE = "hold_qb.txt"
MIN_POINTS = 50


class CurveError(ValueError):
    pass


def read_curve(path):
    """Return (input, output) of one transfer curve written by wrdata."""
    table = read_table(path, 2, MIN_POINTS)
    return table[:, 0], table[:, 1]


def check_sweep(name, sweep, vdd):
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"the input of {name} does not rise at every point")
    if abs(sweep[0]) > 0.01 * vdd or abs(sweep[-1] - vdd) > 0.01 * vdd:
        raise CurveError(f"the input of {name} runs from {sweep[0]:.3f} to {sweep[-1]:.3f} V, not from 0 to {vdd:.3f} V")


def _along_diagonals(offset, position, name):
    """Return position as a function of offset = y - x, for a curve that crosses each diagonal once."""
    steps = np.diff(offset)
    if np.all(steps > 0):
        return offset, position
    if np.all(steps < 0):
        return offset[::-1], position[::-1]
    raise CurveError(f"{name} is not monotonic, so a diagonal can cross it twice")


def lobe_margins(q_input, q_output, qb_input, qb_output):
    """Return the sides (V) of the largest squares in the lobes with Q high and with Q low.

    The butterfly is drawn with Q on x and QB on y. The QB half-cell gives the
    curve y = f(x) and the Q half-cell gives x = g(y). A square in a lobe has
    two corners on the curves and its diagonal on a line y = x + c, so its side
    is the x distance between the curves along that line. A lobe that is
    gone gives about 0, where the curves meet at a corner.
    """
    qb_offset, qb_x = _along_diagonals(qb_output - qb_input, qb_input, "the QB curve")
    q_offset, q_x = _along_diagonals(q_input - q_output, q_output, "the Q curve")

    # compare along the diagonals that cross both curves
    low, high = max(qb_offset[0], q_offset[0]), min(qb_offset[-1], q_offset[-1])
    if low >= high:
        raise CurveError("the two curves share no diagonal")
    offsets = np.union1d(qb_offset, q_offset)
    offsets = offsets[(offsets >= low) & (offsets <= high)]
    side = np.interp(offsets, q_offset, q_x) - np.interp(offsets, qb_offset, qb_x)
    return float(side.max()), float(-side.min())


def measure(folder, vdd):
    q_input, q_output = read_curve(Path(folder) / Q_CURVE)
    qb_input, qb_output = read_curve(Path(folder) / QB_CURVE)
    check_sweep("the Q half-cell", q_input, vdd)
    check_sweep("the QB half-cell", qb_input, vdd)
    return lobe_margins(q_input, q_output, qb_input, qb_output)


def main():
    try:
        folder, vdd = run_settings()
        print(f"hold: reading the butterfly in {folder}", file=sys.stderr)
        high, low = measure(folder, vdd)
    except ValueError as error:
        print(f"hold: no margin, {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {1000 * min(high, low):.2f}")
    print(f"snm_high_mv = {1000 * high:.2f}")
    print(f"snm_low_mv = {1000 * low:.2f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
