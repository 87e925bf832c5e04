"""Leak bench measure against resistor stubs."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import make_benches  # noqa: E402

BITS = 100


def run_stub(tmp_path, currents, drop=None):
    """Run the leak measure on resistor loads; currents maps case to (VDD, VDDA, VREF) in amperes."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    lines = ["leak measure stub", ".param vdd=1.2"]
    for suffix, (vdd, vdda, vref) in currents.items():
        lines += [f".param {suffix}_vdd={vdd} {suffix}_vdda={vdda} {suffix}_vref={vref}"]
        lines += [line for line in make_benches.leak_supplies(suffix) if line.split()[0] != drop]
    lines += [f".include {CASES / 'leak_stub.sp'}", ".control", "tran 1n 20n"]
    lines += make_benches.leak_measure(BITS, 10, 20) + [".endc", ".end"]
    deck = tmp_path / "stub.sp"
    deck.write_text("\n".join(lines) + "\n")
    print("running ngspice on", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return figures


@pytest.mark.parametrize("worse, better", [("zeros", "board"), ("board", "zeros")])
def test_worse_case_is_reported(tmp_path, worse, better):
    figures = run_stub(tmp_path, {worse: (2e-6, 0.5e-6, 0.1e-6), better: (1e-6, 0.8e-6, 0.2e-6)})
    assert figures["per_bit_na"] == pytest.approx(26, rel=1e-3)
    assert figures["periphery_na"] == pytest.approx(20, rel=1e-3)
    assert figures["cell_na"] == pytest.approx(5, rel=1e-3)
    assert figures["vref_na"] == pytest.approx(1, rel=1e-3)
    assert figures[f"total_{better}_na"] == pytest.approx(20, rel=1e-3)


def test_missing_source_prints_no_figure(tmp_path):
    figures = run_stub(tmp_path, {"zeros": (2e-6, 0.5e-6, 0.1e-6), "board": (1e-6, 0.8e-6, 0.2e-6)},
                       drop="VVREFboard")
    assert "per_bit_na" not in figures


def test_deck_counts_every_pin_of_both_macros():
    print("checking the leak deck's sources and stored states")
    deck = make_benches.leak()
    for suffix in ("zeros", "board"):
        assert f"Xdut{suffix} " in deck
        for source in ("vdd", "vdda", "vref"):
            assert f"i(v{source}{suffix})" in deck
    assert "v(xdutzeros.xcore.xcol3.xb2_qb)={vdd}" in deck
    assert "v(xdutboard.xcore.xcol0.xb0_q)={vdd}" in deck
    assert "v(xdutboard.xcore.xcol0.xb1_qb)={vdd}" in deck
    assert "VclkSRC clk_src 0 0" in deck
    assert "VceSRC ce_src 0 0" in deck
