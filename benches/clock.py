#!/usr/bin/env python3
"""Clock limits of the macro on transistors"""

import argparse
import hashlib
import json
import random
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import make_benches
from pattern import SAE, MeasurementError, Waveforms, crossings, measure_read
from pattern_sequence import BITS, FIRST_EDGE_NS, INPUT_DELAY_NS, WORDS, Cycle
from rawfile import RawFileError, read_transient
from setup_hold import BracketError, RunError, parse_figures, search, step_count
from signoff_env import SettingError, run_settings

HERE = Path(__file__).resolve().parent
CONFIG = "benches/clock.toml"
RAW = "clock.raw"


@dataclass(frozen=True)
class Corner:
    label: str
    safe: float
    ends: dict


# Source times (ns). The half of the clock that is not searched stays at the
# corner's safe time, well above its limit, to keep each trial short.
CORNERS = {
    "ss_hot_worst": Corner("ss, 1.0 V, 125 C, worst passives", 3.0, {"high": (3.0, 1.0), "low": (3.0, 1.0)}),
    "ff_cold_best": Corner("ff, 1.32 V, -40 C, best passives", 2.0, {"high": (2.0, 0.3), "low": (2.0, 0.3)}),
}
RESOLUTION_NS = 0.04
KINDS = ("high", "low")
LABELS = {"high": "CLK high time", "low": "CLK low time", "period": "period"}

# The period is searched at the duty cycle of the high and low limits, from
# their sum up to this factor above it.
PERIOD_SPAN = 1.2

# Guarded check: each limit 10% longer, at every check corner with the limits
# of the searched corner named beside it
GUARD = 1.1
CHECK_CORNERS = {
    "ss_hot_worst": "ss_hot_worst",
    "ss_cold_worst": "ss_hot_worst",
    "ff_cold_best": "ff_cold_best",
}
CHECK_SAMPLES = {"ss_hot_worst": 4}
PIN_TOLERANCE_NS = 0.01
CHECK_SEED = 20261227
CHECK_CYCLES = 32

# Every node starts at 0 V, so the CLK buffer swings once before it settles.
# Crossings before this time are left out.
SETTLE_NS = FIRST_EDGE_NS / 2
STOP_MARGIN_NS = 0.5
PRINT_STEP_NS = 0.02
MAX_STEP_NS = make_benches.READ_MAX_STEP_NS

ONES = 2**BITS - 1
ZEROS = 0
FIRST, SECOND, THIRD, FOURTH = 0, WORDS - 1, 6, 9
FIGURES = ("bits_correct", "bit_errors", "q_edges", "high_ns", "low_ns", "period_ns")


def sequence():
    """Return the cycles of one search trial, one for each rising CLK edge.

    Each word is written twice with opposite data before it is read, so a
    write that fails leaves a word that a counted read catches, whatever the
    cells held at power-up. The uncounted read sets Q to all ones, and every
    counted read then toggles every Q bit. A stored 0 is read in every column
    after a read of 1 and a write of ones to another word, and the first two
    reads after three CE-low cycles read a 0 and a 1.
    """
    return [
        Cycle("idle"),
        Cycle("write", FOURTH, ZEROS),
        Cycle("write", THIRD, ONES),
        Cycle("write", FIRST, ONES),
        Cycle("write", SECOND, ZEROS),
        Cycle("write", FIRST, ZEROS),
        Cycle("write", SECOND, ONES),
        Cycle("read", SECOND, ONES),
        Cycle("write", FOURTH, ONES),
        Cycle("read", FIRST, ZEROS, counted=True),
        Cycle("write", THIRD, ZEROS),
        Cycle("read", SECOND, ONES, counted=True),
        Cycle("idle"),
        Cycle("idle"),
        Cycle("idle"),
        Cycle("read", FIRST, ZEROS, counted=True),
        Cycle("read", FOURTH, ONES, counted=True),
        Cycle("idle"),
        Cycle("idle"),
        Cycle("read", THIRD, ZEROS, counted=True),
        Cycle("idle"),
    ]


