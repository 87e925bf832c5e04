#!/usr/bin/env python3
"""Extracted netlist with its wire capacitors scaled"""

import sys
from pathlib import Path

from column_wires import capacitor_fields


def scale(text, factor):
    """Return the netlist with every C element's value multiplied by factor."""
    lines, count = [], 0
    for line in text.splitlines():
        words = capacitor_fields(line)
        if words:
            words[3] = f"{float(words[3]) * factor:.6g}"
            line = " ".join(words)
            count += 1
        lines.append(line)
    if not count:
        raise ValueError("no capacitor in the extracted netlist")
    return "\n".join(lines) + "\n", count


def main(source, target, factor):
    text, count = scale(Path(source).read_text(), float(factor))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"scaled {count} capacitors of {source} by {factor}, written {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: scale_caps.py EXTRACTED.spice OUTPUT.spice FACTOR")
    main(*sys.argv[1:])
