#!/usr/bin/env python3
# Control latch netlist to SPICE

import argparse
import json
import os
import sys
from pathlib import Path

TOP = "erdcell_ctrl"

# Subcircuit ports in order: Yosys port, SPICE name, direction, width.
# A bus becomes one SPICE port per bit, bit 0 first.
INTERFACE = [
    ("hold", "HOLD", "input", 1),
    ("rst_n", "RST_N", "input", 1),
    ("ce", "CE", "input", 1),
    ("we", "WE", "input", 1),
    ("a", "A", "input", 4),
    ("addr", "ADDR", "output", 4),
    ("read", "READ", "output", 1),
    ("write", "WRITE", "output", 1),
]
SUPPLIES = ("VDD", "VSS")
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise NetlistError(f"no .subckt line in the kit SPICE {path}")
    return ports


def load_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' object, so it is no Yosys JSON netlist")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' object")
    return module


def port_nets(module):
    """Map each port bit to its SPICE port name and check the interface."""
    names = {}
    order = []
    inputs = set()
    outputs = set()
    ports = module["ports"]

    extra = sorted(set(ports) - {entry[0] for entry in INTERFACE})
    if extra:
        raise NetlistError(f"unexpected ports in {TOP}: {', '.join(extra)}")

    for port, spice, direction, width in INTERFACE:
        if port not in ports:
            raise NetlistError(f"port {port} is missing from {TOP}")
        entry = ports[port]
        bits = entry.get("bits")
        if entry.get("direction") != direction:
            raise NetlistError(f"port {port} is {entry.get('direction')}, expected {direction}")
        if not isinstance(bits, list) or len(bits) != width:
            found = len(bits) if isinstance(bits, list) else "no"
            raise NetlistError(f"port {port} has {found} bits, expected {width}")
        if entry.get("offset", 0) != 0 or entry.get("upto", 0) != 0:
            raise NetlistError(f"port {port} is not declared as [{width - 1}:0]")

        for index, bit in enumerate(bits):
            label = spice if width == 1 else f"{spice}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {label} is the constant {bit!r}, so a tie cell is missing")
            if bit in names:
                raise NetlistError(
                    f"ports {names[bit]} and {label} share one net, so a buffer is missing")
            names[bit] = label
            order.append(label)
            (inputs if direction == "input" else outputs).add(bit)

    return names, order, inputs, outputs


def instance_lines(module, kit_ports, port_names, inputs, outputs):
    cells = module["cells"]
    drivers = {bit: port_names[bit] for bit in inputs}
    loads = []
    placed = []

    # Check each cell against the kit
    for name, cell in cells.items():
        kind = cell.get("type") if isinstance(cell, dict) else None
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} is of type {kind}, which the kit SPICE does not contain")
        connections = cell.get("connections")
        directions = cell.get("port_directions")
        if not isinstance(connections, dict) or not isinstance(directions, dict):
            raise NetlistError(f"cell {name} ({kind}) lacks connections or port directions")

        pins = [pin for pin in kit_ports[kind] if pin not in SUPPLIES]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) has pins the kit lacks: {', '.join(unknown)}")

        nets = {}
        for pin in pins:
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(
                    f"pin {pin} of cell {name} ({kind}) is tied to {bit!r}, so a tie cell is missing")
            direction = directions.get(pin)
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(
                        f"net of pin {pin} of cell {name} ({kind}) is also driven by {drivers[bit]}")
                drivers[bit] = f"{name}.{pin}"
            elif direction == "input":
                loads.append((bit, f"pin {pin} of cell {name} ({kind})"))
            else:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) has direction {direction!r}")
            nets[pin] = bit
        placed.append((kind, nets))

    # Check that every load and output port has a driver
    for bit, where in loads:
        if bit not in drivers:
            raise NetlistError(f"{where} is on a net that nothing drives")
    for bit in sorted(outputs):
        if bit not in drivers or bit in inputs:
            raise NetlistError(f"output port {port_names[bit]} is not driven by a cell")

    # Write one instance per cell in kit port order
    lines = []
    for number, (kind, nets) in enumerate(placed, start=1):
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            else:
                nodes.append(port_names.get(nets[pin], f"n{nets[pin]}"))
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    return lines


def wrap(words, width=78):
    lines = [""]
    for word in words:
        if lines[-1] and len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] = f"{lines[-1]} {word}" if lines[-1] else word
    return lines


def convert(json_path, spice_path, kit_path):
    kit_ports = read_kit_ports(kit_path)
    module = load_module(json_path, TOP)
    port_names, order, inputs, outputs = port_nets(module)
    instances = instance_lines(module, kit_ports, port_names, inputs, outputs)

    text = [f"* Generated by rtl/netlist_spice.py from the synthesised netlist {json_path}"]
    text += wrap([".subckt", TOP] + order + list(SUPPLIES))
    text += instances
    text += [f".ends {TOP}", ""]
    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text("\n".join(text))
    return len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the control latch netlist as a SPICE subcircuit.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--kit-spice", help=f"kit standard cell SPICE (default: $PDK_ROOT/{KIT_SPICE})")
    options = parser.parse_args(argv)

    kit_path = options.kit_spice
    if kit_path is None:
        if not os.environ.get("PDK_ROOT"):
            print("netlist_spice: error: PDK_ROOT is not set and --kit-spice is not given", file=sys.stderr)
            return 1
        kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    print(f"netlist_spice: reading {options.json}")
    try:
        count = convert(options.json, options.spice, kit_path)
    except NetlistError as error:
        # Remove a stale netlist so that nothing simulates it by mistake
        if os.path.exists(options.spice):
            os.remove(options.spice)
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"netlist_spice: wrote {count} instances to {options.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
