#!/usr/bin/env python3
"""Datasheet plots from the benches' runs"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hold import read_curve  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
CORNER_VDD = {"tt": 1.2, "ss_cold": 1.0, "sf_hot": 1.0, "fs_cold": 1.0, "ff_hot": 1.32}
CORNER_TEMP = {"tt": 27.0, "ss_cold": -40.0, "sf_hot": 125.0, "fs_cold": -40.0, "ff_hot": 125.0}


class PlotError(RuntimeError):
    pass


def figures(path):
    found = {}
    for match in FIGURE.finditer(path.read_text(errors="replace")):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return found


def where(name):
    """Return the corner and the settings (vdd, temp, sample) of a run folder's name."""
    corner = next((corner for corner in CORNER_VDD if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise PlotError(f"unparsed run folder {name}")
    words = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(words) % 2:
        raise PlotError(f"unparsed run folder {name}")
    try:
        settings = {key: float(value) for key, value in zip(words[::2], words[1::2])}
    except ValueError:
        raise PlotError(f"unparsed run folder {name}") from None
    return corner, settings


def runs(folder, bench, log):
    """Return [(corner, vdd, temp, sample, figures)] of each run of bench under folder."""
    found = []
    for path in sorted(folder.glob(f"**/spec/{bench}/*/{log}")):
        corner, settings = where(path.parent.name)
        vdd = settings.get("vdd", CORNER_VDD[corner])
        temp = settings.get("temp", CORNER_TEMP[corner])
        sample = int(settings.get("sample", 0))
        found.append((corner, vdd, temp, sample, figures(path)))
    if not found:
        raise PlotError(f"no {bench} run under {folder}")
    return found


def small_figure():
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def access_plot(folder, out):
    """Access time of the model and the transistor read against supply, one line per temperature."""
    points = [(vdd, temp, found) for _, vdd, temp, _, found in runs(folder, "model", "command.log")]
    figure, axes = small_figure()
    for index, temp in enumerate(sorted({temp for _, temp, _ in points})):
        chosen = sorted((vdd, found) for vdd, t, found in points if t == temp)
        if any("access_ns" not in found or "reference_ns" not in found for _, found in chosen):
            raise PlotError(f"a model run at {temp:g} C printed no access time")
        colour = f"C{index}"
        axes.plot([vdd for vdd, _ in chosen], [found["reference_ns"] for _, found in chosen], "o-",
                  color=colour, label=f"{temp:g} C, transistors")
        axes.plot([vdd for vdd, _ in chosen], [found["access_ns"] for _, found in chosen], "x--",
                  color=colour, label=f"{temp:g} C, model")
    axes.axhline(5.0, color="k", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("access time (ns)")
    axes.set_title("Access time, typical process", fontsize=10)
    axes.legend(fontsize=6)
    save(figure, out / "access.png")


def samples_plot(folder, out):
    """Read signal and offset of each mismatch sample at ff_hot."""
    figure, axes = small_figure()
    for bench, name, marker in (("readsignal", "signal_mv", "o"), ("offset", "offset_mv", "x")):
        for index, vdd in enumerate((1.0, 1.32)):
            chosen = sorted((sample, found[name]) for corner, v, _, sample, found in runs(folder, bench, "run.log")
                            if corner == "ff_hot" and v == vdd and sample > 0 and name in found)
            if not chosen:
                raise PlotError(f"no {bench} samples at ff_hot, {vdd:g} V")
            label = "read signal" if bench == "readsignal" else "|offset|"
            axes.plot([sample for sample, _ in chosen], [abs(value) for _, value in chosen], marker,
                      color=f"C{index}", label=f"{label}, {vdd:g} V", markersize=4)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("mV")
    axes.set_title("Read signal and offset, ff, 125 C", fontsize=10)
    axes.legend(fontsize=6)
    save(figure, out / "samples.png")


def butterfly_plot(folder, out):
    """Both half-cells' transfer curves of the nominal hold bench."""
    folders = sorted(path.parent for path in folder.glob("**/spec/hold/*/hold_q.txt"))
    if not folders:
        raise PlotError(f"no hold run under {folder}")
    q_in, q_out = read_curve(folders[0] / "hold_q.txt")
    qb_in, qb_out = read_curve(folders[0] / "hold_qb.txt")
    figure, axes = small_figure()
    axes.plot(q_in, q_out, label="Q half-cell")
    axes.plot(qb_out, qb_in, label="QB half-cell")
    axes.set_aspect("equal")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title("Hold butterfly, typical, 1.0 V", fontsize=10)
    axes.legend(fontsize=6)
    save(figure, out / "butterfly.png")


def leak_plot(folder, out):
    """Idle current a bit against temperature."""
    points = sorted((temp, found) for _, _, temp, _, found in runs(folder, "leak", "run.log"))
    if any("per_bit_na" not in found for _, found in points):
        raise PlotError("a leak run printed no per_bit_na")
    figure, axes = small_figure()
    axes.semilogy([temp for temp, _ in points], [found["per_bit_na"] for _, found in points], "o-",
                  label="all pins")
    if all("cell_na" in found for _, found in points):
        axes.semilogy([temp for temp, _ in points], [found["cell_na"] for _, found in points], "x--",
                      label="cells (VDDA)")
    axes.axhline(10.0, color="k", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("idle current a bit (nA)")
    axes.set_title("Idle current, ff, 1.32 V", fontsize=10)
    axes.legend(fontsize=6)
    save(figure, out / "idle.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", type=Path, help="folder of the plot runs (access, hold, leak)")
    parser.add_argument("signoff", type=Path, help="folder of a signoff run with the mismatch samples")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    try:
        access_plot(args.plots / "access", args.out)
        samples_plot(args.signoff, args.out)
        butterfly_plot(args.plots / "hold", args.out)
        leak_plot(args.plots / "leak", args.out)
    except (PlotError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
