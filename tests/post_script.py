"""Post scripts run as signoff runs them."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def run_script(script, folder, vdd="1.0"):
    """Return the exit code, the printed figures and the error output of one post script run."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, script], capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr
