#!/usr/bin/env python3
"""Offset spread and read margin against four sigma"""

import argparse
import statistics
import sys
from pathlib import Path

from plots import PlotError, runs

SIGMAS = 4


def samples(folder, bench, name):
    """Return {(corner, vdd, temp): [figure of each mismatch sample]} of one bench."""
    found = {}
    for corner, vdd, temp, sample, figures in runs(folder, bench, "run.log"):
        if sample == 0:
            continue
        if name not in figures:
            raise PlotError(f"{bench} sample {sample} at {corner}, {vdd:g} V, {temp:g} C printed no {name}")
        found.setdefault((corner, vdd, temp), []).append(figures[name])
    if not found:
        raise PlotError(f"no {bench} mismatch sample under {folder}")
    return found


def spread(folder):
    """Return rows (corner, vdd, temp, count, mean, sigma, weakest signal, margin) of every offset setting."""
    offsets = samples(folder, "offset", "offset_signed_mv")
    signals = samples(folder, "readsignal", "signal_mv")
    rows = []
    for key in sorted(offsets):
        values = offsets[key]
        if len(values) < 2:
            raise PlotError(f"one offset sample only at {key}")
        if key not in signals:
            raise PlotError(f"no read signal samples at {key[0]}, {key[1]:g} V, {key[2]:g} C")
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        weakest = min(signals[key])
        rows.append((*key, len(values), mean, sigma, weakest, weakest - abs(mean) - SIGMAS * sigma))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=Path, help="folder of a signoff run with the mismatch samples")
    args = parser.parse_args()
    print(f"mismatch: reading the offset and read signal samples under {args.signoff}", flush=True)
    try:
        rows = spread(args.signoff)
    except (PlotError, ValueError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("| Corner | VDD (V) | Temp (C) | Samples | Mean offset (mV) | Sigma (mV) | Weakest signal (mV) "
          f"| Signal less mean and {SIGMAS} sigma (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, vdd, temp, count, mean, sigma, weakest, margin in rows:
        print(f"| {corner} | {vdd:g} | {temp:g} | {count} | {mean:.2f} | {sigma:.2f} | {weakest:.1f} | {margin:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
