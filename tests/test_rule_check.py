"""Rule check tests"""

import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rule_check.py")
GARBLED = os.path.join(ROOT, "tests", "cases", "rule_check_garbled.gds")

ACTIVE, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


def distances(output, rule):
    found = []
    for line in output.splitlines():
        if line.startswith(rule + " at"):
            number = re.search(r"(?:space|Activ) ([0-9.]+) um", line)
            found.append(float(number.group(1)))
    return sorted(found)


def tie(x, y):
    return [(ACTIVE, (x, y, x + 1.0, y + 0.3)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 0.4))]


# LU.b

def test_latchup_near_tie_passes(tmp_path):
    path = write(tmp_path / "near.gds", tie(0, 0) + [(ACTIVE, (10.0, 0.0, 11.0, 0.3))])
    code, output = run(path)
    assert code == 0 and "rule_check: PASS" in output


def test_latchup_far_n_active_is_found_with_its_distance(tmp_path):
    # farthest corner of the N+ strip: 25 um east and 0.3 um up from the tie's corner (x 1.0, y 0.3)
    path = write(tmp_path / "far.gds", tie(0, 0) + [(ACTIVE, (25.0, 0.0, 26.0, 0.3))])
    code, output = run(path)
    assert code == 1
    assert distances(output, "LU.b") == pytest.approx([25.0], abs=0.01)


def test_latchup_reports_each_break_in_either_order(tmp_path):
    near_first = tie(0, 0) + [(ACTIVE, (22.0, 0.0, 23.0, 0.3)), (ACTIVE, (30.0, 0.0, 31.0, 0.3))]
    far_first = tie(0, 0) + [(ACTIVE, (30.0, 0.0, 31.0, 0.3)), (ACTIVE, (22.0, 0.0, 23.0, 0.3))]
    for name, shapes in (("a.gds", near_first), ("b.gds", far_first)):
        code, output = run(write(tmp_path / name, shapes))
        assert code == 1
        assert distances(output, "LU.b") == pytest.approx([22.0, 30.0], abs=0.01)


def test_latchup_ignores_n_active_in_a_well(tmp_path):
    shapes = tie(0, 0) + [(ACTIVE, (40.0, 0.0, 41.0, 0.3)), (NWELL, (39.0, -1.0, 42.0, 1.3))]
    code, output = run(write(tmp_path / "well.gds", shapes))
    assert code == 0


def test_latchup_with_no_tie_fails(tmp_path):
    code, output = run(write(tmp_path / "none.gds", [(ACTIVE, (0.0, 0.0, 1.0, 0.3))]))
    assert code == 1 and "no substrate tie" in output


# wide-metal spacing

def pair(layer, width, run, space):
    """Two parallel lines along x, the lower one wide"""
    return [(layer, (0.0, 0.0, run, width)), (layer, (0.0, width + space, run, width + space + 0.2))]


@pytest.mark.parametrize("layer, width, space, rule", [
    (METAL1, 0.40, 0.20, "M1.e"),
    (METAL2, 0.50, 0.23, "M2.e"),
    (METAL3, 0.50, 0.22, "M3.e"),
])
def test_wide_line_space_is_found_with_its_distance(tmp_path, layer, width, space, rule):
    code, output = run(write(tmp_path / "wide.gds", pair(layer, width, 2.0, space)))
    assert code == 1
    assert distances(output, rule) == pytest.approx([space], abs=0.001)


@pytest.mark.parametrize("layer, width, space", [
    (METAL1, 0.40, 0.22),
    (METAL2, 0.50, 0.24),
    (METAL1, 0.28, 0.18),
    (METAL2, 0.38, 0.21),
])
def test_legal_space_passes(tmp_path, layer, width, space):
    code, output = run(write(tmp_path / "legal.gds", pair(layer, width, 2.0, space)))
    assert code == 0


def test_short_run_passes(tmp_path):
    code, output = run(write(tmp_path / "short.gds", pair(METAL2, 0.50, 0.9, 0.21)))
    assert code == 0


def test_huge_line_needs_more_space(tmp_path):
    code, output = run(write(tmp_path / "huge.gds", pair(METAL2, 11.0, 12.0, 0.5)))
    assert code == 1
    assert distances(output, "M2.f") == pytest.approx([0.5], abs=0.001)
    assert distances(output, "M2.e") == []


def test_top_metal2_wide_line(tmp_path):
    code, output = run(write(tmp_path / "top.gds", pair(TOPMETAL2, 6.0, 60.0, 4.0)))
    assert code == 1
    assert distances(output, "TM2.bR") == pytest.approx([4.0], abs=0.001)


# inputs

def test_missing_file_fails(tmp_path):
    code, output = run(str(tmp_path / "absent.gds"))
    assert code == 2 and "FAIL" in output


def test_garbled_file_fails():
    code, output = run(GARBLED)
    assert code == 2 and "FAIL" in output


def test_built_column_is_clean():
    path = os.path.join(ROOT, "build", "gds", "erdcell_column.gds")
    code, output = run(path)
    assert code == 0, output