def check_sequence(seed=CHECK_SEED, length=CHECK_CYCLES):
    """Return a seeded random sequence of writes, reads and CE-low cycles.

    Every word holds a random value or its inverse. A write inverts the
    word it writes, and each counted read reads a word that holds the
    inverse of the read before it, so every counted read toggles every Q bit.
    """
    rng = random.Random(seed)
    value = rng.getrandbits(BITS)
    words = rng.sample(range(WORDS), 4)
    memory = {}
    cycles = [Cycle("idle")]

    # write each word twice, with opposite data
    for index, word in enumerate(words):
        data = value if index % 2 else value ^ ONES
        cycles += [Cycle("write", word, data ^ ONES), Cycle("write", word, data)]
        memory[word] = data

    # set Q, then draw the rest
    cycles.append(Cycle("read", words[0], memory[words[0]]))
    q = memory[words[0]]
    while len(cycles) < length - 1:
        draw = rng.random()
        if draw < 0.55:
            candidates = [word for word in words if memory[word] == q ^ ONES]
            if candidates:
                word = rng.choice(candidates)
                cycles.append(Cycle("read", word, memory[word], counted=True))
                q = memory[word]
                continue
            draw = 0.6
        if draw < 0.8:
            word = rng.choice(words)
            memory[word] ^= ONES
            cycles.append(Cycle("write", word, memory[word]))
        else:
            cycles += [Cycle("idle")] * rng.randint(1, 3)
    cycles = cycles[:length - 1] + [Cycle("idle")]
    return cycles


BENCHES = {"clock": sequence, "clock_check": check_sequence}


def deck_path(bench):
    return HERE / f"{bench}.sp"


def counted_bits(cycles):
    return BITS * sum(cycle.counted for cycle in cycles)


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


def clock_source(cycles):
    edge = f"{make_benches.EDGE_NS:g}"
    body = ["0 0"]
    for index in range(len(cycles)):
        body += [f"{at(index)} 0", f"{at(index, edge)} {{vdd}}",
                 f"{at(index, 'high')} {{vdd}}", f"{at(index, 'high + ' + edge)} 0"]
    return [f"VclkSRC clk_src 0 pwl({' '.join(body)})"] + make_benches.driver("clk", "clk_src", "sg13g2_buf_4")


def input_source(cycles, pin, value):
    """Return an input that takes each cycle's value a fixed time after the edge before it."""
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


def deck(bench="clock"):
    cycles = BENCHES[bench]()
    what = "writes, reads and CE-low cycles" if bench == "clock" else f"seeded random accesses (seed {CHECK_SEED})"
    lines = [f"{bench}: {len(cycles)} cycles of {what} at a set CLK high and low time",
             f"* typed out by benches/clock.py deck"]
    lines += make_benches.supplies() + [""]
    lines += [
        "* CLK high and low time at the source (ns), between 50% crossings",
        "* The defaults are overridden on every run.",
        ".param high=5 low=5",
        f".csparam stop={at(len(cycles), f'{STOP_MARGIN_NS:g}')}",
        "",
        "* clock and reset",
    ]
    lines += clock_source(cycles)
    lines += make_benches.pwl_driver("rst_n", [(0.0, "0"), (3.0, "1")])
    lines += ["", "* inputs change just after each rising edge"]
    lines += input_source(cycles, "ce", lambda cycle: cycle.enabled)
    lines += input_source(cycles, "we", lambda cycle: cycle.write)
    for bit in range(4):
        lines += input_source(cycles, f"a{bit}", lambda cycle, bit=bit: cycle.address >> bit & 1)
    for bit in range(BITS):
        lines += input_source(cycles, f"d{bit}", lambda cycle, bit=bit: cycle.write and cycle.data >> bit & 1)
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


