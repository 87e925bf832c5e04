"""Pattern bench read measurement."""

import sys
from dataclasses import dataclass

import numpy as np

from pattern_sequence import BITS, PERIOD_NS, WORDS, cycles, edge_ns
from rawfile import RawFileError, read_transient
from run_cost import RunCostError, run_cost
from signoff_env import SettingError, run_settings

NS = 1e-9
PJ = 1e-12
SETTLE_BAND = 0.1
RISE_BAND = 0.1

# The CLK crossing must lie within a quarter period of its nominal edge, so a
# clock of the wrong polarity (rising half a period late) is refused.
CLOCK_WINDOW = 0.25

# Column 0's own sense enable, behind its buffer
SAE = "xdut.xcore.xcol0.sae"


class MeasurementError(Exception):
    pass


@dataclass
class Waveforms:
    time: np.ndarray
    clk: np.ndarray
    sae: np.ndarray
    rwl: np.ndarray
    q: np.ndarray
    supply: np.ndarray


@dataclass
class Read:
    cycle: int
    clock: float
    sae: float | None
    correct: int
    edges: int
    access: float | None
    energy: float


@dataclass
class Result:
    bits_correct: int
    bit_errors: int
    q_edges: int
    access_ns: float
    read_pj: float
    rwl_ns: float
    sae_ns: float
    sae_rise_ns: float
    sae_fall_ns: float
    slowest_cycle: int

    def lines(self):
        return [
            f"bits_correct = {self.bits_correct}",
            f"bit_errors = {self.bit_errors}",
            f"q_edges = {self.q_edges}",
            f"access_ns = {self.access_ns:.4f}",
            f"read_pj = {self.read_pj:.4f}",
            f"rwl_ns = {self.rwl_ns:.4f}",
            f"sae_ns = {self.sae_ns:.4f}",
            f"sae_rise_ns = {self.sae_rise_ns:.4f}",
            f"sae_fall_ns = {self.sae_fall_ns:.4f}",
            f"slowest_cycle = {self.slowest_cycle}",
        ]


def window(time, signal, start, stop):
    """Return the samples strictly inside (start, stop) with both ends interpolated."""
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    times = np.concatenate(([start], time[first:last], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[first:last],
                             [np.interp(stop, time, signal)]))
    return times, values


