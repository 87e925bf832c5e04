"""Wire capacitors of an extracted netlist scaled for a passive corner."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import scale_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "column_wires_small.spice"


def test_every_capacitor_is_scaled():
    print(f"scaling the capacitors of {CASE.name} by 1.1")
    text, count = scale_caps.scale(CASE.read_text(), 1.1)
    assert count == 21
    lines = text.splitlines()
    assert "Cw0 RWL0 VSS 1.1e-15" in lines
    assert "Cw17 xsa_ref VSS 1.32e-14" in lines
    assert any(line.startswith("X0 rbl RWL0") and "w=0.3u" in line for line in lines)


def test_garbled_line_fails():
    print("scaling a capacitor line with no value")
    with pytest.raises(ValueError, match="unparsed"):
        scale_caps.scale("Cw0 RWL0 VSS\n", 1.1)


def test_no_capacitor_fails():
    print("scaling a netlist with no capacitor")
    with pytest.raises(ValueError, match="no capacitor"):
        scale_caps.scale("X0 a b c d sg13_lv_nmos w=1u l=0.13u\n", 1.1)
