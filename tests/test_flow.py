"""Report reading of the control logic's flow script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow.py"
CASES = ROOT / "tests" / "cases"
RUN = Path("ihp-sg13g2") / "erdcell_ctrl" / "base"


def lay_out(folder, slack="flow_slack.rpt", route="flow_route.json"):
    """Place the case files where the flow writes its reports and metrics."""
    for kind, case, name in (("reports", slack, "erdcell_slack.rpt"), ("logs", route, "5_2_route.json")):
        target = folder / kind / RUN
        target.mkdir(parents=True, exist_ok=True)
        if case is not None:
            shutil.copy(CASES / case, target / name)


def read_reports(folder):
    """Return the exit code, the printed figures and the error output."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), "--reports", str(folder)], capture_output=True,
                          text=True, env=environment, cwd=ROOT, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_worst_of_both_corners(tmp_path):
    print("setup worst at the slow corner, hold worst at the fast one")
    lay_out(tmp_path)
    code, figures, _ = read_reports(tmp_path)
    assert code == 0
    assert figures == {"setup_slack_ns": 1.7601, "hold_slack_ns": 0.1496, "violations": 5}


def test_negative_slack_in_the_other_order(tmp_path):
    print("setup worst at the fast corner, hold worst at the slow one, both negative")
    lay_out(tmp_path, slack="flow_slack_negative.rpt")
    code, figures, _ = read_reports(tmp_path)
    assert code == 0
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.031


@pytest.mark.parametrize("case, message", [
    ("flow_slack_no_hold.rpt", "lacks fast hold"),
    ("flow_slack_garbled.rpt", "line 3 has no number"),
    ("flow_slack_unconstrained.rpt", "no constrained path"),
    (None, "erdcell_slack.rpt is missing"),
])
def test_bad_slack_report_fails(tmp_path, case, message):
    print(f"slack report {case}")
    lay_out(tmp_path, slack=case)
    code, figures, error = read_reports(tmp_path)
    assert code != 0 and not figures
    assert message in error


@pytest.mark.parametrize("case, message", [
    ("flow_route_no_antenna.json", "no count detailedroute__antenna__violating__nets"),
    ("flow_slack.rpt", "is not JSON"),
    (None, "5_2_route.json is missing"),
])
def test_bad_route_metrics_fail(tmp_path, case, message):
    print(f"route metrics {case}")
    lay_out(tmp_path, route=case)
    code, figures, error = read_reports(tmp_path)
    assert code != 0 and not figures
    assert message in error