def crossings(time, signal, level, direction=0):
    """Return the times at which signal crosses level (+1 rising, -1 falling, 0 both)."""
    high = signal >= level
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    if direction > 0:
        found = rising
    elif direction < 0:
        found = falling
    else:
        found = rising | falling
    index = np.nonzero(found)[0]
    before = signal[index]
    after = signal[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def crossings_between(time, signal, level, start, stop, direction=0):
    times, values = window(time, signal, start, stop)
    found = crossings(times, values, level, direction)
    return found[(found > start) & (found < stop)]


def clock_edge(time, clk, vdd, nominal, period):
    """Return the rising CLK crossing of vdd/2 nearest the nominal edge."""
    edges = crossings(time, clk, vdd / 2, +1)
    if edges.size == 0:
        raise MeasurementError("CLK never rises through vdd/2")
    nearest = edges[np.argmin(np.abs(edges - nominal))]
    if abs(nearest - nominal) > CLOCK_WINDOW * period:
        raise MeasurementError(
            f"no rising CLK edge within {CLOCK_WINDOW * period / NS:g} ns of "
            f"{nominal / NS:g} ns (nearest at {nearest / NS:g} ns)"
        )
    return nearest


def settle_time(time, signal, vdd, bit, start, stop):
    """Return when signal last enters the band of its rail before stop, or None if it ends outside."""
    times, values = window(time, signal, start, stop)
    if bit:
        threshold = (1 - SETTLE_BAND) * vdd
        inside = values > threshold
    else:
        threshold = SETTLE_BAND * vdd
        inside = values < threshold
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    before, after = values[last], values[last + 1]
    return times[last] + (threshold - before) * (times[last + 1] - times[last]) / (after - before)


def rise_time(time, signal, vdd, start, stop):
    """Return the first 10 to 90% rise of signal after start, or raise if it does not finish before stop."""
    low = crossings_between(time, signal, RISE_BAND * vdd, start, stop, +1)
    if low.size == 0:
        raise MeasurementError(f"no rise through {RISE_BAND:g} VDD after {start / NS:g} ns")
    high = crossings_between(time, signal, (1 - RISE_BAND) * vdd, low[0], stop, +1)
    if high.size == 0:
        raise MeasurementError(f"the rise from {low[0] / NS:g} ns never reaches {1 - RISE_BAND:g} VDD "
                               f"before {stop / NS:g} ns")
    return high[0] - low[0]


def fall_after_clock(wave, vdd, read, period):
    """Return the time from CLK's falling crossing to SAE's in one read, both at vdd/2."""
    level = vdd / 2
    stop = read.clock + period
    clock = crossings_between(wave.time, wave.clk, level, read.clock, stop, -1)
    if clock.size == 0:
        raise MeasurementError(f"CLK never falls in the read of cycle {read.cycle}")
    sae = crossings_between(wave.time, wave.sae, level, read.sae, stop, -1)
    if sae.size == 0:
        raise MeasurementError(f"SAE never falls in the read of cycle {read.cycle}")
    return sae[0] - clock[0]


def supply_energy(time, current, vdd, start, stop):
    """Return vdd times the charge that the supplies deliver (ngspice sign) from start to stop."""
    times, values = window(time, current, start, stop)
    return vdd * np.sum(-(values[1:] + values[:-1]) / 2 * np.diff(times))


def measure_read(wave, vdd, cycle, index, clock, period):
    """Return the counted read of one cycle, whose rising CLK crossing is clock."""
    level = vdd / 2
    stop = clock + period
    energy = supply_energy(wave.time, wave.supply, vdd, clock, stop)

    # find the sense enable
    sae = crossings_between(wave.time, wave.sae, level, clock, stop, +1)
    if sae.size == 0:
        return Read(index, clock, None, 0, 0, None, energy)
    sae = sae[0]

    # judge each bit
    correct = 0
    edges = 0
    access = None
    for bit in range(BITS):
        q = wave.q[bit]
        expected = (cycle.data >> bit) & 1
        moved = crossings_between(wave.time, q, level, sae, stop).size > 0
        final = np.interp(stop, wave.time, q)
        if moved:
            edges += 1
        if not moved or (final > level) != bool(expected):
            continue
        settled = settle_time(wave.time, q, vdd, expected, clock, stop)
        if settled is None:
            continue
        correct += 1
        if access is None or settled - clock > access:
            access = settled - clock
    return Read(index, clock, sae, correct, edges, access, energy)


def measure_pattern(wave, vdd, sequence=None):
    """Return the pattern figures of the counted reads in sequence."""
    if sequence is None:
        sequence = cycles()
    period = PERIOD_NS * NS
    counted = [(index, cycle) for index, cycle in enumerate(sequence) if cycle.counted]
    if not counted:
        raise MeasurementError("the sequence has no counted read")

    # check the waveform covers every cycle
    end = wave.time[-1]
    last_edge = edge_ns(len(sequence) - 1) * NS
    if end < last_edge:
        raise MeasurementError(
            f"waveform ends at {end / NS:g} ns, before the last cycle's edge at {last_edge / NS:g} ns"
        )

    # measure each counted read
    reads = []
    for index, cycle in counted:
        clock = clock_edge(wave.time, wave.clk, vdd, edge_ns(index) * NS, period)
        if clock + period > end:
            raise MeasurementError(f"waveform ends inside the read of cycle {index}")
        reads.append(measure_read(wave, vdd, cycle, index, clock, period))

    # pick the slowest read
    settled = [read for read in reads if read.access is not None]
    if not settled:
        raise MeasurementError("no bit of any counted read settled on its rail")
    slowest = max(settled, key=lambda read: read.access)

    # time the addressed wordline of the slowest read
    address = sequence[slowest.cycle].address
    rwl = crossings_between(wave.time, wave.rwl[address], vdd / 2, slowest.clock,
                            slowest.clock + period, +1)
    if rwl.size == 0:
        raise MeasurementError(f"RWL{address} never rises in the read of cycle {slowest.cycle}")

    # time the slowest read's sense enable edge until CLK falls
    rise = rise_time(wave.time, wave.sae, vdd, slowest.clock, slowest.clock + period / 2)

    # time its falling edge from CLK's
    fall = fall_after_clock(wave, vdd, slowest, period)

    bits_correct = sum(read.correct for read in reads)
    return Result(
        bits_correct=bits_correct,
        bit_errors=len(reads) * BITS - bits_correct,
        q_edges=sum(read.edges for read in reads),
        access_ns=slowest.access / NS,
        read_pj=float(np.mean([read.energy for read in reads])) / PJ,
        rwl_ns=(rwl[0] - slowest.clock) / NS,
        sae_ns=(slowest.sae - slowest.clock) / NS,
        sae_rise_ns=rise / NS,
        sae_fall_ns=fall / NS,
        slowest_cycle=slowest.cycle,
    )


def vector_names():
    return (["clk", SAE] + [f"xdut.xcore.rwl{word}" for word in range(WORDS)]
            + [f"q{bit}" for bit in range(BITS)] + ["i(vvdd)", "i(vvdda)"])


def load_waveforms(path):
    return waveforms(*read_transient(path, vector_names()))


def waveforms(time, vectors):
    """Return the measured vectors of a transient as Waveforms."""
    return Waveforms(
        time=time,
        clk=vectors["clk"],
        sae=vectors[SAE],
        rwl=np.array([vectors[f"xdut.xcore.rwl{word}"] for word in range(WORDS)]),
        q=np.array([vectors[f"q{bit}"] for bit in range(BITS)]),
        supply=vectors["i(vvdd)"] + vectors["i(vvdda)"],
    )


def main():
    try:
        folder, vdd = run_settings()
        path = folder / "pattern.raw"
        wave = load_waveforms(path)
        print(f"pattern: {wave.time.size} points to {wave.time[-1] / NS:g} ns from {path}",
              file=sys.stderr)
        result = measure_pattern(wave, vdd)
        cost = run_cost((folder / "run.log").read_text())
    except (RawFileError, MeasurementError, SettingError, RunCostError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1

    for line in result.lines():
        print(line)
    for name, count in cost.items():
        print(f"{name} = {count}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