def judge(bench):
    try:
        folder, vdd = run_settings()
        wave = load_waveforms(folder / RAW)
        print(f"{bench}: {wave.time.size} points to {wave.time[-1] * 1e9:g} ns", file=sys.stderr)
        figures = measure(wave, vdd, BENCHES[bench]())
    except (RawFileError, MeasurementError, SettingError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


# Trials

def read_figures(text, cycles=None):
    """Return the figures printed as 'name = number', each once, and refuse a short list."""
    cycles = cycles or sequence()
    figures = parse_figures(text)
    counted = [index for index, cycle in enumerate(cycles) if cycle.counted]
    wanted = list(FIGURES) + [f"read{index}_{figure}" for index in counted for figure in ("bits", "edges")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise RunError("missing figures: " + ", ".join(missing))
    if figures["bits_correct"] + figures["bit_errors"] != counted_bits(cycles):
        raise RunError(f"{figures['bits_correct']:g} bits correct and {figures['bit_errors']:g} wrong,"
                       f" not {counted_bits(cycles)} counted bits")
    return figures


def failures(figures, cycles=None):
    """Return why a trial fails, empty where every counted bit was read right."""
    cycles = cycles or sequence()
    reasons = []
    for index, cycle in enumerate(cycles):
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


def timing(kind, value, safe):
    """Return the source high and low time (ns) of one trial of a high or low search."""
    if kind == "high":
        return value, safe
    if kind == "low":
        return safe, value
    raise ValueError(f"unknown clock limit {kind}")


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


class Trials:
    """Runs signoff sim on one bench and keeps each trial's figures, so a repeated trial runs once."""

    def __init__(self, folder, cells, schematic=False, bench="clock"):
        self.folder, self.cells, self.schematic, self.bench = Path(folder), cells, schematic, bench
        self.cycles = BENCHES[bench]()
        self.done = {}
        self.lock = threading.Lock()
        self.count = 0

    def run(self, corner, high, low, samples=0):
        """Return the figures of each sample (one for samples=0) at source high and low times (ns)."""
        key = (corner, round(high, 4), round(low, 4), samples)
        with self.lock:
            event = self.done.get(key)
            owner = event is None
            if owner:
                event = self.done[key] = [threading.Event(), None, None]
        if not owner:
            event[0].wait()
            if event[2] is not None:
                raise event[2]
            return event[1]
        try:
            event[1] = self.simulate(corner, high, low, samples)
        except Exception as error:
            event[2] = error
            raise
        finally:
            event[0].set()
        return event[1]

    def simulate(self, corner, high, low, samples):
        name = f"high_{high:.4f}_low_{low:.4f}" + (f"_samples_{samples}" if samples else "")
        run_folder = self.folder / corner / name
        run_folder.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", corner, "--samples", str(samples), "-j", "1",
                   "--out", str(run_folder), "--at", f"high={high:.4f}", "--at", f"low={low:.4f}"]
        if self.schematic:
            command.append("--schematic")
        done = subprocess.run(command, capture_output=True, text=True)
        with self.lock:
            self.count += max(1, samples)
        (run_folder / "signoff.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"signoff sim ended with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
        logs = sorted((run_folder / "spec" / self.bench).glob("*/post.log"))
        if len(logs) != max(1, samples):
            raise RunError(f"{len(logs)} post logs under {run_folder}, not {max(1, samples)}")

        # Compare the netlists that signoff gave this trial with the first trial's, because a
        # bisection across two versions of the design would bracket neither.
        results = []
        for log in logs:
            self.cells.check(log.parent / "cells.spice")
            results.append(read_figures(log.read_text(), self.cycles))
        return results


# Searches

class Item:
    """One clock limit at one corner, searched at the CLK source and reported at the pin."""

    def __init__(self, corner, kind, trials):
        self.corner, self.kind, self.trials = corner, kind, trials
        self.runs = {}
        self.passing = self.failing = None
        self.result = self.failed = None
        self.bound = None
        self.error = None

    def name(self):
        return f"{LABELS[self.kind]} at {self.corner}"

    def source(self, value):
        return timing(self.kind, value, CORNERS[self.corner].safe)

    def pin(self, figures):
        return figures[f"{self.kind}_ns"]

    def passes(self, value):
        figures = self.trials.run(self.corner, *self.source(value))[0]
        reasons = failures(figures, self.trials.cycles)
        self.runs[value] = (figures, reasons)
        verdict = "pass" if not reasons else "fail: " + ", ".join(reasons)
        print(f"clock: {self.name()}, {value:.3f} ns at the source, {self.pin(figures):.3f} ns"
              f" at the pin: {verdict}", flush=True)
        return not reasons

    def bracket(self):
        return CORNERS[self.corner].ends[self.kind]

    def search(self):
        return search(self.passes, *self.bracket(), RESOLUTION_NS)

    def run(self):
        try:
            self.passing, self.failing = self.search()
        except (BracketError, RunError) as error:
            self.error = str(error)
            print(f"clock: {self.name()}: {error}", flush=True)
            return self
        self.result = self.pin(self.runs[self.passing][0])
        self.failed = self.pin(self.runs[self.failing][0]) if self.failing in self.runs else None
        self.bound = ", ".join(self.runs[self.failing][1]) if self.failing in self.runs else "none failed"
        return self

    def offset(self):
        """Return the pin time less the source time of the passing trial (ns)."""
        return self.result - self.passing


class PeriodItem(Item):
    """The period at one corner, at the duty cycle of its high and low limits.

    The sum of the two limits is tried first. Where it fails, the period is
    bisected between it and PERIOD_SPAN times it.
    """

    def __init__(self, corner, high, low, trials):
        super().__init__(corner, "period", trials)
        self.high, self.low = high, low

    def source(self, value):
        share = self.high.passing / (self.high.passing + self.low.passing)
        return value * share, value * (1 - share)

    def bracket(self):
        shortest = self.high.passing + self.low.passing
        return shortest * PERIOD_SPAN, shortest

    def search(self):
        if self.high.result is None or self.low.result is None:
            raise RunError("the high or low search has no figure")
        passing, failing = self.bracket()
        if self.passes(failing):
            return failing, None
        return search(self.passes, passing, failing, RESOLUTION_NS)

    def given(self):
        """Return the period given for the corner, never shorter than the high and low limits together."""
        return max(self.result, self.high.result + self.low.result)


def steps_text(items):
    lines = ["limit corner source_ns pin_high_ns pin_low_ns pin_period_ns verdict"]
    for item in items:
        for value in sorted(item.runs):
            figures, reasons = item.runs[value]
            verdict = "pass" if not reasons else "fail: " + ", ".join(reasons)
            lines.append(f"{item.kind} {item.corner} {value:.4f} {figures['high_ns']:.4f} {figures['low_ns']:.4f}"
                         f" {figures['period_ns']:.4f} {verdict}")
    return "\n".join(lines) + "\n"


def guarded(high, low, period):
    """Return the guarded high, low and period (ns) from the limits at the pin."""
    period = max(period, high + low)
    return GUARD * high, GUARD * low, GUARD * period


def duty_range(high, low, period):
    """Return the lowest and highest duty cycle (%) at which both time limits hold at a period."""
    lowest, highest = high / period, 1 - low / period
    if lowest > highest + 1e-9:
        return None
    return 100 * lowest, 100 * highest


def table(items, periods=(5.0, 10.0)):
    """Return the limits as Markdown tables in ns at the CLK pin, with the guarded limits and duty range."""
    rows = ["| Limit | Corner | Passes | Fails | Fails by |", "|---|---|---|---|---|"]
    for item in items:
        if item.result is None:
            rows.append(f"| {LABELS[item.kind]} | {item.corner} | error | error | {item.error} |")
            continue
        failed = "none" if item.failed is None else f"{item.failed:.3f}"
        rows.append(f"| {LABELS[item.kind]} | {item.corner} | {item.result:.3f} | {failed} | {item.bound} |")

    rows += ["", "| Corner | High | Low | Period | Guarded high | Guarded low | Guarded period | Duty cycle at the guarded period |"
             + "".join(f" Duty cycle at {period:g} ns |" for period in periods),
             "|---|---|---|---|---|---|---|---|" + "---|" * len(periods)]
    for corner in dict.fromkeys(item.corner for item in items):
        found = {item.kind: item for item in items if item.corner == corner}
        if any(kind not in found or found[kind].result is None for kind in ("high", "low", "period")):
            continue
        high, low, period = found["high"].result, found["low"].result, found["period"].given()
        guard = guarded(high, low, period)
        duties = [duty_range(guard[0], guard[1], guard[2])] + [duty_range(guard[0], guard[1], value) for value in periods]
        text = ["none" if duty is None else f"{duty[0]:.1f} to {duty[1]:.1f}%" for duty in duties]
        rows.append(f"| {corner} | {high:.3f} | {low:.3f} | {period:.3f} | {guard[0]:.3f} | {guard[1]:.3f} | {guard[2]:.3f} | "
                    + " | ".join(text) + " |")
    return "\n".join(rows) + "\n"


def limits_record(items):
    """Return the figures the guarded check needs, by corner."""
    record = {}
    for item in items:
        if item.result is None:
            continue
        entry = record.setdefault(item.corner, {})
        entry[item.kind] = {"pin_ns": item.result, "source_ns": item.passing}
        if item.kind == "period":
            entry["period"]["given_ns"] = item.given()
    return record


def check_tools(benches):
    if shutil.which("signoff") is None:
        sys.exit("clock: signoff is not on the path")
    for bench in benches:
        if not deck_path(bench).is_file() or deck_path(bench).read_text() != deck(bench):
            sys.exit(f"clock: {deck_path(bench)} is not current, type it out with benches/clock.py deck")


def in_pool(jobs, items):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda item: item.run(), items))


