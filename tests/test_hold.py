"""Hold noise margin post script."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hold.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("hold", SCRIPT)
hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold)


def step_inverter(sweep, threshold, vdd, width=0.002):
    """Return an inverter output that falls from vdd to 0 over width around threshold."""
    return vdd * np.clip((threshold + width / 2 - sweep) / width, 0, 1)


def smooth_inverter(sweep, threshold, vdd, gain=12.0):
    return vdd / (1 + np.exp(gain * (sweep - threshold) / vdd))


def write_curve(path, sweep, output, name):
    rows = "\n".join(f" {x:.10e}  {y:.10e} " for x, y in zip(sweep, output))
    path.write_text(f" v-sweep           {name}             \n{rows}\n")


def write_butterfly(folder, vdd, q_threshold, qb_threshold, inverter=step_inverter):
    sweep = np.linspace(0, vdd, int(round(vdd / 0.001)) + 1)
    write_curve(folder / "hold_q.txt", sweep, inverter(sweep, q_threshold, vdd), "v(q)")
    write_curve(folder / "hold_qb.txt", sweep, inverter(sweep, qb_threshold, vdd), "v(qb)")


def run_script(folder, vdd="1.0"):
    return post_script.run_script(SCRIPT, folder, vdd)


def brute_force_lobes(q_threshold, qb_threshold, vdd, inverter):
    """Largest squares found by trying every lower-left corner on a grid, without the diagonal method."""
    grid = np.arange(0, vdd, 0.002)
    x0, y0 = np.meshgrid(grid, grid)

    def q_of(qb):
        return inverter(qb, q_threshold, vdd)

    def qb_of(q):
        return inverter(q, qb_threshold, vdd)

    def largest(inside, room):
        low, high = np.zeros_like(x0), np.full_like(x0, vdd)
        for _ in range(40):
            middle = (low + high) / 2
            fits = room(middle) >= 0
            low, high = np.where(fits, middle, low), np.where(fits, high, middle)
        return float(np.max(np.where(inside, low, 0)))

    # Q low: lower-left corner right of the Q curve, upper-right corner under the QB curve
    low_lobe = largest(x0 >= q_of(y0), lambda side: qb_of(x0 + side) - (y0 + side))
    # Q high: lower-left corner above the QB curve, upper-right corner left of the Q curve
    high_lobe = largest(y0 >= qb_of(x0), lambda side: q_of(y0 + side) - (x0 + side))
    return high_lobe, low_lobe


@pytest.mark.parametrize("q_threshold, qb_threshold, high, low", [
    (0.30, 0.50, 0.30, 0.50),
    (0.70, 0.50, 0.50, 0.30),
    (0.45, 0.40, 0.45, 0.40),
])
def test_rectangular_lobes(tmp_path, q_threshold, qb_threshold, high, low):
    print(f"butterfly of sharp inverters at {q_threshold} and {qb_threshold} V")
    write_butterfly(tmp_path, 1.0, q_threshold, qb_threshold)
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert figures["snm_high_mv"] == pytest.approx(1000 * high, abs=2)
    assert figures["snm_low_mv"] == pytest.approx(1000 * low, abs=2)
    assert figures["snm_mv"] == pytest.approx(1000 * min(high, low), abs=2)


@pytest.mark.parametrize("q_threshold, qb_threshold", [(0.55, 0.45), (0.45, 0.55), (0.5, 0.5)])
def test_smooth_curves_match_brute_force(q_threshold, qb_threshold):
    print(f"smooth butterfly at {q_threshold} and {qb_threshold} V against a grid search")
    vdd = 1.2
    sweep = np.linspace(0, vdd, 1201)
    high, low = hold.lobe_margins(sweep, smooth_inverter(sweep, q_threshold, vdd),
                                  sweep, smooth_inverter(sweep, qb_threshold, vdd))
    expected_high, expected_low = brute_force_lobes(q_threshold, qb_threshold, vdd, smooth_inverter)
    assert high == pytest.approx(expected_high, abs=0.003)
    assert low == pytest.approx(expected_low, abs=0.003)
    assert 0.1 < min(high, low) < vdd / 2


def test_lost_lobe_is_zero():
    print("butterfly whose Q half-cell can't pull Q above 0.4 V")
    sweep = np.linspace(0, 1.0, 1001)
    high, low = hold.lobe_margins(sweep, 0.4 * step_inverter(sweep, 0.5, 1.0), sweep, step_inverter(sweep, 0.5, 1.0))
    assert high == pytest.approx(0, abs=0.002)
    assert low == pytest.approx(0.5, abs=0.002)


def test_sweep_must_reach_supply(tmp_path):
    print("curves swept to 1.0 V for a 1.2 V run")
    write_butterfly(tmp_path, 1.0, 0.5, 0.5)
    code, figures, message = run_script(tmp_path, vdd="1.2")
    assert code != 0 and not figures
    assert "not from 0 to 1.200 V" in message


@pytest.mark.parametrize("case", ["hold_garbled.txt", "hold_one_column.txt", "hold_short.txt"])
def test_bad_curve_fails(tmp_path, case):
    print(f"Q curve replaced by {case}")
    write_butterfly(tmp_path, 1.0, 0.5, 0.5)
    shutil.copy(CASES / case, tmp_path / "hold_q.txt")
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "no margin" in message


def test_curve_with_a_bump_fails(tmp_path):
    print("Q curve that rises again after its fall")
    sweep = np.linspace(0, 1.0, 1001)
    output = smooth_inverter(sweep, 0.5, 1.0)
    output[600] = output[400] + 0.05
    write_butterfly(tmp_path, 1.0, 0.5, 0.5)
    write_curve(tmp_path / "hold_q.txt", sweep, output, "v(q)")
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "not monotonic" in message


def test_missing_curve_fails(tmp_path):
    print("QB curve missing")
    write_butterfly(tmp_path, 1.0, 0.5, 0.5)
    (tmp_path / "hold_qb.txt").unlink()
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "hold_qb.txt is missing" in message


def test_missing_environment_fails(tmp_path):
    print("run folder not given")
    write_butterfly(tmp_path, 1.0, 0.5, 0.5)
    assert run_script(None)[0] != 0
    assert run_script(tmp_path, vdd=None)[0] != 0
