"""Pattern measurement tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pattern
from pattern import MeasurementError, measure_pattern, waveforms
from pattern_sequence import BITS, PERIOD_NS, WORDS, Cycle, cycles, edge_ns, stop_ns

VDD = 1.2
EDGE_NS = 0.1
Q_RAMP_NS = 0.2

# stand-in timing from the CLK crossing (Q delay is the start of its ramp)
CLOCK_DELAY_NS = 0.15
RWL_NS = 0.5
SAE_NS = 1.2
Q_NS = 1.6
ACCESS_NS = Q_NS + 0.9 * Q_RAMP_NS
SAE_FALL_NS = 1.1

# Supply currents in ngspice sign. A read takes 1.5 pC from VDD and 0.5 pC
# from VDDA in its pulses and 30 fC of leakage over the period, 2.03 pC in
# all, so it costs 2.436 pJ at 1.2 V. A write takes 5.5 pC more.
LEAK_VDD = -2e-6
LEAK_VDDA = -1e-6
READ_VDD = -3e-3
READ_VDDA = -1e-3
WRITE_VDD = -5e-3
READ_PJ = 2.436


class Pwl:
    def __init__(self, value):
        self.times = [0.0]
        self.values = [value]

    def ramp(self, start, duration, value):
        assert start > self.times[-1], "stand-in ramps overlap"
        self.times += [start, start + duration]
        self.values += [self.values[-1], value]

    def pulse(self, start, width, value):
        base = self.values[-1]
        self.ramp(start, EDGE_NS, value)
        self.ramp(start + EDGE_NS + width, EDGE_NS, base)


def stand_in(sequence, vdd=VDD, q_delay=None, sae_delay=None, rwl_delay=None, sae_inverted=(),
             output=None, q_level=None, inverted_clock=False, read_scale=None,
             clock_delay=CLOCK_DELAY_NS, sae_ramp=None, sae_level=None, sae_fall=None):
    """Return the breakpoints (ns, value) of an ideal macro running sequence.

    q_delay maps a cycle or (cycle, bit) to the start of the Q ramp, sae_delay
    and rwl_delay a cycle to its SAE or RWL crossing, output a cycle to the word driven in place of
    the expected one, q_level a (cycle, bit) to the fraction of the rail
    that the bit reaches, read_scale a cycle to a factor on its read pulses,
    and sae_ramp and sae_level a cycle to its SAE ramp (ns) and the fraction
    of the rail that SAE reaches, and sae_fall a cycle to SAE's fall after CLK's (None
    leaves SAE high).
    """
    sae_fall = sae_fall or {}
    sae_ramp = sae_ramp or {}
    sae_level = sae_level or {}
    q_delay = q_delay or {}
    sae_delay = sae_delay or {}
    rwl_delay = rwl_delay or {}
    output = output or {}
    q_level = q_level or {}
    read_scale = read_scale or {}
    clk = Pwl(vdd if inverted_clock else 0.0)
    sae = Pwl(0.0)
    rwl = [Pwl(0.0) for _ in range(WORDS)]
    q = [Pwl(0.0) for _ in range(BITS)]
    state = [0] * BITS
    vdd_current = Pwl(LEAK_VDD)
    vdda_current = Pwl(LEAK_VDDA)
    half = EDGE_NS / 2

    for index, cycle in enumerate(sequence):
        edge = edge_ns(index) + clock_delay
        high, low = (0.0, vdd) if inverted_clock else (vdd, 0.0)
        clk.ramp(edge - half, EDGE_NS, high)
        clk.ramp(edge + PERIOD_NS / 2 - half, EDGE_NS, low)

        if cycle.write:
            vdd_current.pulse(edge + 0.5, 1.0, LEAK_VDD + WRITE_VDD)
        if cycle.op != "read":
            continue

        # wordline, sense enable and supply pulses
        rwl[cycle.address].ramp(edge + rwl_delay.get(index, RWL_NS) - half, EDGE_NS, vdd)
        rwl[cycle.address].ramp(edge + 4.0, EDGE_NS, 0.0)
        if index in sae_inverted:
            sae.ramp(edge - 4.0, EDGE_NS, vdd)
            sae.ramp(edge + SAE_NS - half, EDGE_NS, 0.0)
        else:
            sae.ramp(edge + sae_delay.get(index, SAE_NS) - half, sae_ramp.get(index, EDGE_NS),
                     vdd * sae_level.get(index, 1.0))
            fall = sae_fall.get(index, SAE_FALL_NS)
            if fall is not None:
                sae.ramp(edge + PERIOD_NS / 2 + fall - half, EDGE_NS, 0.0)
        scale = read_scale.get(index, 1.0)
        vdd_current.pulse(edge + 0.5, 0.4, LEAK_VDD + scale * READ_VDD)
        vdda_current.pulse(edge + 1.0, 0.4, LEAK_VDDA + scale * READ_VDDA)

        # outputs that change
        word = output.get(index, cycle.data)
        for bit in range(BITS):
            value = (word >> bit) & 1
            if value == state[bit]:
                continue
            state[bit] = value
            delay = q_delay.get((index, bit), q_delay.get(index, Q_NS))
            level = q_level.get((index, bit), 1.0)
            target = vdd * level if value else vdd * (1.0 - level)
            q[bit].ramp(edge + delay, Q_RAMP_NS, target)

    signals = {"clk": clk, pattern.SAE: sae, "i(vvdd)": vdd_current, "i(vvdda)": vdda_current}
    signals.update({f"xdut.xcore.rwl{word}": line for word, line in enumerate(rwl)})
    signals.update({f"q{bit}": line for bit, line in enumerate(q)})
    return signals


def sample(signals, stop):
    """Return the time grid (s) and vectors of the breakpoints, exact between them."""
    times = {0.0, stop}
    for signal in signals.values():
        times.update(time for time in signal.times if time <= stop)
    time = np.array(sorted(times))
    vectors = {name: np.interp(time, signal.times, signal.values) for name, signal in signals.items()}
    return time * 1e-9, vectors


def measure(sequence=None, stop=None, **knobs):
    sequence = sequence or cycles()
    stop = stop or edge_ns(len(sequence))
    return measure_pattern(waveforms(*sample(stand_in(sequence, **knobs), stop)), VDD, sequence)


def write_raw(path, time, vectors):
    """Write a binary raw file laid out as ngspice's write command does."""
    names = list(vectors)
    lines = [
        "Title: pattern stand-in",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {time.size}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    for index, name in enumerate(names, start=1):
        kind = "current" if name.startswith("i(") else "voltage"
        written = name if kind == "current" else f"v({name})"
        lines.append(f"\t{index}\t{written}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([time] + [vectors[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.tobytes())


# ngspice's closing lines of a pattern run, as `rusage time traniter tranpoints` prints them
RUN_LOG = "Total analysis time (seconds) = 1.5\n\nTransient iterations = 8445\n\nTransient timepoints = 1850\n"


def run_post(directory, vdd="1.2", log=RUN_LOG):
    if log is not None:
        (Path(directory) / "run.log").write_text(log)
    return post_script.run(ROOT / "benches" / "pattern.py", directory, vdd)


# measure the helpers on signals with known crossings

def test_crossings_direction_and_interpolation():
    print("crossings of a triangle at 0.3")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert pattern.crossings(time, signal, 0.3, +1) == pytest.approx([0.3, 2.3])
    assert pattern.crossings(time, signal, 0.3, -1) == pytest.approx([1.7])
    assert pattern.crossings(time, signal, 0.3) == pytest.approx([0.3, 1.7, 2.3])


def test_settle_time_takes_last_entry():
    print("a 1 that glitches out of its band settles on its second entry")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 1.2, 1.2, 0.9, 1.2, 1.2])
    settled = pattern.settle_time(time, signal, 1.2, 1, 0.0, 5.0)
    assert settled == pytest.approx(3.0 + 0.18 / 0.3)
    assert pattern.settle_time(time, signal, 1.2, 1, 0.0, 3.0) is None


