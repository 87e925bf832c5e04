"""Clock limit measurement and search."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clock  # noqa: E402
from pattern import MeasurementError, Waveforms  # noqa: E402
from pattern_sequence import BITS, FIRST_EDGE_NS  # noqa: E402
from setup_hold import BracketError, RunError  # noqa: E402

VDD = 1.0
STEP_NS = 0.005
RAMP_NS = 0.1

# stand-in delays from the source edge (ns)
CLOCK_DELAY_NS = 0.08
SAE_NS = 1.9
Q_NS = 2.3


def ramps(start, points, stop):
    """Return a signal on the stand-in grid from a start value and (ns, value) ramps."""
    grid = np.arange(0, stop, STEP_NS)
    times, values = [0.0], [start]
    for time, value in points:
        times += [time, time + RAMP_NS]
        values += [values[-1], value]
    return np.interp(grid, times, values)


def stand_in(high=5.0, low=5.0, wrong=None, no_sae=(), lost_pulse=None):
    """Return the waveforms of an ideal macro running the clock sequence.

    wrong maps a cycle to the word it drives in place of the expected one,
    no_sae lists cycles whose SAE never rises, and lost_pulse is a cycle
    whose CLK pulse never reaches the pin.
    """
    wrong = wrong or {}
    cycles = clock.sequence()
    period = high + low
    stop = FIRST_EDGE_NS + len(cycles) * period + clock.STOP_MARGIN_NS
    clk, sae = [], []
    q = [[] for _ in range(BITS)]
    word = 0
    for index, cycle in enumerate(cycles):
        edge = FIRST_EDGE_NS + index * period + CLOCK_DELAY_NS
        if index != lost_pulse:
            clk += [(edge, VDD), (edge + high, 0.0)]
        if cycle.op != "read":
            continue
        if index not in no_sae:
            sae += [(edge + SAE_NS, VDD), (edge + high, 0.0)]
        data = wrong.get(index, cycle.data)
        for bit in range(BITS):
            if (data ^ word) >> bit & 1:
                q[bit].append((edge + Q_NS, VDD * (data >> bit & 1)))
        word = data
    grid = np.arange(0, stop, STEP_NS) * 1e-9
    return Waveforms(
        time=grid,
        clk=ramps(0.0, clk, stop),
        sae=ramps(0.0, sae, stop),
        rwl=np.zeros((0, grid.size)),
        q=np.array([ramps(0.0, points, stop) for points in q]),
        supply=np.full(grid.size, -1e-6),
    )


def test_sequence_toggles_every_counted_bit():
    print("checking that each counted read follows a read of the inverse word")
    reads = [cycle for cycle in clock.sequence() if cycle.op == "read"]
    assert not reads[0].counted and all(cycle.counted for cycle in reads[1:])
    for before, after in zip(reads, reads[1:]):
        assert before.data ^ after.data == 2**BITS - 1
    assert clock.counted_bits() == 3 * BITS


def test_known_answer():
    print("measuring an ideal macro with a 2.2 ns high and 3.1 ns low time")
    figures = clock.measure(stand_in(2.2, 3.1), VDD)
    assert figures["bits_correct"] == clock.counted_bits()
    assert figures["bit_errors"] == 0
    assert figures["q_edges"] == clock.counted_bits()
    assert figures["high_ns"] == pytest.approx(2.2, abs=0.01)
    assert figures["low_ns"] == pytest.approx(3.1, abs=0.01)
    assert figures["period_ns"] == pytest.approx(5.3, abs=0.01)
    assert figures["read6_sae_ns"] == pytest.approx(SAE_NS, abs=0.01)
    assert clock.failures(figures) == []


def test_wrong_word_and_missing_sae_fail():
    print("judging a read of the wrong word and a read without SAE")
    figures = clock.measure(stand_in(wrong={7: clock.BOARD}), VDD)
    assert figures["bit_errors"] == 2 * BITS
    assert clock.failures(figures) == ["read 7 16 bits wrong, Q moved in 0", "read 8 16 bits wrong, Q moved in 0"]
    figures = clock.measure(stand_in(no_sae=(8,)), VDD)
    assert figures["read8_bits"] == 0
    assert clock.failures(figures) == ["read 8 without SAE"]


def test_lost_clock_pulse_is_an_error():
    print("refusing a run whose CLK pin lost a pulse")
    with pytest.raises(MeasurementError, match="CLK rises 8"):
        clock.measure(stand_in(lost_pulse=4), VDD)


def judge(folder, vdd="1.0"):
    """Run the post script as signoff runs it, with only the given run folder and supply set."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "clock.py"), "judge"], capture_output=True,
                          text=True, env=environment, cwd=ROOT, timeout=120)


