#!/usr/bin/env python3
"""Model runs that the transistors can't make: March C- and the 64-word array"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import pattern_sequence as seq  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_cold_temp_125.0", "sf_hot", "fs_cold", "ff_hot")
ONES = 0xFFFF


class PredictionError(RuntimeError):
    pass


def march_c_minus(words, background):
    """Return March C- as (op, word, data, expected) cycles with one data background."""
    zero, one = background, background ^ ONES
    cycles = [("idle", 0, 0, None)]
    up, down = list(range(words)), list(reversed(range(words)))

    # w0 in any order
    cycles += [("write", word, zero, None) for word in up]

    # r0 w1 up, r1 w0 up, r0 w1 down, r1 w0 down
    for order, read, written in ((up, zero, one), (up, one, zero), (down, zero, one), (down, one, zero)):
        for word in order:
            cycles += [("read", word, 0, read), ("write", word, written, None)]

    # r0 in any order
    cycles += [("read", word, 0, zero) for word in up]
    cycles.append(("idle", 0, 0, None))
    return cycles


def worst_leak(words):
    """Return reads of word 0 against every other word leaking against it, for both values."""
    cycles = [("idle", 0, 0, None)]
    for stored in (ONES, 0):
        cycles += [("write", word, stored ^ ONES, None) for word in range(1, words)]
        cycles += [("write", 0, stored, None)]
        cycles += [("read", 1, 0, stored ^ ONES), ("read", 0, 0, stored)]
    cycles.append(("idle", 0, 0, None))
    return cycles


def run_model(folder, params, words, vdd, cycles):
    """Run the model on cycles and return (reads, errors, slowest access ns, weakest signal mV)."""
    expected = {index: cycle[3] for index, cycle in enumerate(cycles) if cycle[0] == "read"}
    listing = [seq.Cycle(op, word, data) for op, word, data, _ in cycles]
    try:
        reads = model.model_reads(folder.resolve(), params.resolve(), listing, vdd, words)
    except model.BenchError as error:
        raise PredictionError(f"{error} in {folder}") from error

    errors = 0
    slowest, weakest = 0.0, None
    for index, _, q, access, signal, _ in reads:
        if index not in expected:
            raise PredictionError(f"the model read in cycle {index}, which is no read")
        errors += model.wrong_bits(q, expected[index])
        slowest = max(slowest, access)
        weakest = signal if weakest is None else min(weakest, signal)
    if len(reads) != len(expected):
        raise PredictionError(f"the model made {len(reads)} of {len(expected)} reads")
    return len(reads), errors, slowest, weakest


def corner_runs(runs):
    """Return (corner, parameter file, supply) of each corner the model bench ran."""
    found = []
    for corner in CORNERS:
        folder = next((path for path in runs.glob(f"*/spec/model/{corner}") if path.is_dir()), None)
        if folder is None:
            raise PredictionError(f"no model bench run at {corner} under {runs}")
        params = folder / "erdcell_model.params"
        log = folder / "command.log"
        if not params.is_file() or not log.is_file():
            raise PredictionError(f"the model bench at {corner} left no parameters")
        vdd = next((line.split("=", 1)[1] for line in log.read_text().splitlines()
                    if line.startswith("SIGNOFF_VDD=")), None)
        if vdd is None:
            vdd = "1.2" if corner == "tt" else "1.32" if corner == "ff_hot" else "1.0"
        found.append((corner, params, float(vdd)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("march", "words64"))
    parser.add_argument("runs", type=Path, help="folder of the model bench's runs")
    args = parser.parse_args()

    rows = []
    failed = False
    try:
        for corner, params, vdd in corner_runs(args.runs):
            print(f"predict: {args.mode} at {corner}, {vdd} V", flush=True)
            out = args.runs / args.mode / corner
            if args.mode == "march":
                for name, background in (("solid", 0x0000), ("checkerboard", 0x5555)):
                    reads, errors, access, signal = run_model(out / name, params, 16, vdd,
                                                              march_c_minus(16, background))
                    rows.append((corner, f"March C-, {name}", reads, errors, access, signal))
                    failed |= errors > 0
            else:
                for words in (16, 64):
                    reads, errors, access, signal = run_model(out / f"leak{words}", params, words, vdd,
                                                              worst_leak(words))
                    rows.append((corner, f"{words} words, {words - 1} leaking", reads, errors, access, signal))
                    failed |= words == 16 and errors > 0
                reads, errors, access, signal = run_model(out / "march64", params, 64, vdd,
                                                          march_c_minus(64, 0x5555))
                rows.append((corner, "64 words, March C-", reads, errors, access, signal))
    except PredictionError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1

    print()
    print("| Corner | Run | Reads | Wrong bits | Slowest access (ns) | Weakest signal (mV) |")
    print("|---|---|---|---|---|---|")
    for corner, name, reads, errors, access, signal in rows:
        print(f"| {corner} | {name} | {reads} | {errors} | {access:.3f} | {signal:.1f} |")
    with open(args.runs / f"{args.mode}.csv", "w") as table:
        table.write("corner,run,reads,wrong_bits,access_ns,signal_mv\n")
        for row in rows:
            table.write(",".join(str(value) for value in row) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