def test_settle_time_of_a_zero():
    print("a falling bit settles below 0.1 vdd")
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([1.2, 1.2, 0.0])
    assert pattern.settle_time(time, signal, 1.2, 0, 0.0, 2.0) == pytest.approx(1.0 + 1.08 / 1.2)
    assert pattern.settle_time(time, signal, 1.2, 1, 0.0, 2.0) is None


def test_supply_energy_sign_and_window():
    print("energy of a 1 mA pulse cut by the window")
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -1e-3, -1e-3])
    assert pattern.supply_energy(time, current, 1.2, 0.5e-9, 2.5e-9) == pytest.approx(2.4e-12)
    assert pattern.supply_energy(time, -current, 1.2, 0.5e-9, 2.5e-9) == pytest.approx(-2.4e-12)


def test_clock_edge_ignores_falling_crossing():
    print("a falling CLK edge at the nominal time is passed over")
    time = np.array([0.0, 9.95, 10.05, 11.95, 12.05, 20.0]) * 1e-9
    clk = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert pattern.clock_edge(time, clk, 1.2, 10e-9, 10e-9) == pytest.approx(12e-9)


def test_clock_edge_out_of_window_fails():
    print("a CLK that rises half a period late is refused")
    time = np.array([0.0, 14.95, 15.05, 20.0]) * 1e-9
    clk = np.array([0.0, 0.0, 1.2, 1.2])
    with pytest.raises(MeasurementError, match="no rising CLK edge"):
        pattern.clock_edge(time, clk, 1.2, 10e-9, 10e-9)