def run_search(args):
    check_tools(["clock"])
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    corners = args.corner or list(CORNERS)
    cells = Cells()
    trials = Trials(folder / "search", cells, args.schematic)
    start = time.time()

    # List the searches
    print(f"clock: {len(trials.cycles)} cycles a trial, {args.jobs} at once, {RESOLUTION_NS * 1e3:.0f} ps resolution,"
          f" with the column's {'schematic' if args.schematic else 'extraction'}", flush=True)
    for corner in corners:
        setting = CORNERS[corner]
        print(f"clock:   {corner} ({setting.label}), the other half at {setting.safe:g} ns", flush=True)
        for kind in KINDS:
            passing, failing = setting.ends[kind]
            print(f"clock:     {LABELS[kind]} from {passing:g} to {failing:g} ns, 2 ends and"
                  f" {step_count(passing - failing, RESOLUTION_NS)} steps", flush=True)
        print(f"clock:     period from the sum of the two, up to {PERIOD_SPAN:g} times it", flush=True)

    # Run the trial that both searches of a corner start from, then the searches, then the periods
    searches = {(corner, kind): Item(corner, kind, trials) for corner in corners for kind in KINDS}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda corner: _try(trials, corner), corners))
    in_pool(args.jobs, list(searches.values()))
    periods = [PeriodItem(corner, searches[corner, "high"], searches[corner, "low"], trials) for corner in corners]
    in_pool(args.jobs, periods)
    items = [item for corner, period in zip(corners, periods)
             for item in (searches[corner, "high"], searches[corner, "low"], period)]

    # Write and print the tables
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = table(items)
    summary = (f"{trials.count} runs, {time.time() - start:.0f} s of wall time, "
               f"{used.ru_utime + used.ru_stime:.0f} s of CPU time in the simulations, "
               f"cell netlists {cells.digest[:12] if cells.digest else 'none'} (SHA-256)")
    (folder / "table.md").write_text(text + "\n" + summary + "\n")
    (folder / "steps.txt").write_text(steps_text(items))
    (folder / "limits.json").write_text(json.dumps(limits_record(items), indent=2) + "\n")
    print(text)
    print(f"clock: {summary}")
    errors = [item for item in items if item.result is None]
    if errors:
        sys.exit(f"clock: {len(errors)} searches ended without a figure")


