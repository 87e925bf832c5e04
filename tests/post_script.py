"""Post scripts run as signoff runs them."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def run(script, folder, vdd):
    """Run one post script with only the given run folder and supply set."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=120)


def figures(stdout):
    """Return the figures printed as name = number, in their order."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        result[name.strip()] = float(value)
    return result


def run_script(script, folder, vdd="1.0"):
    """Return the exit code, the printed figures and the error output of one post script run."""
    done = run(script, folder, vdd)
    return done.returncode, figures(done.stdout), done.stderr