# measure the whole pattern on the stand-in macro

def test_ideal_macro():
    print("ideal stand-in over the whole cycle list")
    result = measure()
    counted = sum(cycle.counted for cycle in cycles())
    assert counted * BITS == 512
    assert result.bits_correct == 512
    assert result.bit_errors == 0
    assert result.q_edges == 512
    assert result.access_ns == pytest.approx(ACCESS_NS, abs=1e-6)
    assert result.read_pj == pytest.approx(READ_PJ, rel=1e-6)
    assert result.rwl_ns == pytest.approx(RWL_NS, abs=1e-6)
    assert result.sae_ns == pytest.approx(SAE_NS, abs=1e-6)
    assert result.sae_rise_ns == pytest.approx(0.8 * EDGE_NS, abs=1e-6)
    assert result.sae_fall_ns == pytest.approx(SAE_FALL_NS, abs=1e-6)


def test_sae_rise_of_slowest_read():
    print("SAE rise timed on the slowest read only")
    result = measure(q_delay={30: 2.5}, sae_ramp={30: 1.0, 60: 2.0})
    assert result.slowest_cycle == 30
    assert result.sae_rise_ns == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("slow, fast", [(30, 60), (60, 30)])
def test_sae_fall_of_slowest_read(slow, fast):
    print(f"SAE falls 1.6 ns after CLK in cycle {slow}, the slowest read, and 0.7 ns in cycle {fast}")
    result = measure(q_delay={slow: 2.5, fast: 2.0}, sae_fall={slow: 1.6, fast: 0.7})
    assert result.slowest_cycle == slow
    assert result.sae_fall_ns == pytest.approx(1.6, abs=1e-6)


def test_sae_fall_before_clock_is_negative():
    print("SAE that falls 0.4 ns before CLK gives a negative figure")
    result = measure(q_delay={30: 2.5}, sae_fall={30: -0.4})
    assert result.sae_fall_ns == pytest.approx(-0.4, abs=1e-6)


