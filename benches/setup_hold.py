#!/usr/bin/env python3
"""Setup and hold of the macro's inputs on transistors"""

import argparse
import math
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/setup_hold.toml"
BENCH = "setup_hold"
CORNERS = {"ss_hot_worst": "ss, 1.0 V, 125 C, worst passives",
           "ff_cold_best": "ff, 1.32 V, -40 C, best passives"}
RESOLUTION_NS = 0.01

# Source edge against CLK's source edge (ns): the passing end first, then the failing end
SETUP_ENDS = (-2.0, 0.56)
HOLD_ENDS = (1.56, -1.0)

LEVEL_PCT = 10
LATE_PS = 50

# A0 stands for the four address bits and D0 for the sixteen data bits, because each
# bit passes the same input delay into the same latch and the same decoder or driver load
KINDS = {"CE": 0, "CE_WRITE": 5, "WE": 1, "A": 2, "D": 3, "RST_N": 4}
LABELS = {"CE": "CE, read", "CE_WRITE": "CE, write", "RST_N": "RST_N (recovery, removal)"}
EDGES = {"rise": 1, "fall": 0}
LINES = ("rwl0", "rwl1", "wwl0", "wwl1")
FIGURES = ("input_edges", "skew_ps", "hold_ps", "level_addr0", "level_read", "level_write",
           "level_wbl0", "level_wblb0", "level_data", "level_cell") + tuple(f"peak_{line}" for line in LINES)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class BracketError(RuntimeError):
    pass


class RunError(RuntimeError):
    pass


def step_count(width, resolution):
    """Return how many halvings bring a window of this width to the resolution."""
    return max(0, math.ceil(math.log2(abs(width) / resolution) - 1e-9))


