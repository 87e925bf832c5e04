"""Committed generated netlists and decks against their generators."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))

import make_benches  # noqa: E402
import make_core  # noqa: E402


def test_core_netlist_is_current():
    print("comparing cells/erdcell_core.sp with cells/make_core.py")
    assert (ROOT / "cells" / "erdcell_core.sp").read_text() == make_core.core()


@pytest.mark.parametrize("name", sorted(make_benches.DECKS))
def test_deck_is_current(name):
    print(f"comparing benches/{name} with benches/make_benches.py")
    assert (ROOT / "benches" / name).read_text() == make_benches.DECKS[name]()


def test_pattern_deck_covers_every_cycle():
    print("checking the pattern deck's stop time and clock")
    import pattern_sequence as sequence
    deck = make_benches.pattern()
    assert f"tran 0.1n {sequence.stop_ns():g}n 0 0.3n uic" in deck
    assert ".option klu" in deck
    clock = next(line for line in deck.splitlines() if line.startswith("VclkSRC"))
    assert clock.count("{vdd}") == 2 * len(sequence.cycles())


# Row-line load of one column, read from the cells and from the fixture's table

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def subcircuits(*names):
    """Return {name: (ports, [(instance, nodes, model, values)])} of the named cell files."""
    found = {}
    for name in names:
        lines = []
        for raw in (ROOT / "cells" / f"{name}.sp").read_text().splitlines():
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].upper() == "X":
                values = dict(word.split("=", 1) for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                found[current][1].append((words[0], plain[:-1], plain[-1].lower(), values))
    return found


def flatten(cells, name, mapping, devices, path=""):
    _, instances = cells[name]
    for instance, nodes, model, values in instances:
        local = [mapping.get(node, f"{path}{node}") for node in nodes]
        if model in cells:
            inner_ports = cells[model][0]
            flatten(cells, model, dict(zip(inner_ports, local)), devices, f"{path}{instance}.")
        else:
            devices.append((path + instance, local, model, values))
    return devices


def column_loads():
    """Return the gate area (um2) by line and kind, and the wire (fF) by line, of one column."""
    cells = subcircuits("erdcell_halfcell", "erdcell_bitcell", "erdcell_sense", "erdcell_column")
    ports = cells["erdcell_column"][0]
    devices = flatten(cells, "erdcell_column", {port: port for port in ports}, [])
    gates, wires = {}, {}
    for _, nodes, model, values in devices:
        if model.startswith("sg13_lv_"):
            key = (nodes[1], model[len("sg13_lv_"):])
            area = number(values["w"]) * number(values["l"]) * 1e12
            gates[key] = gates.get(key, 0.0) + area
            if nodes[0] == "XSA.REF" and nodes[1] == "VSS":
                wires["XSA.REF dummy width"] = number(values["w"]) * 1e6
        elif model == "cparasitic":
            wires[nodes[0]] = wires.get(nodes[0], 0.0) + number(values["c"]) * 1e15
    return gates, wires


def fixture_loads():
    table = make_benches.COLUMN_LOAD
    lines = {"read_port": "RWL0", "write_pass": "WWL0", "tail_upper": "SAE", "tail_lower": "SAE",
             "reset_outputs": "SAE", "reset_pair": "SAE", "precharge": "PCH_N",
             "reference_switch": "PCH_N", "bitline_input": "RBL", "reference_input": "XSA.REF"}
    gates = {}
    for part, line in lines.items():
        _, kind, width, length, _ = table[part]
        gates[(line, kind)] = gates.get((line, kind), 0.0) + width * length
    return gates


def test_row_load_follows_the_column():
    print("comparing the row-line load fixture with erdcell_column's devices and wires")
    gates, wires = column_loads()
    expected = fixture_loads()
    for key, area in expected.items():
        assert gates.get(key, 0.0) == pytest.approx(area, rel=1e-6), key
    for line in ("RWL0", "WWL0", "SAE", "PCH_N"):
        on_line = {key: area for key, area in gates.items() if key[0] == line}
        assert set(on_line) <= set(expected), f"a gate on {line} is missing from the fixture: {on_line}"
    # the drawn column's extraction holds its wires, not the schematic
    for line in ("RWL0", "WWL0", "SAE", "PCH_N", "VREF", "RBL", "XSA.REF"):
        assert line not in wires, f"the schematic column holds a wire on {line}"
    assert wires["XSA.REF dummy width"] == pytest.approx(make_benches.COLUMN_LOAD["dummy_drains"][2])


def test_row_load_count_is_the_columns_left_out():
    print("checking that readsignal and offset hang the load of every column they leave out")
    readsignal = make_benches.readsignal()
    assert "erdcell_wordload columns=14 zeros=7" in readsignal
    assert "erdcell_senseload columns=14\n" in readsignal
    assert readsignal.count("erdcell_column") == 2
    assert "erdcell_driverload columns=14\n" in readsignal
    assert readsignal.count("erdcell_writedriver") == 2
    offset = (ROOT / "benches" / "offset.sp").read_text()
    assert "erdcell_senseload columns=15\n" in offset
    assert "erdcell_driverload columns=16\n" in offset
    assert offset.count("erdcell_column") == 1


def test_driver_load_follows_the_write_driver():
    print("comparing the HOLD and WR_EN load with erdcell_writedriver's gates")
    cells = subcircuits("erdcell_writedriver")
    expected = {}
    for _, nodes, model, values in cells["erdcell_writedriver"][1]:
        if model.startswith("sg13_lv_") and nodes[1] in ("HOLD", "WR_EN"):
            key = (nodes[1], model[len("sg13_lv_"):], number(values["l"]) * 1e6)
            expected[key] = expected.get(key, 0.0) + number(values["w"]) * 1e6
    gates, wires = make_benches.driver_gates()
    assert set(gates) == set(expected)
    for key, width in expected.items():
        assert gates[key] == pytest.approx(width), key
    assert set(wires) == {"HOLD", "WR_EN"}


def test_readsignal_keeps_the_cores_own_loads():
    print("checking that readsignal carries every wire and capacitor of erdcell_core outside its blocks")
    core = [line for line in make_core.core().splitlines()
            if line.startswith("X") and ("cparasitic" in line or "cap_cmim" in line)]
    loads = make_benches.core_loads()
    assert len(loads) == len(core) > 0
    readsignal = make_benches.readsignal()
    for line in loads:
        assert line in readsignal
    assert "Xvrefc vref 0 cap_cmim" in readsignal


def test_offset_keeps_the_cores_sense_line_wires():
    print("checking the offset bench's SAEN, PCH_N and VREF wires against erdcell_core")
    core = {line.split()[1]: line.split()[-1] for line in make_core.core().splitlines()
            if line.startswith("XC") and "cparasitic" in line}
    offset = (ROOT / "benches" / "offset.sp").read_text()
    for net, bench in [("SAEN", "saen"), ("PCH_N", "pch_n"), ("VREF", "vref")]:
        if net in core:
            assert f" {bench} vss cparasitic {core[net]}" in offset, net
        else:
            assert f" {bench} vss cparasitic" not in offset, net