def _try(trials, corner):
    safe = CORNERS[corner].safe
    try:
        trials.run(corner, safe, safe)
    except RunError as error:
        print(f"clock: the safe trial at {corner}: {error}", flush=True)


# Guarded check

def check_point(limits, corner):
    """Return the pin targets and source times (ns) of the guarded check with a searched corner's limits.

    The high and low time are each their guarded limit, and any room that the
    guarded period leaves above their sum is shared between them.
    """
    try:
        entry = limits[corner]
        high, low, period = entry["high"], entry["low"], entry["period"]
        pins = guarded(high["pin_ns"], low["pin_ns"], period["given_ns"])
        offsets = (high["pin_ns"] - high["source_ns"], low["pin_ns"] - low["source_ns"])
    except (KeyError, TypeError) as error:
        raise RunError(f"the limits of {corner} lack {error}") from None
    room = (pins[2] - pins[0] - pins[1]) / 2
    target = (pins[0] + room, pins[1] + room, pins[2])
    return target, (target[0] - offsets[0], target[1] - offsets[1])


def check_failures(figures, cycles, target):
    """Return why a check run fails: a wrong bit, or a clock at the pin looser than the target."""
    reasons = failures(figures, cycles)
    for index, name in enumerate(("high_ns", "low_ns", "period_ns")):
        if figures[name] > target[index] + PIN_TOLERANCE_NS:
            reasons.append(f"{name} {figures[name]:.3f} at the pin, over the {target[index]:.3f} checked")
    return reasons


