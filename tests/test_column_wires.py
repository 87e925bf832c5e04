"""Wire table of the row-line load fixture against the drawn column's extraction."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import column_wires  # noqa: E402
import make_benches  # noqa: E402

CASE = ROOT / "tests" / "cases" / "column_wires_small.spice"


def test_small_case_sums_each_line():
    print(f"summing the wires of {CASE.name}")
    table = column_wires.wire_table(CASE.read_text())
    assert table["RWL"] == pytest.approx(1.75)
    assert table["WWL"] == pytest.approx(2.25)
    assert table[("SAE", "X")] == pytest.approx(2.0)
    assert table[("SAE", "TAIL")] == pytest.approx(0.5)
    assert table[("SAE", "T1")] == pytest.approx(0.25)
    assert table[("SAE", "VSS")] == pytest.approx(4.5)
    assert table[("SAEN", "VSS")] == pytest.approx(2.0)
    assert table[("PCH_N", "VREF")] == pytest.approx(2.0)
    assert table[("PCH_N", "RBL")] == pytest.approx(1.0)
    assert table[("PCH_N", "REF")] == pytest.approx(1.0)
    assert table[("PCH_N", "VSS")] == pytest.approx(0.5)


def test_kept_coupling_is_counted_once():
    print("checking that PCH_N's couplings are not lumped again on VREF, RBL and REF")
    table = column_wires.wire_table(CASE.read_text())
    assert table[("VREF", "VSS")] == pytest.approx(2.0)
    assert table[("RBL", "VSS")] == pytest.approx(10.75)
    assert table[("REF", "VSS")] == pytest.approx(12.5)


def test_node_total_sums_every_coupling():
    print("summing everything on RBL and REF")
    text = CASE.read_text()
    assert column_wires.node_total(text, "rbl") == pytest.approx(11.75)
    assert column_wires.node_total(text, "xsa_ref") == pytest.approx(13.5)
    with pytest.raises(ValueError, match="xsa_out2"):
        column_wires.node_total(text, "xsa_out2")


def test_garbled_line_fails():
    print("feeding a capacitor line with no value")
    text = CASE.read_text().replace("Cw4 sae VSS 3.0e-15", "Cw4 sae VSS")
    with pytest.raises(ValueError, match="unparsed"):
        column_wires.wire_table(text)


def test_missing_line_fails():
    print("feeding a netlist with no wire on SAE")
    text = "\n".join(line for line in CASE.read_text().splitlines() if " sae " not in f" {line} ")
    with pytest.raises(ValueError, match="SAE"):
        column_wires.wire_table(text)


def test_no_capacitor_fails():
    print("feeding a netlist with no capacitor")
    with pytest.raises(ValueError, match="no capacitor"):
        column_wires.wire_table("* empty\n.subckt erdcell_column Q\n.ends\n")


def test_fixture_follows_the_drawn_column(tmp_path):
    gds = ROOT / "build" / "gds" / "erdcell_column.gds"
    assert gds.exists(), "no drawn column: run make gds"
    assert shutil.which("signoff"), "signoff is not installed"
    print("extracting the drawn column and comparing its wires with the fixture's table")
    subprocess.run(["signoff", "extract", "signoff/column.toml", "erdcell_column", "-j", "1",
                    "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "run")],
                   cwd=ROOT, check=True)
    text = (tmp_path / "extracted" / "erdcell_column.spice").read_text()
    table = column_wires.wire_table(text)
    assert set(table) == set(make_benches.COLUMN_WIRE_FF)
    for key, value in table.items():
        assert make_benches.COLUMN_WIRE_FF[key] == pytest.approx(value, abs=0.02), key


def test_reference_node_matches_the_bitline(tmp_path):
    gds = ROOT / "build" / "gds" / "erdcell_column.gds"
    assert gds.exists(), "no drawn column: run make gds"
    print("extracting the drawn column and comparing REF's capacitance with RBL's")
    subprocess.run(["signoff", "extract", "signoff/column.toml", "erdcell_column", "-j", "1",
                    "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "run")],
                   cwd=ROOT, check=True)
    text = (tmp_path / "extracted" / "erdcell_column.spice").read_text()
    rbl, ref = column_wires.node_total(text, "rbl"), column_wires.node_total(text, "xsa_ref")
    print(f"RBL {rbl:.2f} fF, REF {ref:.2f} fF")
    assert abs(ref - rbl) <= 0.05 * rbl


def test_coupling_table_sorts_each_input():
    print(f"sorting what RBL and REF couple to in {CASE.name}")
    table = column_wires.coupling_table(CASE.read_text())
    assert table["PCH_N"]["RBL"] == pytest.approx(1.0)
    assert table["PCH_N"]["REF"] == pytest.approx(1.0)
    assert table["SAE"]["RBL"] == pytest.approx(0.25)
    assert table["SAE"]["REF"] == pytest.approx(0.0)
    assert table["VSS"]["RBL"] == pytest.approx(10.0)
    assert table["VSS"]["REF"] == pytest.approx(12.0)
    assert table["REF"]["RBL"] == pytest.approx(0.5)
    assert table["RBL"]["REF"] == pytest.approx(0.5)
    assert table["total"]["RBL"] == pytest.approx(11.75)
    assert table["total"]["REF"] == pytest.approx(13.5)


def test_coupling_table_sums_row_lines_in_either_order():
    print("summing RBL's row-line couplings written with the nets in both orders")
    text = "\n".join(["C1 RWL3 rbl 2e-16", "C2 rbl RWL12 1e-16", "C3 xsa_x1 xsa_ref 4e-16",
                      "C4 xsa_ref xsa_x2 1e-16", "C5 xb3_qb rbl 3e-16"])
    table = column_wires.coupling_table(text)
    assert table["RWL"]["RBL"] == pytest.approx(0.3)
    assert table["RWL"]["REF"] == pytest.approx(0.0)
    assert table["X1"]["REF"] == pytest.approx(0.4)
    assert table["X2"]["REF"] == pytest.approx(0.1)
    assert table["cells"]["RBL"] == pytest.approx(0.3)


def test_coupling_table_without_reference_fails():
    print("feeding a netlist with nothing on REF")
    text = "\n".join(line for line in CASE.read_text().splitlines() if "xsa_ref" not in line)
    with pytest.raises(ValueError, match="REF"):
        column_wires.coupling_table(text)


def test_internal_wires_need_every_node():
    print("summing the wire on X1, X2, OUT1, OUT2 and SAE")
    text = CASE.read_text() + "\nCw30 xsa_out2 VSS 0.5e-15\n"
    wires = column_wires.internal_wires(text)
    assert wires["X1"] == pytest.approx(1.0)
    assert wires["X2"] == pytest.approx(1.0)
    assert wires["OUT1"] == pytest.approx(0.75)
    assert wires["OUT2"] == pytest.approx(0.5)
    assert wires["SAE"] == pytest.approx(7.25)
    with pytest.raises(ValueError, match="xsa_out2"):
        column_wires.internal_wires(CASE.read_text())