def test_sae_that_stays_high_fails():
    print("SAE that never falls in the slowest read")
    with pytest.raises(MeasurementError, match="SAE never falls"):
        measure(q_delay={30: 2.5}, sae_fall={30: None})


def test_sae_short_of_rail_fails():
    print("SAE that stops at 0.85 VDD before CLK falls")
    with pytest.raises(MeasurementError, match="never reaches"):
        measure(q_delay={30: 2.5}, sae_level={30: 0.85})


@pytest.mark.parametrize("slow, fast", [(30, 60), (60, 30)])
def test_slowest_read_wins_either_order(slow, fast):
    print(f"cycle {slow} slower than cycle {fast}")
    result = measure(q_delay={slow: 2.5, fast: 2.0}, sae_delay={slow: 1.4})
    assert result.access_ns == pytest.approx(2.5 + 0.18, abs=1e-6)
    assert result.slowest_cycle == slow
    assert result.sae_ns == pytest.approx(1.4, abs=1e-6)
    assert result.bits_correct == 512


@pytest.mark.parametrize("slow, fast", [(3, 12), (12, 3)])
def test_slowest_bit_wins_either_order(slow, fast):
    print(f"bit {slow} slower than bit {fast} in cycle 40")
    result = measure(q_delay={(40, slow): 3.0, (40, fast): 2.2})
    assert result.access_ns == pytest.approx(3.18, abs=1e-6)
    assert result.slowest_cycle == 40


def test_rwl_of_slowest_read():
    print("RWL timed on the addressed word of the slowest read")
    index = 57
    result = measure(q_delay={index: 2.0}, rwl_delay={index: 0.8, 18: 0.3})
    assert result.slowest_cycle == index
    assert result.rwl_ns == pytest.approx(0.8, abs=1e-6)


def test_access_from_clock_crossing():
    print("access taken from the CLK crossing 0.4 ns after the nominal edge")
    result = measure(clock_delay=0.4)
    assert result.access_ns == pytest.approx(ACCESS_NS, abs=1e-6)
    assert result.read_pj == pytest.approx(READ_PJ, rel=1e-6)


def test_sae_before_clock_fails_read():
    print("SAE rising before CLK fails the read")
    result = measure(sae_delay={20: -0.3})
    assert result.bits_correct == 512 - BITS
    assert result.bit_errors == BITS
    assert result.q_edges == 512 - BITS


def test_sae_falling_crossing_is_not_taken():
    print("SAE that only falls in the read fails it")
    result = measure(sae_inverted={22})
    assert result.bits_correct == 512 - BITS
    assert result.q_edges == 512 - BITS


def test_q_before_sae_does_not_count():
    print("a bit that moves before SAE does not count")
    result = measure(q_delay={(24, 5): 1.0})
    assert result.bits_correct == 511
    assert result.q_edges == 511


def test_bit_right_without_toggle_does_not_count():
    print("bits that already hold the expected value do not count")
    sequence = [
        Cycle("read", 0, 0x0000),
        Cycle("read", 1, 0x00FF, counted=True),
        Cycle("read", 1, 0x00FF, counted=True),
        Cycle("idle"),
    ]
    result = measure(sequence)
    assert result.bits_correct == 8
    assert result.q_edges == 8
    assert result.bit_errors == 24
    assert result.access_ns == pytest.approx(ACCESS_NS, abs=1e-6)


@pytest.mark.parametrize("index", [26, 55])
def test_wrong_word_counts_errors(index):
    print(f"a read in cycle {index} that keeps one bit, which the next read then finds already set")
    data = cycles()[index].data
    result = measure(output={index: data ^ (1 << 9)})
    assert result.bits_correct == 510
    assert result.bit_errors == 2
    assert result.q_edges == 510


def test_unsettled_bit_is_an_error():
    print("a bit that stops at 85% of the rail")
    result = measure(q_level={(28, 2): 0.85})
    assert result.bits_correct == 511
    assert result.q_edges == 512
    assert result.access_ns == pytest.approx(ACCESS_NS, abs=1e-6)


def test_no_settled_bit_fails():
    print("no bit settles anywhere")
    sequence = [Cycle("read", 0, 0x0000), Cycle("read", 1, 0x0000, counted=True), Cycle("idle")]
    with pytest.raises(MeasurementError, match="no bit"):
        measure(sequence)


def test_energy_is_the_mean_of_reads():
    print("one read with three times the pulse charge")
    result = measure(read_scale={36: 3.0})
    # 31 reads of 2.436 pJ and one of 1.2 V x 6.03 pC = 7.236 pJ
    assert result.read_pj == pytest.approx((31 * 2.436 + 7.236) / 32, rel=1e-6)


def test_positive_current_gives_negative_energy():
    print("currents of the wrong sign give negative energy")
    sequence = cycles()
    time, vectors = sample(stand_in(sequence), edge_ns(len(sequence)))
    wave = waveforms(time, vectors)
    wave.supply = -wave.supply
    assert measure_pattern(wave, VDD, sequence).read_pj == pytest.approx(-READ_PJ, rel=1e-6)


def test_inverted_clock_fails():
    print("a clock of the wrong polarity is refused")
    with pytest.raises(MeasurementError, match="CLK"):
        measure(inverted_clock=True)


def test_short_waveform_fails():
    print("a waveform that ends before the last cycle")
    with pytest.raises(MeasurementError, match="ends"):
        measure(stop=edge_ns(len(cycles()) - 3))


# run the post script on raw files

def test_post_script_on_raw(tmp_path):
    print("post script on a binary raw file of the stand-in")
    sequence = cycles()
    write_raw(tmp_path / "pattern.raw", *sample(stand_in(sequence), stop_ns()))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    result = post_script.figures(run.stdout)
    assert list(result) == ["bits_correct", "bit_errors", "q_edges", "access_ns", "read_pj",
                            "rwl_ns", "sae_ns", "sae_rise_ns", "sae_fall_ns", "slowest_cycle",
                            "time_points", "newton_iterations"]
    assert result["bits_correct"] == 512
    assert result["bit_errors"] == 0
    assert result["q_edges"] == 512
    assert result["access_ns"] == pytest.approx(ACCESS_NS, abs=1e-4)
    assert result["read_pj"] == pytest.approx(READ_PJ, abs=1e-4)
    assert result["time_points"] == 1850
    assert result["newton_iterations"] == 8445


def test_post_script_without_run_log(tmp_path):
    print("raw file with no simulator log beside it")
    write_raw(tmp_path / "pattern.raw", *sample(stand_in(cycles()), stop_ns()))
    run = run_post(tmp_path, log=None)
    assert run.returncode != 0
    assert "run.log" in run.stderr


def test_post_script_supply_currents_add(tmp_path):
    print("VDDA current alone carries the read energy")
    time, vectors = sample(stand_in(cycles()), stop_ns())
    vectors["i(vvdda)"] = vectors["i(vvdda)"] + vectors["i(vvdd)"]
    vectors["i(vvdd)"] = np.zeros_like(time)
    write_raw(tmp_path / "pattern.raw", time, vectors)
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert post_script.figures(run.stdout)["read_pj"] == pytest.approx(READ_PJ, abs=1e-4)


def test_post_script_missing_vector(tmp_path):
    print("raw file without q7")
    time, vectors = sample(stand_in(cycles()), stop_ns())
    del vectors["q7"]
    write_raw(tmp_path / "pattern.raw", time, vectors)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "q7" in run.stderr
    assert run.stdout == ""


def test_post_script_short_raw(tmp_path):
    print("raw file that ends before the last cycle")
    write_raw(tmp_path / "pattern.raw", *sample(stand_in(cycles()), edge_ns(60)))
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "ends" in run.stderr


def test_post_script_missing_raw(tmp_path):
    print("run folder without pattern.raw")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "pattern.raw" in run.stderr


