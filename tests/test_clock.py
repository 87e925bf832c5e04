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


def stand_in(high=5.0, low=5.0, wrong=None, no_sae=(), lost_pulse=None, cycles=None):
    """Return the waveforms of an ideal macro running the clock sequence.

    wrong maps a cycle to the word it drives in place of the expected one,
    no_sae lists cycles whose SAE never rises, and lost_pulse is a cycle
    whose CLK pulse never reaches the pin.
    """
    wrong = wrong or {}
    cycles = cycles or clock.sequence()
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


COUNTED = [index for index, cycle in enumerate(clock.sequence()) if cycle.counted]


@pytest.mark.parametrize("bench", sorted(clock.BENCHES))
def test_sequence_toggles_every_counted_bit(bench):
    print(f"checking that each counted read of {bench} follows a read of the inverse word")
    cycles = clock.BENCHES[bench]()
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    assert not reads[0].counted and all(cycle.counted for cycle in reads[1:])
    for before, after in zip(reads, reads[1:]):
        assert before.data ^ after.data == 2**BITS - 1
    assert clock.counted_bits(cycles) == BITS * (len(reads) - 1)


@pytest.mark.parametrize("bench", sorted(clock.BENCHES))
def test_every_word_is_written_twice_before_it_is_read(bench):
    print(f"checking that {bench} writes each word with opposite data before its first read")
    written = {}
    for cycle in clock.BENCHES[bench]():
        if cycle.write:
            written.setdefault(cycle.address, []).append(cycle.data)
        elif cycle.op == "read":
            values = written[cycle.address]
            assert len(values) >= 2 and values[-2] ^ values[-1] == 2**BITS - 1
            assert values[-1] == cycle.data


def test_search_sequence_holds_the_hard_reads():
    print("finding stored-0 reads after a 1 and a write of ones, and two reads after three CE-low cycles")
    cycles = clock.sequence()
    after_write = [index for index in COUNTED
                   if cycles[index].data == 0 and cycles[index - 1].write and cycles[index - 1].data == clock.ONES
                   and cycles[index - 1].address != cycles[index].address]
    assert after_write == [9]
    assert [cycle.op for cycle in cycles[12:17]] == ["idle"] * 3 + ["read"] * 2
    assert cycles[15].data == 0 and cycles[16].data == clock.ONES


def test_check_sequence_is_seeded_and_differs_from_the_search():
    print("drawing the check sequence twice with its seed and once with another")
    first, again = clock.check_sequence(), clock.check_sequence()
    assert first == again
    assert clock.check_sequence(seed=clock.CHECK_SEED + 1) != first
    assert first != clock.sequence() and len(first) == clock.CHECK_CYCLES
    assert sum(cycle.counted for cycle in first) >= 10
    assert any(cycle.op == "idle" and after.counted for cycle, after in zip(first[1:], first[2:]))


def test_known_answer():
    print("measuring an ideal macro with a 2.2 ns high and 3.1 ns low time")
    figures = clock.measure(stand_in(2.2, 3.1), VDD)
    assert figures["bits_correct"] == clock.counted_bits(clock.sequence())
    assert figures["bit_errors"] == 0
    assert figures["q_edges"] == clock.counted_bits(clock.sequence())
    assert figures["high_ns"] == pytest.approx(2.2, abs=0.01)
    assert figures["low_ns"] == pytest.approx(3.1, abs=0.01)
    assert figures["period_ns"] == pytest.approx(5.3, abs=0.01)
    assert figures[f"read{COUNTED[0]}_sae_ns"] == pytest.approx(SAE_NS, abs=0.01)
    assert clock.failures(figures) == []


def test_known_answer_of_the_check_sequence():
    print("measuring an ideal macro on the check sequence")
    cycles = clock.check_sequence()
    figures = clock.measure(stand_in(1.9, 2.0, cycles=cycles), VDD, cycles)
    assert figures["bits_correct"] == clock.counted_bits(cycles)
    assert figures["period_ns"] == pytest.approx(3.9, abs=0.01)
    assert clock.failures(figures, cycles) == []


