"""Simulator effort of one transient run"""

import re

# ngspice prints these under `rusage traniter tranpoints`
COUNTS = {"time_points": "Transient timepoints", "newton_iterations": "Transient iterations"}


class RunCostError(ValueError):
    pass


def run_cost(text):
    """Return the time points and Newton iterations of the last transient in an ngspice log."""
    result = {}
    for name, label in COUNTS.items():
        found = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise RunCostError(f"the log has no line '{label} = N'")
        try:
            result[name] = int(found[-1])
        except ValueError:
            raise RunCostError(f"'{label}' is not a count: {found[-1]!r}") from None
        if result[name] <= 0:
            raise RunCostError(f"'{label}' is {result[name]}, so no transient ran")
    return result
