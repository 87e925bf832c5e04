"""The run folder and supply that signoff gives a post script."""

import math
import os
from pathlib import Path


class SettingError(ValueError):
    pass


def supply_voltage(text):
    if text is None:
        raise SettingError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise SettingError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise SettingError(f"SIGNOFF_VDD is not a supply voltage: {text!r}")
    return vdd


def run_settings():
    """Return the run folder and the supply voltage of this run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SettingError("SIGNOFF_DIR is not set")
    return Path(folder), supply_voltage(os.environ.get("SIGNOFF_VDD"))
