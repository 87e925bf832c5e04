"""Write margin post script."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "write.py"
CASES = ROOT / "tests" / "cases"
HEADER = " time              v(wbl)            v(wblb)           v(xcell.q)        v(xcell.qb)      "

spec = importlib.util.spec_from_file_location("write", SCRIPT)
write = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write)


def sweeps(vdd, flip_q, flip_qb, start_q=None, start_qb=None, low=0.2):
    """Return columns of a cell written to 1, flipped by a WBL sweep and flipped back by a WBLB sweep.

    A flip level of None means that the cell holds through that sweep.
    """
    time = np.arange(0, 430.05, 0.05) * 1e-9
    wbl = np.interp(time, [0, 10e-9, 210e-9, 215e-9, 215.1e-9, 430e-9], [vdd, vdd, 0, 0, vdd, vdd])
    wblb = np.interp(time, [0, 2e-9, 2.1e-9, 225e-9, 425e-9, 430e-9], [0, 0, vdd, vdd, 0, 0])
    start_q = vdd if start_q is None else start_q
    start_qb = vdd if start_qb is None else start_qb

    # Q minus QB moves linearly through 0 over 0.2 ns, centred where the swept line meets the flip level.
    difference = np.full_like(time, start_q - low)
    if flip_q is not None:
        flip_time = 10e-9 + (vdd - flip_q) / vdd * 200e-9
        falling = np.clip((flip_time - time) / 0.1e-9, -1, 1)
        difference = np.where(time < 216e-9, np.where(falling >= 0, falling * (start_q - low), falling * (start_qb - low)),
                              -(start_qb - low))
        if flip_qb is not None:
            flip_time = 225e-9 + (vdd - flip_qb) / vdd * 200e-9
            rising = np.clip((time - flip_time) / 0.1e-9, -1, 1)
            difference = np.where(time < 216e-9, difference, np.where(rising <= 0, rising * (start_qb - low), rising * (vdd - low)))
    q = np.where(difference >= 0, low + difference, low)
    qb = np.where(difference >= 0, low, low - difference)
    return {"time": time, "v(wbl)": wbl, "v(wblb)": wblb, "v(xcell.q)": q, "v(xcell.qb)": qb}


def write_sweeps(folder, columns):
    table = np.column_stack([columns[name] for name in write.COLUMNS])
    rows = "\n".join(" " + "  ".join(f"{value:.10e}" for value in row) + " " for row in table)
    (folder / write.SWEEP_FILE).write_text(f"{HEADER}\n{rows}\n")


def run_script(folder, vdd="1.0"):
    return post_script.run_script(SCRIPT, folder, vdd)


@pytest.mark.parametrize("flip_q, flip_qb", [(0.35, 0.25), (0.25, 0.35), (0.42, 0.42)])
def test_both_sides_known(tmp_path, flip_q, flip_qb):
    print(f"cell flipping at WBL {flip_q} V and at WBLB {flip_qb} V")
    write_sweeps(tmp_path, sweeps(1.0, flip_q, flip_qb))
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert figures["margin_q_mv"] == pytest.approx(1000 * flip_q, abs=0.5)
    assert figures["margin_qb_mv"] == pytest.approx(1000 * flip_qb, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(1000 * min(flip_q, flip_qb), abs=0.5)


def test_other_supply(tmp_path):
    print("cell at 1.32 V flipping at 0.5 and 0.6 V")
    write_sweeps(tmp_path, sweeps(1.32, 0.5, 0.6))
    code, figures, _ = run_script(tmp_path, vdd="1.32")
    assert code == 0
    assert figures["margin_q_mv"] == pytest.approx(500, abs=0.5)
    assert figures["margin_qb_mv"] == pytest.approx(600, abs=0.5)


def test_functions_directly():
    print("margins without the file")
    columns = sweeps(1.0, 0.3, 0.2)
    margin_q = write.side_margin(columns["v(wbl)"], columns["v(xcell.q)"], columns["v(xcell.qb)"], 1.0, "WBL")
    margin_qb = write.side_margin(columns["v(wblb)"], columns["v(xcell.qb)"], columns["v(xcell.q)"], 1.0, "WBLB")
    assert (margin_q, margin_qb) == (pytest.approx(0.3, abs=5e-4), pytest.approx(0.2, abs=5e-4))


@pytest.mark.parametrize("start_q, start_qb, side", [(0.85, None, "WBL"), (None, 0.85, "WBLB")])
def test_wrong_start_fails(tmp_path, start_q, start_qb, side):
    print(f"high node at 0.85 V before the {side} sweep")
    write_sweeps(tmp_path, sweeps(1.0, 0.3, 0.3, start_q=start_q, start_qb=start_qb))
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert f"wrong start state before the {side} sweep" in message


def test_start_just_above_limit_passes(tmp_path):
    print("high node at 0.91 V before the WBL sweep")
    write_sweeps(tmp_path, sweeps(1.0, 0.3, 0.3, start_q=0.91))
    assert run_script(tmp_path)[0] == 0


@pytest.mark.parametrize("flip_q, flip_qb, side", [(None, None, "WBL"), (0.3, None, "WBLB")])
def test_cell_that_never_flips_fails(tmp_path, flip_q, flip_qb, side):
    print(f"cell that holds through the {side} sweep")
    write_sweeps(tmp_path, sweeps(1.0, flip_q, flip_qb))
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert f"never flips while {side} is swept" in message


@pytest.mark.parametrize("case", ["write_garbled.txt", "write_columns.txt", "write_short.txt"])
def test_bad_file_fails(tmp_path, case):
    print(f"sweep file replaced by {case}")
    shutil.copy(CASES / case, tmp_path / write.SWEEP_FILE)
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "no margin" in message


def test_missing_file_fails(tmp_path):
    print("sweep file missing")
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "is missing" in message


def test_missing_environment_fails(tmp_path):
    print("run folder or supply not given")
    write_sweeps(tmp_path, sweeps(1.0, 0.3, 0.3))
    assert run_script(None)[0] != 0
    assert run_script(tmp_path, vdd=None)[0] != 0
