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

# Amplifier inputs and the nets they are compared against, by extracted name
INPUTS = {"RBL": "rbl", "REF": "xsa_ref"}
NEIGHBOURS = {"PCH_N": "PCH_N", "sae": "SAE", "SAEN": "SAEN", "xsa_x1": "X1", "xsa_x2": "X2",
              "xsa_tail": "TAIL", "xsa_t1": "T1", "xsa_out1": "OUT1", "xsa_out2": "OUT2",
              "WBL": "WBL", "WBLB": "WBLB", "VREF": "VREF", "VSS": "VSS", "VDD": "VDD", "VDDA": "VDDA"}
ROW_NAMES = ("PCH_N", "SAE", "SAEN", "X1", "X2", "TAIL", "T1", "OUT1", "OUT2", "RWL", "WWL", "WBL", "WBLB",
             "VREF", "VSS", "VDD", "VDDA", "cells", "other")
INTERNAL = {"X1": "xsa_x1", "X2": "xsa_x2", "OUT1": "xsa_out1", "OUT2": "xsa_out2", "SAE": "sae"}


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


def neighbour_name(net):
    """Return the coupling table's row for an extracted net."""
    if net in NEIGHBOURS:
        return NEIGHBOURS[net]
    for line in ("RWL", "WWL"):
        if net.startswith(line) and net[len(line):].isdigit():
            return line
    if net.startswith("xb") and "_" in net:
        return "cells"
    return "other"


def coupling_table(text):
    """Return {row: {"RBL": fF, "REF": fF}} of what each input couples to, with their totals."""
    caps = capacitors(text)
    table = {row: {name: 0.0 for name in INPUTS} for row in ROW_NAMES}

    # sort each input's couplings into rows
    for name, net in INPUTS.items():
        seen = False
        for pair, value in caps.items():
            if net not in pair or pair[0] == pair[1]:
                continue
            other = pair[0] if pair[1] == net else pair[1]
            row = "REF" if other == INPUTS["REF"] else "RBL" if other == INPUTS["RBL"] else neighbour_name(other)
            table.setdefault(row, {key: 0.0 for key in INPUTS})[name] += value
            seen = True
        if not seen:
            raise ValueError(f"no capacitor on {name} ({net}) in the extracted netlist")

    table["total"] = {name: node_total(text, net) for name, net in INPUTS.items()}
    return table


def internal_wires(text):
    """Return the whole extracted capacitance (fF) of X1, X2, OUT1, OUT2 and SAE."""
    return {name: node_total(text, net) for name, net in INTERNAL.items()}


def print_couplings(text):
    table = coupling_table(text)
    print(f"{'Net':8} {'RBL fF':>8} {'REF fF':>8}")
    for row, values in table.items():
        print(f"{row:8} {values['RBL']:8.3f} {values['REF']:8.3f}")
    for name, value in internal_wires(text).items():
        print(f"wire on {name}: {value:.2f} fF")
    print(f"whole column: {sum(capacitors(text).values()):.2f} fF")


def main(path, couplings=False):
    print(f"summing the wires of {path}")
    text = Path(path).read_text()
    for key, value in wire_table(text).items():
        print(f"    {key!r}: {value},")
    rbl, ref = node_total(text, "rbl"), node_total(text, "xsa_ref")
    print(f"RBL {rbl:.2f} fF, REF {ref:.2f} fF, REF {100 * (ref - rbl) / rbl:+.1f} % against RBL")
    if couplings:
        print_couplings(text)


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--couplings"]
    main(arguments[0] if arguments else "build/extracted/erdcell_column.spice", "--couplings" in sys.argv)