def search(passes, passing, failing, resolution):
    """Bisect between a passing and a failing edge time for a fixed count of steps.

    Both ends are tried first, and a bracket that does not hold raises
    BracketError. Returns the last passing and the last failing time, which
    lie within the resolution of each other.
    """
    if not passes(passing):
        raise BracketError(f"the passing end {passing:g} fails")
    if passes(failing):
        raise BracketError(f"the failing end {failing:g} passes")
    for _ in range(step_count(failing - passing, resolution)):
        middle = (passing + failing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def parse_figures(text):
    """Return every figure echoed as 'name = number', each once, all finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise RunError(f"{name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RunError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise RunError(f"{name} is not finite: {value!r}")
    return figures


def read_figures(text):
    """Return the figures that the deck echoed as 'name = number', each once."""
    figures = parse_figures(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError("missing figures: " + ", ".join(missing))
    if figures["input_edges"] != 1:
        raise RunError(f"{figures['input_edges']:g} inputs switched, not one")
    return figures


def expected(kind, wanted):
    """Return the latch and bitline levels, the selected line and the unselected lines."""
    if kind in ("CE", "CE_WRITE"):
        port = "write" if kind == "CE_WRITE" else "read"
        selected = ("wwl0" if port == "write" else "rwl0") if wanted else None
        levels = {"read": 0, "write": 0}
        levels[port] = wanted
        return levels, selected, [line for line in LINES if line != selected]
    if kind == "WE":
        selected = "wwl0" if wanted else "rwl0"
        return {"read": 1 - wanted, "write": wanted}, selected, [line for line in LINES if line != selected]
    if kind == "A":
        selected = f"rwl{wanted}"
        return {"addr0": wanted, "read": 1}, selected, [line for line in LINES if line != selected]
    if kind == "D":
        levels = {"write": 1, "data": wanted, "wbl0": wanted, "wblb0": 1 - wanted, "cell": wanted}
        return levels, "wwl0", ["rwl0", "rwl1", "wwl1"]
    if kind == "RST_N":
        if wanted:
            return {"addr0": 1, "read": 1}, "rwl1", ["rwl0", "wwl0", "wwl1"]
        return {"addr0": 0, "read": 0}, None, list(LINES)
    raise ValueError(f"unknown input kind {kind}")


def failures(kind, wanted, figures, reference):
    """Return why a run fails the criterion, empty where it passes."""
    levels, selected, unselected = expected(kind, wanted)
    reasons = []
    for node, bit in levels.items():
        level = figures[f"level_{node}"]
        if (bit and level < 100 - LEVEL_PCT) or (not bit and level > LEVEL_PCT):
            reasons.append(f"{node} at {level:.0f}%")
    if selected:
        rise = figures.get(f"rise_{selected}")
        if rise is None:
            reasons.append(f"{selected} stays low")
        elif kind != "D" and rise > reference + LATE_PS:
            reasons.append(f"{selected} {rise - reference:.0f} ps late")
    for line in unselected:
        if figures[f"peak_{line}"] > LEVEL_PCT:
            reasons.append(f"{line} up to {figures[f'peak_{line}']:.0f}%")
    return reasons


class Item:
    """One input kind, edge and check at one corner."""

    def __init__(self, corner, kind, edge, check, folder):
        self.corner, self.kind, self.edge, self.check = corner, kind, edge, check
        self.folder = folder / corner / f"{kind.lower()}_{edge}_{check}"
        bit = EDGES[edge]
        self.wanted = bit if check == "setup" else 1 - bit
        self.reference = None
        self.runs = {}
        self.result = None
        self.bound = None
        self.error = None

    def simulate(self, offset):
        run_folder = self.folder / "run"
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", self.corner, "--samples", "0", "-j", "1",
                   "--out", str(run_folder), "--at", f"kind={KINDS[self.kind]}", "--at", f"edge={EDGES[self.edge]}",
                   "--at", f"check={0 if self.check == 'setup' else 1}", "--at", f"offset={offset:.4f}"]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise RunError(f"signoff sim ended with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
        logs = list((run_folder / "spec" / BENCH).glob("*/run.log"))
        if len(logs) != 1:
            raise RunError(f"{len(logs)} run logs under {run_folder}")
        return read_figures(logs[0].read_text())

    def passes(self, offset):
        figures = self.simulate(offset)
        if self.reference is None:
            _, selected, _ = expected(self.kind, self.wanted)
            self.reference = figures.get(f"rise_{selected}", math.inf) if selected else math.inf
        reasons = failures(self.kind, self.wanted, figures, self.reference)
        self.runs[offset] = (figures, reasons)
        verdict = "pass" if not reasons else "fail: " + ", ".join(reasons)
        print(f"setup_hold: {self.name()} edge at {figures['skew_ps']:.0f} ps: {verdict}", flush=True)
        return not reasons

    def name(self):
        return f"{self.kind} {self.edge} {self.check} at {self.corner}"

    def run(self):
        passing, failing = SETUP_ENDS if self.check == "setup" else HOLD_ENDS
        try:
            passing, failing = search(self.passes, passing, failing, RESOLUTION_NS)
        except (BracketError, RunError) as error:
            self.error = str(error)
            print(f"setup_hold: {self.name()}: {error}", flush=True)
            self.write_steps()
            return self
        skew = self.runs[passing][0]["skew_ps"]
        self.result = -skew if self.check == "setup" else skew
        self.bound = ", ".join(self.runs[failing][1])
        self.write_steps()
        return self

    def write_steps(self):
        lines = ["offset_ns skew_ps verdict"]
        for offset in sorted(self.runs):
            figures, reasons = self.runs[offset]
            lines.append(f"{offset:.4f} {figures['skew_ps']:.1f} {'pass' if not reasons else 'fail: ' + ', '.join(reasons)}")
        (self.folder / "steps.txt").write_text("\n".join(lines) + "\n")


def items_for(corners, kinds, folder):
    items = []
    for corner in corners:
        for kind in kinds:
            if kind == "RST_N":
                items += [Item(corner, kind, "rise", check, folder) for check in ("setup", "hold")]
                continue
            for edge in EDGES:
                items += [Item(corner, kind, edge, check, folder) for check in ("setup", "hold")]
    return items


def table(items):
    """Return the figures as a Markdown table, a row for each input, edge and corner."""
    rows = ["| Input | Edge | Corner | Setup (ps) | Hold (ps) | Setup bound by | Hold bound by |",
            "|---|---|---|---|---|---|---|"]
    grouped = {}
    for item in items:
        grouped.setdefault((item.kind, item.edge, item.corner), {})[item.check] = item
    for (kind, edge, corner), checks in grouped.items():
        cells = []
        for check in ("setup", "hold"):
            item = checks[check]
            cells.append(f"{item.result:.0f}" if item.result is not None else "error")
        bounds = [checks[check].bound if checks[check].result is not None else checks[check].error
                  for check in ("setup", "hold")]
        label = LABELS.get(kind, kind)
        rows.append(f"| {label} | {edge} | {corner} | {cells[0]} | {cells[1]} | {bounds[0]} | {bounds[1]} |")
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/setup_hold")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--kind", action="append", choices=list(KINDS))
    args = parser.parse_args()
    if shutil.which("signoff") is None:
        sys.exit("setup_hold: signoff is not on the path")

    # List the searches
    folder = Path(args.out)
    corners = args.corner or list(CORNERS)
    items = items_for(corners, args.kind or list(KINDS), folder)
    for item in items:
        item.folder.mkdir(parents=True, exist_ok=True)
    print(f"setup_hold: {len(items)} searches, {args.jobs} at once, at", flush=True)
    for corner in corners:
        print(f"setup_hold:   {corner} ({CORNERS[corner]})", flush=True)

    run_searches("setup_hold", items, args.jobs, folder, table)


def run_searches(name, items, jobs, folder, table, more=lambda: ""):
    """Run the searches, jobs at once and each one simulation at a time, then
    write and print their table with the run count and time; more() adds to
    that line. Exit with an error if any search ended without a figure."""
    start = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda item: item.run(), items))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = sum(len(item.runs) for item in items)
    text = table(items)
    summary = (f"{runs} runs, {time.time() - start:.0f} s of wall time, "
               f"{used.ru_utime + used.ru_stime:.0f} s of CPU time in the simulations{more()}")
    (folder / "table.md").write_text(text + "\n" + summary + "\n")
    print(text)
    print(f"{name}: {summary}")
    errors = [item for item in items if item.result is None]
    if errors:
        sys.exit(f"{name}: {len(errors)} searches ended without a figure")


if __name__ == "__main__":
    main()