def test_judge_fails_without_a_good_raw_file(tmp_path):
    print("running the post script on an empty run folder and on a garbled raw file")
    done = judge(tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert "cannot read raw file" in done.stderr
    (tmp_path / clock.RAW).write_bytes(b"Title: clock\nPlotname: Transient Analysis\nFlags: real\n")
    done = judge(tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert "header" in done.stderr
    done = judge(tmp_path, vdd="high")
    assert done.returncode == 1 and "not a number" in done.stderr


def printed(figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items())


def test_figures_are_read_once_and_complete():
    print("reading the post log and refusing a repeated, missing or short figure list")
    figures = clock.measure(stand_in(), VDD)
    text = printed(figures)
    assert clock.read_figures("clock: 2000 points\n" + text)["bits_correct"] == clock.counted_bits()
    with pytest.raises(RunError, match="twice"):
        clock.read_figures(text + "\nhigh_ns = 5")
    with pytest.raises(RunError, match="missing figures: low_ns"):
        clock.read_figures(text.replace("low_ns", "lowest"))
    with pytest.raises(RunError, match="missing figures: read7_edges"):
        clock.read_figures(text.replace("read7_edges", "read7_moved"))
    with pytest.raises(RunError, match="not finite"):
        clock.read_figures(text.replace(f"period_ns = {figures['period_ns']}", "period_ns = nan"))
    with pytest.raises(RunError, match="counted bits"):
        clock.read_figures(text.replace("bit_errors = 0", "bit_errors = 3"))


class Threshold:
    """A fake macro that passes on one side of a limit, counting its trials."""

    def __init__(self, limit, passes_above):
        self.limit, self.passes_above, self.calls = limit, passes_above, []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.limit if self.passes_above else value <= self.limit


@pytest.mark.parametrize("kind, limit", [("high", 2.137), ("low", 0.611), ("period", 4.95)])
def test_search_from_the_long_end(kind, limit):
    print(f"bisecting a fake {kind} limit of {limit} ns from the safe end")
    fake = Threshold(limit, passes_above=True)
    passing, failing = clock.search(fake, *clock.SEARCHES[kind], clock.RESOLUTION_NS)
    assert failing < limit <= passing
    assert passing - failing <= clock.RESOLUTION_NS
    assert fake.calls[:2] == list(clock.SEARCHES[kind])
    assert len(fake.calls) == 2 + clock.step_count(clock.SEARCHES[kind][0] - clock.SEARCHES[kind][1],
                                                   clock.RESOLUTION_NS)


def test_search_from_the_short_end():
    print("bisecting a fake limit with the passing end below the failing end")
    fake = Threshold(3.3, passes_above=False)
    passing, failing = clock.search(fake, 0.4, 5.0, clock.RESOLUTION_NS)
    assert passing <= 3.3 < failing
    assert failing - passing <= clock.RESOLUTION_NS


def test_bracket_that_does_not_hold_is_an_error():
    print("feeding ends that do not bracket the limit")
    with pytest.raises(BracketError, match="passing end"):
        clock.search(Threshold(6.0, passes_above=True), *clock.SEARCHES["high"], clock.RESOLUTION_NS)
    with pytest.raises(BracketError, match="failing end"):
        clock.search(Threshold(0.1, passes_above=True), *clock.SEARCHES["high"], clock.RESOLUTION_NS)


def test_trial_that_cannot_run_ends_the_search(tmp_path, monkeypatch):
    print("ending a search whose simulation fails, and one whose post log is missing")

    def failed(command, **_):
        return subprocess.CompletedProcess(command, 1, "SIGNOFF FAIL", "ngspice error")

    monkeypatch.setattr(clock.subprocess, "run", failed)
    item = clock.Item("ss_hot_worst", "high", tmp_path, clock.Cells()).run()
    assert item.result is None and item.runs == {}
    assert "ended with 1" in item.error

    def silent(command, **_):
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(clock.subprocess, "run", silent)
    item = clock.Item("ff_cold_best", "period", tmp_path, clock.Cells()).run()
    assert item.result is None and "0 post logs" in item.error


def test_trial_on_changed_cells_is_an_error(tmp_path, monkeypatch):
    print("running two fake trials whose cell netlists differ")
    netlists = ["* cells, first version", "* cells, second version"]

    def simulated(command, **_):
        folder = Path(command[command.index("--out") + 1]) / "spec" / "clock" / "ss_hot_worst"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(printed(clock.measure(stand_in(), VDD)))
        (folder / "cells.spice").write_text(netlists[0])
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(clock.subprocess, "run", simulated)
    item = clock.Item("ss_hot_worst", "high", tmp_path, clock.Cells())
    assert item.passes(5.0)
    assert item.passes(4.0)
    netlists.pop(0)
    with pytest.raises(RunError, match="design changed"):
        item.passes(3.0)


def test_timing_of_each_limit():
    print("mapping each searched value to the source high and low time")
    assert clock.timing("high", 2.0) == (2.0, clock.SAFE_NS)
    assert clock.timing("low", 0.7) == (clock.SAFE_NS, 0.7)
    assert clock.timing("period", 4.5) == (2.25, 2.25)


def test_deck_is_current():
    print("comparing benches/clock.sp with its generator")
    assert (ROOT / "benches" / "clock.sp").read_text() == clock.deck()


def test_deck_has_an_edge_for_every_cycle():
    print("checking the deck's clock, stop time and probes")
    deck = clock.deck()
    source = next(line for line in deck.splitlines() if line.startswith("VclkSRC"))
    assert source.count("{vdd}") == 2 * len(clock.sequence())
    assert f".csparam stop={{({FIRST_EDGE_NS:g} + {len(clock.sequence())}*(high + low) + 0.5)*1e-9}}" in deck
    assert f"v({clock.SAE})" in deck


def test_table_names_both_sides_and_errors(tmp_path):
    print("writing the table of one finished and one failed search")
    done = clock.Item("ss_hot_worst", "low", tmp_path, clock.Cells())
    done.result, done.failed, done.bound = 2.128, 2.109, "read 7 8 bits wrong, Q moved in 8"
    failed = clock.Item("ff_cold_best", "high", tmp_path, clock.Cells())
    failed.error = "the failing end 0.4 passes"
    rows = clock.table([done, failed]).splitlines()
    assert rows[2] == "| CLK low time | ss_hot_worst | 2.128 | 2.109 | read 7 8 bits wrong, Q moved in 8 |"
    assert rows[3] == "| CLK high time | ff_cold_best | error | error | the failing end 0.4 passes |"
