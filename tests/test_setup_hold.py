"""Bisection and criterion of the setup and hold search."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import setup_hold  # noqa: E402


class Threshold:
    """A fake input that passes on one side of a fixed edge time, counting its calls."""

    def __init__(self, limit, passes_below):
        self.limit, self.passes_below, self.calls = limit, passes_below, []

    def __call__(self, offset):
        self.calls.append(offset)
        return offset <= self.limit if self.passes_below else offset >= self.limit


def test_step_count_reaches_the_resolution():
    print("counting the halvings of the setup and hold windows")
    assert setup_hold.step_count(2.56, 0.01) == 8
    assert setup_hold.step_count(-2.56, 0.01) == 8
    assert setup_hold.step_count(2.57, 0.01) == 9


def test_setup_search_brackets_the_limit():
    print("bisecting a fake setup limit of 0.237 ns")
    fake = Threshold(0.237, passes_below=True)
    passing, failing = setup_hold.search(fake, *setup_hold.SETUP_ENDS, 0.01)
    assert passing <= 0.237 < failing
    assert failing - passing == pytest.approx(0.01)
    assert len(fake.calls) == 2 + 8


def test_hold_search_runs_downwards():
    print("bisecting a fake hold limit of -0.412 ns from the late end")
    fake = Threshold(-0.412, passes_below=False)
    passing, failing = setup_hold.search(fake, *setup_hold.HOLD_ENDS, 0.01)
    assert failing < -0.412 <= passing
    assert passing - failing == pytest.approx(0.01)


def test_bracket_that_does_not_hold_is_an_error():
    print("feeding ends that do not bracket the limit")
    with pytest.raises(setup_hold.BracketError, match="passing end"):
        setup_hold.search(Threshold(-3.0, passes_below=True), *setup_hold.SETUP_ENDS, 0.01)
    with pytest.raises(setup_hold.BracketError, match="failing end"):
        setup_hold.search(Threshold(1.0, passes_below=True), *setup_hold.SETUP_ENDS, 0.01)


def figures(**changes):
    values = {name: 0.0 for name in setup_hold.FIGURES}
    values.update(input_edges=1, skew_ps=-500, hold_ps=290, level_read=100, peak_rwl0=101, rise_rwl0=1000)
    values.update(changes)
    return values


def test_criterion_for_a_read():
    print("judging an address run against its early reference")
    good = figures(level_addr0=0)
    assert setup_hold.failures("A", 0, good, 1000) == []
    assert setup_hold.failures("A", 0, figures(rise_rwl0=1060), 1000) == ["rwl0 60 ps late"]
    assert "rwl1 up to 12%" in setup_hold.failures("A", 0, figures(peak_rwl1=12), 1000)
    assert setup_hold.failures("A", 1, good, 1000) == ["addr0 at 0%", "rwl1 stays low", "rwl0 up to 101%"]


def test_figures_are_read_once_each():
    print("reading echoed figures and refusing a repeated or missing one")
    text = "\n".join(f"{name} = {value}" for name, value in figures().items())
    assert setup_hold.read_figures(text + "\nsupply              =  1.0")["rise_rwl0"] == 1000
    with pytest.raises(setup_hold.RunError, match="twice"):
        setup_hold.read_figures(text + "\nskew_ps = 3")
    with pytest.raises(setup_hold.RunError, match="missing"):
        setup_hold.read_figures(text.replace("level_cell", "other"))
