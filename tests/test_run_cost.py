"""Time points and Newton iterations read from an ngspice log."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from run_cost import RunCostError, run_cost  # noqa: E402

LOG = """Total analysis time (seconds) = 1228.3

Transient iterations = 8445

Transient timepoints = 1850
Note: Simulation executed from .control section
"""


def test_counts_are_told_apart():
    print("reading 1850 time points and 8445 iterations")
    assert run_cost(LOG) == {"time_points": 1850, "newton_iterations": 8445}


def test_last_transient_counts():
    print("two transients in one log, the second one counts")
    first = LOG.replace("8445", "100").replace("1850", "50")
    assert run_cost(first + LOG) == {"time_points": 1850, "newton_iterations": 8445}
    assert run_cost(LOG + first) == {"time_points": 50, "newton_iterations": 100}


def test_missing_count_fails():
    print("a log without the time points")
    with pytest.raises(RunCostError, match="timepoints"):
        run_cost(LOG.replace("Transient timepoints = 1850", ""))


def test_garbled_count_fails():
    print("a log whose iteration count is not a number")
    with pytest.raises(RunCostError, match="not a count"):
        run_cost(LOG.replace("8445", "84x5"))


def test_zero_count_fails():
    print("a log whose transient took no step")
    with pytest.raises(RunCostError, match="no transient"):
        run_cost(LOG.replace("1850", "0"))
