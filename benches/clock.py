#!/usr/bin/env python3
"""Clock limits of the macro on transistors"""

import argparse
import hashlib
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

import make_benches
from pattern import SAE, MeasurementError, Waveforms, crossings, measure_read
from pattern_sequence import BITS, CHECKERBOARD, FIRST_EDGE_NS, INPUT_DELAY_NS, WORDS, Cycle
from rawfile import RawFileError, read_transient
from setup_hold import BracketError, RunError, parse_figures, run_searches, search, step_count
from signoff_env import SettingError, run_settings

HERE = Path(__file__).resolve().parent
CONFIG = "benches/clock.toml"
BENCH = "clock"
DECK = HERE / "clock.sp"
RAW = "clock.raw"
CORNERS = {"ss_hot_worst": "ss, 1.0 V, 125 C, worst passives",
           "ff_cold_best": "ff, 1.32 V, -40 C, best passives"}

# Source times (ns). The half of the clock that is not searched stays at the
# 5 ns of the 10 ns period that every other bench runs.
SAFE_NS = 5.0
RESOLUTION_NS = 0.02
SEARCHES = {
    "high": (SAFE_NS, 0.4),
    "low": (SAFE_NS, 0.2),
    "period": (2 * SAFE_NS, 1.0),
}
LABELS = {"high": "CLK high time", "low": "CLK low time", "period": "period, 50% duty cycle"}

# Every node starts at 0 V, so the CLK buffer swings once before it settles.
# Crossings before this time are left out.
SETTLE_NS = FIRST_EDGE_NS / 2
STOP_MARGIN_NS = 0.5
PRINT_STEP_NS = 0.02
MAX_STEP_NS = make_benches.READ_MAX_STEP_NS

FIRST_WORD, SECOND_WORD = 0, WORDS - 1
BOARD = CHECKERBOARD[0]
INVERSE = BOARD ^ (2**BITS - 1)
FIGURES = ("bits_correct", "bit_errors", "q_edges", "high_ns", "low_ns", "period_ns")


def sequence():
    """Return the cycles of one trial, one for each rising CLK edge.

    Both words are written twice with opposite data, so a write that fails
    leaves a word that the counted reads catch, whatever the cells held at
    power-up. The uncounted read sets Q to the inverse of the first counted
    read, and every counted read then toggles every Q bit.
    """
    return [
        Cycle("idle"),
        Cycle("write", FIRST_WORD, INVERSE),
        Cycle("write", SECOND_WORD, BOARD),
        Cycle("read", FIRST_WORD, INVERSE),
        Cycle("write", FIRST_WORD, BOARD),
        Cycle("write", SECOND_WORD, INVERSE),
        Cycle("read", FIRST_WORD, BOARD, counted=True),
        Cycle("read", SECOND_WORD, INVERSE, counted=True),
        Cycle("read", FIRST_WORD, BOARD, counted=True),
    ]


def counted_bits():
    return BITS * sum(cycle.counted for cycle in sequence())


# Deck

def at(index, after=None):
    """Return a deck expression (s) for a time after the rising source edge of cycle index."""
    terms = [f"{FIRST_EDGE_NS:g}"]
    if index == 1:
        terms.append("high + low")
    elif index > 1:
        terms.append(f"{index}*(high + low)")
    if after:
        terms.append(after)
    return f"{{({' + '.join(terms)})*1e-9}}"


def level(value):
    return "{vdd}" if value else "0"


def clock_source():
    edge = f"{make_benches.EDGE_NS:g}"
    body = ["0 0"]
    for index in range(len(sequence())):
        body += [f"{at(index)} 0", f"{at(index, edge)} {{vdd}}",
                 f"{at(index, 'high')} {{vdd}}", f"{at(index, 'high + ' + edge)} 0"]
    return [f"VclkSRC clk_src 0 pwl({' '.join(body)})"] + make_benches.driver("clk", "clk_src", "sg13g2_buf_4")