def test_post_script_garbled_raw(tmp_path):
    print("raw file of random bytes")
    (tmp_path / "pattern.raw").write_bytes(np.random.default_rng(7).bytes(4096))
    run = run_post(tmp_path)
    assert run.returncode != 0


def test_post_script_truncated_raw(tmp_path):
    print("raw file cut short in its data")
    write_raw(tmp_path / "pattern.raw", *sample(stand_in(cycles()), stop_ns()))
    content = (tmp_path / "pattern.raw").read_bytes()
    (tmp_path / "pattern.raw").write_bytes(content[:-1000])
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "truncated" in run.stderr


@pytest.mark.parametrize("vdd", [None, "", "one", "-1.2", "nan"])
def test_post_script_bad_vdd(tmp_path, vdd):
    print(f"SIGNOFF_VDD {vdd!r}")
    write_raw(tmp_path / "pattern.raw", *sample(stand_in(cycles()), stop_ns()))
    run = run_post(tmp_path, vdd)
    assert run.returncode != 0
    assert "SIGNOFF_VDD" in run.stderr


# run ngspice on the stand-in so that its own vector names and signs are read

def pwl_source(name, nodes, signal, scale=1.0):
    points = " ".join(f"{time:.6f}n {value * scale:.9g}" for time, value in zip(signal.times, signal.values))
    return f"{name} {nodes} pwl({points})"


def test_post_script_on_ngspice_raw(tmp_path):
    print("ngspice writes the stand-in, the post script reads it")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    signals = stand_in(cycles(), q_delay={44: 2.4})

    # place RWL inside xdut.xcore and SAE inside its column 0, so that their names are hierarchical
    column = [pwl_source("vsae", "sae 0", signals[pattern.SAE])]
    inner = ["xcol0 column"]
    inner += [pwl_source(f"vrwl{word}", f"rwl{word} 0", signals[f"xdut.xcore.rwl{word}"]) for word in range(WORDS)]
    outer = [pwl_source("vclk", "clk 0", signals["clk"])]
    outer += [pwl_source(f"vq{bit}", f"q{bit} 0", signals[f"q{bit}"]) for bit in range(BITS)]

    # draw each supply current through a current source, so ngspice gives it its own sign
    outer += ["vvdd vdd 0 1.2", pwl_source("iload", "vdd 0", signals["i(vvdd)"], -1.0)]
    outer += ["vvdda vdda 0 1.2", pwl_source("iloada", "vdda 0", signals["i(vvdda)"], -1.0)]
    saved = ["clk", pattern.SAE] + [f"xdut.xcore.rwl{word}" for word in range(WORDS)]
    saved += [f"q{bit}" for bit in range(BITS)] + ["i(vvdd)", "i(vvdda)"]
    deck = ["pattern stand-in", ".subckt column", *column, ".ends", ".subckt core", *inner, ".ends", ".subckt standin clk", "xcore core", ".ends",
            *outer, "xdut clk standin",
            ".control", f"tran 0.1n {stop_ns():g}n 0 1n", "write pattern.raw " + " ".join(saved),
            ".endc", ".end"]
    (tmp_path / "standin.sp").write_text("\n".join(deck) + "\n")

    simulation = subprocess.run([ngspice, "-b", "standin.sp"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    result = post_script.figures(run.stdout)
    assert result["bits_correct"] == 512
    assert result["q_edges"] == 512
    assert result["access_ns"] == pytest.approx(2.58, abs=1e-3)
    assert result["slowest_cycle"] == 44
    assert result["read_pj"] == pytest.approx(READ_PJ, rel=1e-3)
    assert result["rwl_ns"] == pytest.approx(RWL_NS, abs=1e-3)
    assert result["sae_ns"] == pytest.approx(SAE_NS, abs=1e-3)
    assert result["sae_fall_ns"] == pytest.approx(SAE_FALL_NS, abs=1e-3)