def test_wrong_word_and_missing_sae_fail():
    print("judging a read of the wrong word and a read without SAE")
    figures = clock.measure(stand_in(wrong={15: clock.ONES}), VDD)
    assert figures["bit_errors"] == 2 * BITS
    assert clock.failures(figures) == ["read 15 16 bits wrong, Q moved in 0", "read 16 16 bits wrong, Q moved in 0"]
    figures = clock.measure(stand_in(no_sae=(16,)), VDD)
    assert figures["read16_bits"] == 0
    assert clock.failures(figures) == ["read 16 without SAE"]


def test_lost_clock_pulse_is_an_error():
    print("refusing a run whose CLK pin lost a pulse")
    with pytest.raises(MeasurementError, match=f"CLK rises {len(clock.sequence()) - 1}"):
        clock.measure(stand_in(lost_pulse=4), VDD)


def judge(folder, vdd="1.0", bench="clock"):
    """Run the post script as signoff runs it, with only the given run folder and supply set."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "clock.py"), "judge", bench], capture_output=True,
                          text=True, env=environment, cwd=ROOT, timeout=120)


def test_judge_fails_without_a_good_raw_file(tmp_path):
    print("running the post script on an empty run folder and on a garbled raw file")
    done = judge(tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert "cannot read raw file" in done.stderr
    (tmp_path / clock.RAW).write_bytes(b"Title: clock\nPlotname: Transient Analysis\nFlags: real\n")
    done = judge(tmp_path, bench="clock_check")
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
    assert clock.read_figures("clock: 2000 points\n" + text)["bits_correct"] == clock.counted_bits(clock.sequence())
    with pytest.raises(RunError, match="twice"):
        clock.read_figures(text + "\nhigh_ns = 5")
    with pytest.raises(RunError, match="missing figures: low_ns"):
        clock.read_figures(text.replace("low_ns", "lowest"))
    with pytest.raises(RunError, match="missing figures: read11_edges"):
        clock.read_figures(text.replace("read11_edges", "read11_moved"))
    with pytest.raises(RunError, match="not finite"):
        clock.read_figures(text.replace(f"period_ns = {figures['period_ns']}", "period_ns = nan"))
    with pytest.raises(RunError, match="counted bits"):
        clock.read_figures(text.replace("bit_errors = 0", "bit_errors = 3"))
    with pytest.raises(RunError, match="missing figures"):
        clock.read_figures(text, clock.check_sequence())


class Threshold:
    """A fake macro that passes on one side of a limit, counting its trials."""

    def __init__(self, limit, passes_above):
        self.limit, self.passes_above, self.calls = limit, passes_above, []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.limit if self.passes_above else value <= self.limit


@pytest.mark.parametrize("corner, kind, limit", [("ss_hot_worst", "high", 2.137), ("ss_hot_worst", "low", 1.611),
                                                 ("ff_cold_best", "high", 0.713), ("ff_cold_best", "low", 0.58)])
def test_search_from_the_long_end(corner, kind, limit):
    print(f"bisecting a fake {kind} limit of {limit} ns at {corner} from the safe end")
    ends = clock.CORNERS[corner].ends[kind]
    fake = Threshold(limit, passes_above=True)
    passing, failing = clock.search(fake, *ends, clock.RESOLUTION_NS)
    assert failing < limit <= passing
    assert passing - failing <= clock.RESOLUTION_NS
    assert fake.calls[:2] == list(ends)
    assert len(fake.calls) == 2 + clock.step_count(ends[0] - ends[1], clock.RESOLUTION_NS)


def test_bracket_that_does_not_hold_is_an_error():
    print("feeding ends that do not bracket the limit")
    ends = clock.CORNERS["ss_hot_worst"].ends["high"]
    with pytest.raises(BracketError, match="passing end"):
        clock.search(Threshold(6.0, passes_above=True), *ends, clock.RESOLUTION_NS)
    with pytest.raises(BracketError, match="failing end"):
        clock.search(Threshold(0.1, passes_above=True), *ends, clock.RESOLUTION_NS)


def fake_figures(high, low, passing, cycles=None):
    """Return the printed figures of a trial that reads every counted bit right or none, 20 ps skew at the pin."""
    cycles = cycles or clock.sequence()
    figures = {"high_ns": high + 0.02, "low_ns": low - 0.02, "period_ns": high + low}
    counted = [index for index, cycle in enumerate(cycles) if cycle.counted]
    right = BITS if passing else 0
    figures.update(bits_correct=right * len(counted), bit_errors=(BITS - right) * len(counted),
                   q_edges=BITS * len(counted))
    for index in counted:
        figures.update({f"read{index}_bits": right, f"read{index}_edges": BITS, f"read{index}_sae_ns": SAE_NS})
    return figures


class FakeTrials:
    """Trials of a fake macro that needs a high and a low time (ns at the source) and high + low + extra."""

    def __init__(self, high, low, extra=0.0):
        self.high, self.low, self.extra = high, low, extra
        self.cycles = clock.sequence()
        self.calls = []

    def run(self, corner, high, low, samples=0):
        self.calls.append((round(high, 4), round(low, 4)))
        passing = high >= self.high and low >= self.low and high + low >= self.high + self.low + self.extra
        return [fake_figures(high, low, passing)]


def searched(trials, corner="ss_hot_worst"):
    high = clock.Item(corner, "high", trials).run()
    low = clock.Item(corner, "low", trials).run()
    return high, low, clock.PeriodItem(corner, high, low, trials).run()


@pytest.mark.parametrize("need_high, need_low", [(1.83, 1.52), (1.52, 1.83)])
def test_limits_at_the_pin_and_a_period_that_passes_at_their_sum(need_high, need_low):
    print(f"searching a fake macro that needs {need_high} ns high and {need_low} ns low")
    trials = FakeTrials(need_high, need_low)
    high, low, period = searched(trials)
    assert high.passing - clock.RESOLUTION_NS < need_high <= high.passing
    assert high.result == pytest.approx(high.passing + 0.02)
    assert low.result == pytest.approx(low.passing - 0.02)
    assert period.failing is None and period.passing == pytest.approx(high.passing + low.passing)
    assert period.given() == pytest.approx(high.result + low.result)
    assert trials.calls[-1] == (round(high.passing, 4), round(low.passing, 4))


@pytest.mark.parametrize("extra", [0.3, 0.55])
def test_period_longer_than_the_sum_is_bisected(extra):
    print(f"searching a fake macro whose period needs {extra} ns more than its two limits")
    trials = FakeTrials(1.83, 1.52, extra)
    high, low, period = searched(trials)
    total = high.passing + low.passing
    assert (round(high.passing, 4), round(low.passing, 4)) in trials.calls
    assert total < period.failing < period.passing <= period.failing + clock.RESOLUTION_NS
    assert period.passing - clock.RESOLUTION_NS < 1.83 + 1.52 + extra <= period.passing + 1e-9
    assert period.given() == pytest.approx(period.result) and period.given() > high.result + low.result
    share = [call[0] / (call[0] + call[1]) for call in trials.calls[-3:]]
    assert share == pytest.approx([high.passing / total] * 3, abs=1e-4)


def test_period_without_its_limits_is_an_error():
    print("running a period search whose high search had no bracket")
    trials = FakeTrials(9.0, 1.0)
    high = clock.Item("ss_hot_worst", "high", trials).run()
    low = clock.Item("ss_hot_worst", "low", trials).run()
    assert high.result is None and "passing end" in high.error
    period = clock.PeriodItem("ss_hot_worst", high, low, trials).run()
    assert period.result is None and "no figure" in period.error


def test_guard_band_and_duty_cycle():
    print("guarding limits of 1.8 and 1.5 ns with a period of 3.2 and of 3.6 ns")
    assert clock.guarded(1.8, 1.5, 3.2) == pytest.approx((1.98, 1.65, 3.63))
    assert clock.guarded(1.5, 1.8, 3.6) == pytest.approx((1.65, 1.98, 3.96))
    assert clock.duty_range(2.0, 1.5, 5.0) == pytest.approx((40.0, 70.0))
    assert clock.duty_range(1.5, 2.0, 5.0) == pytest.approx((30.0, 60.0))
    assert clock.duty_range(2.0, 1.5, 3.5) == pytest.approx((57.142857, 57.142857))
    assert clock.duty_range(2.0, 1.5, 3.4) is None


def test_check_point_from_the_limits():
    print("placing the guarded check at limits of 1.8 ns high, 1.5 ns low and 3.6 ns period")
    limits = {"ss_hot_worst": {"high": {"pin_ns": 1.8, "source_ns": 1.78}, "low": {"pin_ns": 1.5, "source_ns": 1.52},
                               "period": {"pin_ns": 3.6, "source_ns": 3.6, "given_ns": 3.6}}}
    target, source = clock.check_point(limits, "ss_hot_worst")
    assert target == pytest.approx((1.98 + 0.165, 1.65 + 0.165, 3.96))
    assert source == pytest.approx((target[0] - 0.02, target[1] + 0.02))
    del limits["ss_hot_worst"]["period"]
    with pytest.raises(RunError, match="lack"):
        clock.check_point(limits, "ss_hot_worst")
    with pytest.raises(RunError, match="lack"):
        clock.check_point(limits, "ff_cold_best")


def test_check_refuses_a_clock_looser_than_its_target():
    print("judging check runs whose pin clock is 30 ps looser and 30 ps tighter than the target")
    cycles = clock.check_sequence()
    target = (2.0, 1.7, 3.7)
    assert clock.check_failures(fake_figures(1.97, 1.73, True, cycles), cycles, target) == []
    reasons = clock.check_failures(fake_figures(2.01, 1.72, True, cycles), cycles, target)
    assert reasons == ["high_ns 2.030 at the pin, over the 2.000 checked", "period_ns 3.730 at the pin, over the 3.700 checked"]
    assert clock.check_failures(fake_figures(1.97, 1.73, False, cycles), cycles, target)


def post_logs(folder, logs, netlist="* cells"):
    for name in logs:
        run = Path(folder) / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(printed(fake_figures(2.0, 2.0, True)))
        (run / "cells.spice").write_text(netlist)


def test_trial_runs_once_and_reads_every_sample(tmp_path, monkeypatch):
    print("asking twice for one trial, and reading four sample logs, then three where four were asked")
    commands = []

    def simulated(command, **_):
        commands.append(command)
        samples = int(command[command.index("--samples") + 1])
        names = [f"sample_{index}" for index in range(samples - (len(commands) == 3))] if samples else ["ss_hot_worst"]
        post_logs(Path(command[command.index("--out") + 1]) / "spec" / "clock", names)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(clock.subprocess, "run", simulated)
    trials = clock.Trials(tmp_path, clock.Cells())
    first = trials.run("ss_hot_worst", 2.0, 3.0)
    assert trials.run("ss_hot_worst", 2.0, 3.0) is first and len(commands) == 1
    assert "high=2.0000" in commands[0] and "low=3.0000" in commands[0]
    assert len(trials.run("ss_hot_worst", 2.0, 3.0, samples=4)) == 4
    with pytest.raises(RunError, match="3 post logs"):
        trials.run("ss_hot_worst", 2.1, 3.0, samples=4)
    assert trials.count == 1 + 4 + 4


def test_trial_that_cannot_run_ends_the_search(tmp_path, monkeypatch):
    print("ending a search whose simulation fails, and one whose post log is missing")

    def failed(command, **_):
        return subprocess.CompletedProcess(command, 1, "SIGNOFF FAIL", "ngspice error")

    monkeypatch.setattr(clock.subprocess, "run", failed)
    item = clock.Item("ss_hot_worst", "high", clock.Trials(tmp_path / "a", clock.Cells())).run()
    assert item.result is None and item.runs == {}
    assert "ended with 1" in item.error

    def silent(command, **_):
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(clock.subprocess, "run", silent)
    item = clock.Item("ff_cold_best", "low", clock.Trials(tmp_path / "b", clock.Cells())).run()
    assert item.result is None and "0 post logs" in item.error


def test_trial_on_changed_cells_is_an_error(tmp_path, monkeypatch):
    print("running two fake trials whose cell netlists differ")
    netlists = ["* cells, first version", "* cells, second version"]

    def simulated(command, **_):
        post_logs(Path(command[command.index("--out") + 1]) / "spec" / "clock", ["ss_hot_worst"], netlists[0])
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(clock.subprocess, "run", simulated)
    item = clock.Item("ss_hot_worst", "high", clock.Trials(tmp_path, clock.Cells()))
    assert item.passes(3.0)
    assert item.passes(2.0)
    netlists.pop(0)
    with pytest.raises(RunError, match="design changed"):
        item.passes(1.5)


def test_timing_of_each_limit():
    print("mapping each searched value to the source high and low time")
    assert clock.timing("high", 2.0, 3.0) == (2.0, 3.0)
    assert clock.timing("low", 0.7, 2.0) == (2.0, 0.7)
    with pytest.raises(ValueError):
        clock.timing("period", 4.5, 3.0)


@pytest.mark.parametrize("bench", sorted(clock.BENCHES))
def test_deck_is_current(bench):
    print(f"comparing benches/{bench}.sp with its generator")
    assert (ROOT / "benches" / f"{bench}.sp").read_text() == clock.deck(bench)


@pytest.mark.parametrize("bench", sorted(clock.BENCHES))
def test_deck_has_an_edge_for_every_cycle(bench):
    print(f"checking the clock, stop time and probes of {bench}")
    deck = clock.deck(bench)
    count = len(clock.BENCHES[bench]())
    source = next(line for line in deck.splitlines() if line.startswith("VclkSRC"))
    assert source.count("{vdd}") == 2 * count
    assert f".csparam stop={{({FIRST_EDGE_NS:g} + {count}*(high + low) + 0.5)*1e-9}}" in deck
    assert f"v({clock.SAE})" in deck


def test_tables_name_both_sides_errors_and_the_guarded_limits(tmp_path):
    print("writing the tables of one corner's three searches and one failed search")
    trials = FakeTrials(1.83, 1.52)
    high, low, period = searched(trials)
    failed = clock.Item("ff_cold_best", "high", trials)
    failed.error = "the failing end 0.3 passes"
    rows = clock.table([high, low, period, failed]).splitlines()
    assert rows[2].startswith(f"| CLK high time | ss_hot_worst | {high.result:.3f} | ")
    assert rows[5] == "| CLK high time | ff_cold_best | error | error | the failing end 0.3 passes |"
    guard = clock.guarded(high.result, low.result, period.given())
    assert rows[9].startswith(f"| ss_hot_worst | {high.result:.3f} | {low.result:.3f} | {period.given():.3f} |"
                              f" {guard[0]:.3f} | {guard[1]:.3f} | {guard[2]:.3f} |")
    duty = clock.duty_range(*guard[:2], 5.0)
    assert f"{duty[0]:.1f} to {duty[1]:.1f}%" in rows[9]
    assert len(rows) == 10
    record = clock.limits_record([high, low, period, failed])
    assert list(record) == ["ss_hot_worst"]
    assert record["ss_hot_worst"]["period"]["given_ns"] == pytest.approx(period.given())
