#!/usr/bin/env python3
"""Drawn column's wire capacitance by row line"""

import sys
from pathlib import Path

# Nets of the extracted column that the row-line load fixture keeps, by its own names
FIXTURE_NODES = {"xsa_x1": "X", "xsa_x2": "X", "xsa_tail": "TAIL", "xsa_t1": "T1",
                 "xsa_ref": "REF", "rbl": "RBL", "VREF": "VREF", "PCH_N": "PCH_N"}

# Couplings each line keeps as couplings; everything else on it goes to VSS
KEPT = {"SAE": ("X", "TAIL", "T1"), "PCH_N": ("VREF", "REF", "RBL")}

# A coupling kept between two lines is counted once, on the first; a line
# that moves alone sees every other coupling as load to VSS
LINES = ("RWL0", "WWL0", "SAEN", "sae", "PCH_N", "VREF", "rbl", "xsa_ref")
TABLE_NAME = {"RWL0": "RWL", "WWL0": "WWL", "sae": "SAE", "rbl": "RBL", "xsa_ref": "REF"}


def capacitor_fields(line):
    """Return the words of a C element's line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("C"):
        return None
    if len(words) < 4:
        raise ValueError(f"unparsed capacitor line: {line!r}")
    return words


def capacitors(text):
    """Return {(net, net): fF} of the C lines of an extracted netlist."""
    found = {}
    for line in text.splitlines():
        words = capacitor_fields(line)
        if words:
            pair = tuple(sorted(words[1:3]))
            found[pair] = found.get(pair, 0.0) + float(words[3]) * 1e15
    if not found:
        raise ValueError("no capacitor in the extracted netlist")
    return found


def wire_table(text):
    """Return the fixture's wire table (fF) of one column from its extracted netlist."""
    caps = capacitors(text)
    table = {}
    kept = set()
    found = set()
    for line in LINES:
        name = TABLE_NAME.get(line, line)
        for pair, value in caps.items():
            if line not in pair or pair in kept:
                continue
            other = pair[0] if pair[1] == line else pair[1]
            node = FIXTURE_NODES.get(other, "VSS")
            if node in KEPT.get(name, ()):
                kept.add(pair)
            else:
                node = "VSS"
            key = name if name in ("RWL", "WWL") else (name, node)
            table[key] = table.get(key, 0.0) + value
            found.add(name)
    missing = [TABLE_NAME.get(line, line) for line in LINES if TABLE_NAME.get(line, line) not in found]
    if missing:
        raise ValueError(f"no wire on {', '.join(missing)} in the extracted netlist")
    return {key: round(value, 2) for key, value in table.items()}


def node_total(text, net):
    """Return the whole extracted capacitance (fF) on one net, to every other net."""
    total = sum(value for pair, value in capacitors(text).items() if net in pair and pair[0] != pair[1])
    if total == 0.0:
        raise ValueError(f"no capacitor on {net} in the extracted netlist")
    return total


def main(path):
    print(f"summing the wires of {path}")
    text = Path(path).read_text()
    for key, value in wire_table(text).items():
        print(f"    {key!r}: {value},")
    rbl, ref = node_total(text, "rbl"), node_total(text, "xsa_ref")
    print(f"RBL {rbl:.2f} fF, REF {ref:.2f} fF, REF {100 * (ref - rbl) / rbl:+.1f} % against RBL")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/erdcell_column.spice")
