"""Control logic through the stock OpenROAD flow."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "erdcell_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
WORK_FOLDERS = ("logs", "objects", "reports", "results")

# Slack of the final report step, written by corner_slack.tcl
SLACK_REPORT = "erdcell_slack.rpt"

# Violations are the detailed router's DRC count after its last iteration plus
# the nets that check_antennas finds on the routed design, both from the route
# step's metrics.
ROUTE_METRICS = "5_2_route.json"
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"


class FlowError(RuntimeError):
    pass


def work_home():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def design_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def run_flow(work, log):
    """Run every stage in order, each one's output appended to log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # Clear the last run, so that no old report is read
    for kind in WORK_FOLDERS:
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run the stages in order
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(log, "w") as output:
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            done = subprocess.run(command + [stage], stdout=output, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise FlowError(f"stage {stage} failed with exit code {done.returncode}, see {log}")


def read_slack(path):
    """Return the worst (setup, hold) slack in ns over both corners of the slack report."""
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    # Read one slack for each corner and check
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("setup", "hold"):
            raise FlowError(f"{path.name} line {number} is not 'corner check slack': {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path.name} line {number} has no number: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FlowError(f"{path.name} line {number}: no constrained path ({fields[2]})")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowError(f"{path.name} gives {fields[0]} {fields[1]} twice")
        slack[key] = value

    # Every corner must give both checks
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(missing)}")
    return (min(slack[corner, "setup"] for corner in CORNERS),
            min(slack[corner, "hold"] for corner in CORNERS))


def read_violations(path):
    """Return detailed routing DRC violations plus nets that break the antenna rule."""
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None
    # Add the two counts
    total = 0
    for key in (DRC_METRIC, ANTENNA_METRIC):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path.name} has no count {key} (found {value!r})")
        total += value
    return total


def read_figures(work):
    reports = design_folder(work, "reports")
    logs = design_folder(work, "logs")
    setup, hold = read_slack(reports / SLACK_REPORT)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": read_violations(logs / ROUTE_METRICS),
    }


def main():
    # Read a finished run's reports alone with --reports FOLDER
    if len(sys.argv) == 3 and sys.argv[1] == "--reports":
        work = Path(sys.argv[2])
    elif len(sys.argv) == 1:
        work = work_home()
    else:
        print("usage: flow.py [--reports FOLDER]", file=sys.stderr)
        return 2
    try:
        if len(sys.argv) == 1:
            run_flow(work, work / "flow.log")
        figures = read_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
