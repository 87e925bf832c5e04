#!/usr/bin/env python3
"""Control logic benches in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
MODEL = [ROOT / "rtl" / "erdcell_model.sv", ROOT / "rtl" / "erdcell_ctrl.sv"]

# bench name: top module, source, figure
BENCHES = {
    "logic": ("logic_bench", HERE / "logic_bench.sv", "failures"),
    "reset": ("reset_test", HERE / "reset.sv", "unknown_outputs"),
}

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


class BenchError(RuntimeError):
    pass


def result(text, bench, figure):
    """Return the count that a finished run printed as its figure."""
    if not re.search(rf"^{bench}: done\b", text, re.MULTILINE):
        raise BenchError(f"the {bench} bench did not finish")
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        if match.group(1) != figure:
            raise BenchError(f"unexpected figure line: {line.strip()!r}")
        if not re.fullmatch(r"\d+", match.group(2).strip()):
            raise BenchError(f"unparsed figure line: {line.strip()!r}")
        values.append(int(match.group(2)))
    if not values:
        raise BenchError(f"the {bench} bench printed no {figure}")
    if len(values) > 1:
        raise BenchError(f"the {bench} bench printed {figure} {len(values)} times")
    return values[0]


def simulate(bench, folder, plusargs):
    """Compile and run one bench in folder, echo its progress, and return its output."""
    top, source, figure = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{top}.vvp"

    print(f"{bench}: compiling {source.name} with the model and the control RTL", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)]
                              + [str(path) for path in MODEL + [source]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog stopped with code {compiled.returncode}: {compiled.stderr.strip()}")

    # Echo the bench's own lines but not its figure, which is printed once at the end
    print(f"{bench}: running {binary.name} in {folder}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(binary)] + plusargs, cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            lines.append(line)
            if not FIGURE_LINE.match(line.strip()):
                print(line, end="", flush=True)
    text = "".join(lines)
    (folder / f"{bench}.log").write_text(text)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with code {run.returncode}")
    return text


def main(arguments):
    bench = "logic"
    if arguments and not arguments[0].startswith("+"):
        bench = arguments.pop(0)
    if bench not in BENCHES or any(not argument.startswith("+") for argument in arguments):
        print(f"usage: logic.py [{'|'.join(BENCHES)}] [+seed=N] [+cycles=N]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench)
    figure = BENCHES[bench][2]

    try:
        count = result(simulate(bench, folder, arguments), bench, figure)
    except (BenchError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