def run_check(args):
    check_tools(["clock_check"])
    limits = {}
    for path in map(Path, args.limits or ["build/clock/limits.json"]):
        if not path.is_file():
            sys.exit(f"clock: no limits at {path}, run the search first")
        limits.update(json.loads(path.read_text()))
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    trials = Trials(folder / "check", Cells(), args.schematic, "clock_check")
    start = time.time()

    # List the runs
    runs = []
    for corner, source in CHECK_CORNERS.items():
        target, times = check_point(limits, source)
        runs.append((corner, 0, target, times))
        if CHECK_SAMPLES.get(corner):
            runs.append((corner, CHECK_SAMPLES[corner], target, times))
    print(f"clock: guarded check, {len(trials.cycles)} cycles of seeded random accesses (seed {CHECK_SEED}),"
          f" {args.jobs} at once", flush=True)
    for corner, samples, target, times in runs:
        print(f"clock:   {corner}{f', {samples} mismatch samples' if samples else ''}: high {target[0]:.3f},"
              f" low {target[1]:.3f}, period {target[2]:.3f} ns at the pin", flush=True)

    # Run them and judge every sample
    def one(run):
        corner, samples, target, times = run
        try:
            results = trials.run(corner, *times, samples=samples)
        except RunError as error:
            return run, None, [str(error)]
        reasons = []
        for sample, figures in enumerate(results):
            reasons += [f"{'sample ' + str(sample) + ': ' if samples else ''}{reason}"
                        for reason in check_failures(figures, trials.cycles, target)]
        return run, results, reasons

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(one, runs))

    rows = ["| Corner | Samples | High | Low | Period | Bits right | Verdict |", "|---|---|---|---|---|---|---|"]
    for (corner, samples, target, times), results, reasons in outcomes:
        if results is None:
            rows.append(f"| {corner} | {samples or 'none'} | | | | | error: {'; '.join(reasons)} |")
            continue
        worst = {name: max(figures[name] for figures in results) for name in ("high_ns", "low_ns", "period_ns")}
        right = sum(int(figures["bits_correct"]) for figures in results)
        total = len(results) * counted_bits(trials.cycles)
        verdict = "pass" if not reasons else "fail: " + "; ".join(reasons)
        rows.append(f"| {corner} | {samples or 'none'} | {worst['high_ns']:.3f} | {worst['low_ns']:.3f} |"
                    f" {worst['period_ns']:.3f} | {right} of {total} | {verdict} |")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = (f"{trials.count} runs, {time.time() - start:.0f} s of wall time, "
               f"{used.ru_utime + used.ru_stime:.0f} s of CPU time in the simulations")
    text = "\n".join(rows) + "\n"
    (folder / "check.md").write_text(text + "\n" + summary + "\n")
    print(text)
    print(f"clock: {summary}")
    if any(reasons for _, _, reasons in outcomes):
        sys.exit("clock: the guarded check failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="type out the search and check decks")
    judging = commands.add_parser("judge", help="judge one run, as the bench's post script")
    judging.add_argument("bench", nargs="?", default="clock", choices=sorted(BENCHES))
    searching = commands.add_parser("search", help="bisect each limit at each corner")
    checking = commands.add_parser("check", help="run another sequence at the guarded limits")
    for command in (searching, checking):
        command.add_argument("--out", default="build/clock")
        command.add_argument("--jobs", type=int, default=2, choices=(1, 2))
        command.add_argument("--schematic", action="store_true", help="simulate the column's schematic")
    searching.add_argument("--corner", action="append", choices=sorted(CORNERS))
    checking.add_argument("--limits", action="append", help="limits.json of a search, once for each search run")
    args = parser.parse_args()

    if args.command == "deck":
        for bench in BENCHES:
            deck_path(bench).write_text(deck(bench))
            print(f"wrote {deck_path(bench)}")
    elif args.command == "judge":
        sys.exit(judge(args.bench))
    elif args.command == "search":
        run_search(args)
    else:
        run_check(args)


if __name__ == "__main__":
    main()
