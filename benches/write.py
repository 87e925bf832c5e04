"""Write margin from the bitline sweeps."""

import sys
from pathlib import Path

import numpy as np

from signoff_env import run_settings
from wrdata import read_table

SWEEP_FILE = "write_sweep.txt"
COLUMNS = ("time", "v(wbl)", "v(wblb)", "v(xcell.q)", "v(xcell.qb)")
START_LEVEL = 0.9
HELD_BAND = 0.005
MIN_POINTS = 100


class SweepError(ValueError):
    pass


def read_sweep(path):
    """Return {column name: values} of the file that the write deck wrote."""
    table = read_table(path, len(COLUMNS), MIN_POINTS, header=COLUMNS)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SweepError(f"{Path(path).name} holds a time that does not rise")
    return dict(zip(COLUMNS, table.T))


def sweep_window(swept, vdd, name):
    """Return the indices of the last point before the swept line falls and of its first point near 0 V."""
    high = np.flatnonzero(swept >= (1 - 2 * HELD_BAND) * vdd)
    if not len(high):
        raise SweepError(f"{name} never stands at VDD")
    low = np.flatnonzero((swept <= 0.02 * vdd) & (np.arange(len(swept)) > high[0]))
    if not len(low):
        raise SweepError(f"{name} is never swept down to 0 V")
    end = low[0]
    held = np.flatnonzero(swept[:end] >= (1 - HELD_BAND) * vdd)
    if not len(held):
        raise SweepError(f"{name} is not held at VDD before its sweep")
    return held[-1], end


def side_margin(swept, high_node, low_node, vdd, name):
    """Return the swept bitline voltage (V) at which the stored high node crosses the low node."""
    start, end = sweep_window(swept, vdd, name)
    if high_node[start] < START_LEVEL * vdd or high_node[start] <= low_node[start]:
        raise SweepError(f"wrong start state before the {name} sweep: the high node is at "
                         f"{high_node[start]:.3f} V, below {START_LEVEL} x VDD or the low node")
    difference = high_node[start:end + 1] - low_node[start:end + 1]
    flipped = np.flatnonzero(difference <= 0)
    if not len(flipped):
        raise SweepError(f"the cell never flips while {name} is swept down to {swept[end]:.3f} V")
    after = start + flipped[0]
    before = after - 1
    share = difference[flipped[0] - 1] / (difference[flipped[0] - 1] - difference[flipped[0]])
    return float(swept[before] + share * (swept[after] - swept[before]))


def measure(path, vdd):
    """Return the margins (V) of writing 0 into Q (WBL swept) and of writing 0 into QB (WBLB swept)."""
    columns = read_sweep(path)
    q, qb = columns["v(xcell.q)"], columns["v(xcell.qb)"]
    margin_q = side_margin(columns["v(wbl)"], q, qb, vdd, "WBL")
    margin_qb = side_margin(columns["v(wblb)"], qb, q, vdd, "WBLB")
    return margin_q, margin_qb


def main():
    try:
        folder, vdd = run_settings()
        print(f"write: reading the bitline sweeps in {folder}", file=sys.stderr)
        margin_q, margin_qb = measure(folder / SWEEP_FILE, vdd)
    except ValueError as error:
        print(f"write: no margin, {error}", file=sys.stderr)
        return 1
    print(f"margin_mv = {1000 * min(margin_q, margin_qb):.2f}")
    print(f"margin_q_mv = {1000 * margin_q:.2f}")
    print(f"margin_qb_mv = {1000 * margin_qb:.2f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