def input_source(pin, value):
    """Return an input that takes each cycle's value a fixed time after the edge before it."""
    cycles = sequence()
    now = value(cycles[0])
    body = [f"0 {level(now)}"]
    for index, cycle in enumerate(cycles[1:], start=1):
        new = value(cycle)
        if new == now:
            continue
        body += [f"{at(index - 1, f'{INPUT_DELAY_NS:g}')} {level(now)}",
                 f"{at(index - 1, f'{INPUT_DELAY_NS + make_benches.EDGE_NS:g}')} {level(new)}"]
        now = new
    return [f"V{pin}SRC {pin}_src 0 pwl({' '.join(body)})"] + make_benches.driver(pin, f"{pin}_src")


def vector_names():
    return ["clk", SAE] + [f"q{bit}" for bit in range(BITS)] + ["i(vvdd)", "i(vvdda)"]


def deck():
    cycles = sequence()
    lines = [f"clock: {len(cycles)} cycles of writes and reads at a set CLK high and low time",
             "* typed out by benches/clock.py deck"]
    lines += make_benches.supplies() + [""]
    lines += [
        "* CLK high and low time at the source (ns), between 50% crossings",
        f".param high={SAFE_NS:g} low={SAFE_NS:g}",
        f".csparam stop={at(len(cycles), f'{STOP_MARGIN_NS:g}')}",
        "",
        "* clock and reset",
    ]
    lines += clock_source()
    lines += make_benches.pwl_driver("rst_n", [(0.0, "0"), (3.0, "1")])
    lines += ["", "* inputs change just after each rising edge"]
    lines += input_source("ce", lambda cycle: cycle.enabled)
    lines += input_source("we", lambda cycle: cycle.write)
    for bit in range(4):
        lines += input_source(f"a{bit}", lambda cycle, bit=bit: cycle.address >> bit & 1)
    for bit in range(BITS):
        lines += input_source(f"d{bit}", lambda cycle, bit=bit: cycle.write and cycle.data >> bit & 1)
    lines += [""] + make_benches.macro_includes() + make_benches.macro_instance() + [""]
    lines += make_benches.q_loads() + ["", ".option klu", ""]

    saves = [name if name.startswith("i(") else f"v({name})" for name in vector_names()]
    control = [
        ".control",
        "save " + " ".join(saves),
        f"tran {PRINT_STEP_NS:g}n $&stop 0 {MAX_STEP_NS:g}n uic",
        f"write {RAW}",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


# Judging

def load_waveforms(path):
    time, vectors = read_transient(path, vector_names())
    return Waveforms(
        time=time,
        clk=vectors["clk"],
        sae=vectors[SAE],
        rwl=np.zeros((0, time.size)),
        q=np.array([vectors[f"q{bit}"] for bit in range(BITS)]),
        supply=vectors["i(vvdd)"] + vectors["i(vvdda)"],
    )


def clock_edges(wave, vdd, count):
    """Return the rising and falling CLK crossings at the pin, one pair for each cycle."""
    level = vdd / 2
    start = SETTLE_NS * 1e-9
    rises = crossings(wave.time, wave.clk, level, +1)
    falls = crossings(wave.time, wave.clk, level, -1)
    rises, falls = rises[rises > start], falls[falls > start]
    if rises.size != count or falls.size != count:
        raise MeasurementError(f"CLK rises {rises.size} and falls {falls.size} times, not {count}")
    if np.any(falls < rises) or np.any(falls[:-1] > rises[1:]):
        raise MeasurementError("CLK rises and falls out of turn")
    return rises, falls


def measure(wave, vdd, cycles=None):
    """Return the figures of one trial, the clock at the pin and each counted read."""
    cycles = cycles or sequence()
    rises, falls = clock_edges(wave, vdd, len(cycles))
    periods = np.diff(rises)
    figures = {
        "high_ns": float(np.min(falls - rises)) * 1e9,
        "low_ns": float(np.min(rises[1:] - falls[:-1])) * 1e9,
        "period_ns": float(np.min(periods)) * 1e9,
    }

    # judge each counted read up to the next rising edge
    reads = []
    for index, cycle in enumerate(cycles):
        if not cycle.counted:
            continue
        period = periods[index] if index < periods.size else periods[-1]
        if rises[index] + period > wave.time[-1]:
            raise MeasurementError(f"waveform ends inside the read of cycle {index}")
        reads.append((index, measure_read(wave, vdd, cycle, index, rises[index], period)))
    if not reads:
        raise MeasurementError("the sequence has no counted read")

    correct = sum(read.correct for _, read in reads)
    figures.update(bits_correct=correct, bit_errors=len(reads) * BITS - correct,
                   q_edges=sum(read.edges for _, read in reads))
    for index, read in reads:
        figures[f"read{index}_bits"] = read.correct
        figures[f"read{index}_edges"] = read.edges
        if read.sae is not None:
            figures[f"read{index}_sae_ns"] = (read.sae - read.clock) * 1e9
        if read.access is not None:
            figures[f"read{index}_access_ns"] = read.access * 1e9
    return figures


def judge():
    try:
        folder, vdd = run_settings()
        wave = load_waveforms(folder / RAW)
        print(f"clock: {wave.time.size} points to {wave.time[-1] * 1e9:g} ns", file=sys.stderr)
        figures = measure(wave, vdd)
    except (RawFileError, MeasurementError, SettingError) as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


# Search

def read_figures(text):
    """Return the figures printed as 'name = number', each once, and refuse a short list."""
    figures = parse_figures(text)
    counted = [index for index, cycle in enumerate(sequence()) if cycle.counted]
    wanted = list(FIGURES) + [f"read{index}_{figure}" for index in counted for figure in ("bits", "edges")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise RunError("missing figures: " + ", ".join(missing))
    if figures["bits_correct"] + figures["bit_errors"] != counted_bits():
        raise RunError(f"{figures['bits_correct']:g} bits correct and {figures['bit_errors']:g} wrong,"
                       f" not {counted_bits()} counted bits")
    return figures


def failures(figures):
    """Return why a trial fails, empty where every counted bit was read right."""
    reasons = []
    for index, cycle in enumerate(sequence()):
        if not cycle.counted:
            continue
        bits = figures[f"read{index}_bits"]
        if f"read{index}_sae_ns" not in figures:
            reasons.append(f"read {index} without SAE")
        elif bits < BITS:
            reasons.append(f"read {index} {BITS - bits:.0f} bits wrong, Q moved in {figures[f'read{index}_edges']:.0f}")
    if figures["bit_errors"] and not reasons:
        reasons.append(f"{figures['bit_errors']:.0f} bits wrong")
    return reasons


def timing(kind, value):
    """Return the source high and low time (ns) of one trial."""
    if kind == "high":
        return value, SAFE_NS
    if kind == "low":
        return SAFE_NS, value
    if kind == "period":
        return value / 2, value / 2
    raise ValueError(f"unknown clock limit {kind}")


def pin_value(kind, figures):
    return figures[f"{kind}_ns"]


class Cells:
    """The cell netlists that every trial of one run must share."""

    def __init__(self):
        self.digest = None
        self.lock = threading.Lock()

    def check(self, path):
        if not path.is_file():
            raise RunError(f"no cell netlists at {path}")
        digest = hashlib.sha256(path.read_bytes()).hexdigest()
        with self.lock:
            if self.digest is None:
                self.digest = digest
            elif digest != self.digest:
                raise RunError(f"the cells in {path} differ from the first trial's, the design changed during the run")


class Item:
    """One clock limit at one corner."""

    def __init__(self, corner, kind, folder, cells, schematic=False):
        self.corner, self.kind, self.cells, self.schematic = corner, kind, cells, schematic
        self.folder = folder / corner / kind
        self.runs = {}
        self.result = None
        self.failed = None
        self.bound = None
        self.error = None

    def name(self):
        return f"{self.kind} at {self.corner}"

    def simulate(self, value):
        high, low = timing(self.kind, value)
        run_folder = self.folder / f"{self.kind}_{value:.4f}"
        run_folder.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", self.corner, "--samples", "0", "-j", "1",
                   "--out", str(run_folder), "--at", f"high={high:.4f}", "--at", f"low={low:.4f}"]
        if self.schematic:
            command.append("--schematic")
        done = subprocess.run(command, capture_output=True, text=True)
        (run_folder / "signoff.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"signoff sim ended with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
        logs = list((run_folder / "spec" / BENCH).glob("*/post.log"))
        if len(logs) != 1:
            raise RunError(f"{len(logs)} post logs under {run_folder}")

        # Compare the netlists that signoff gave this trial with the first trial's, because a
        # bisection across two versions of the design would bracket neither.
        self.cells.check(logs[0].parent / "cells.spice")
        return read_figures(logs[0].read_text())

    def passes(self, value):
        figures = self.simulate(value)
        reasons = failures(figures)
        self.runs[value] = (figures, reasons)
        verdict = "pass" if not reasons else "fail: " + ", ".join(reasons)
        print(f"clock: {self.name()}, {value:.3f} ns at the source, {pin_value(self.kind, figures):.3f} ns"
              f" at the pin: {verdict}", flush=True)
        return not reasons

    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        passing, failing = SEARCHES[self.kind]
        try:
            passing, failing = search(self.passes, passing, failing, RESOLUTION_NS)
        except (BracketError, RunError) as error:
            self.error = str(error)
            print(f"clock: {self.name()}: {error}", flush=True)
            self.write_steps()
            return self
        self.result = pin_value(self.kind, self.runs[passing][0])
        self.failed = pin_value(self.kind, self.runs[failing][0])
        self.bound = ", ".join(self.runs[failing][1])
        self.write_steps()
        return self

    def write_steps(self):
        lines = ["source_ns pin_high_ns pin_low_ns pin_period_ns verdict"]
        for value in sorted(self.runs):
            figures, reasons = self.runs[value]
            verdict = "pass" if not reasons else "fail: " + ", ".join(reasons)
            lines.append(f"{value:.4f} {figures['high_ns']:.4f} {figures['low_ns']:.4f}"
                         f" {figures['period_ns']:.4f} {verdict}")
        (self.folder / "steps.txt").write_text("\n".join(lines) + "\n")


def table(items):
    """Return the limits as a Markdown table, a row for each limit and corner, in ns at the CLK pin."""
    rows = ["| Limit | Corner | Passes | Fails | Fails by |", "|---|---|---|---|---|"]
    for item in items:
        if item.result is None:
            rows.append(f"| {LABELS[item.kind]} | {item.corner} | error | error | {item.error} |")
            continue
        rows.append(f"| {LABELS[item.kind]} | {item.corner} | {item.result:.3f} | {item.failed:.3f} | {item.bound} |")
    return "\n".join(rows) + "\n"


def run_search(args):
    if shutil.which("signoff") is None:
        sys.exit("clock: signoff is not on the path")
    if not DECK.is_file() or DECK.read_text() != deck():
        sys.exit(f"clock: {DECK} is not current, type it out with benches/clock.py deck")

    # List the searches
    folder = Path(args.out)
    corners = args.corner or list(CORNERS)
    kinds = args.kind or list(SEARCHES)
    cells = Cells()
    items = [Item(corner, kind, folder, cells, args.schematic) for corner in corners for kind in kinds]
    steps = {kind: step_count(SEARCHES[kind][0] - SEARCHES[kind][1], RESOLUTION_NS) for kind in kinds}
    print(f"clock: {len(items)} searches, {args.jobs} at once, {RESOLUTION_NS * 1e3:.0f} ps resolution, at",
          flush=True)
    for corner in corners:
        print(f"clock:   {corner} ({CORNERS[corner]})", flush=True)
    print(f"clock:   with the column's {'schematic' if args.schematic else 'extraction'}", flush=True)
    for kind in kinds:
        print(f"clock:   {LABELS[kind]} from {SEARCHES[kind][0]:g} to {SEARCHES[kind][1]:g} ns,"
              f" 2 ends and {steps[kind]} steps", flush=True)

    # Run the searches, then write and print the table
    run_searches("clock", items, args.jobs, folder, table,
                 lambda: f", cell netlists {cells.digest[:12] if cells.digest else 'none'} (SHA-256)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help=f"type out {DECK.name}")
    commands.add_parser("judge", help="judge one run, as the bench's post script")
    searching = commands.add_parser("search", help="bisect each limit at each corner")
    searching.add_argument("--out", default="build/clock")
    searching.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    searching.add_argument("--corner", action="append", choices=sorted(CORNERS))
    searching.add_argument("--kind", action="append", choices=list(SEARCHES))
    searching.add_argument("--schematic", action="store_true", help="simulate the column's schematic")
    args = parser.parse_args()

    if args.command == "deck":
        DECK.write_text(deck())
        print(f"wrote {DECK}")
    elif args.command == "judge":
        sys.exit(judge())
    else:
        run_search(args)


if __name__ == "__main__":
    main()
