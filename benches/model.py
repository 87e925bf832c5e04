#!/usr/bin/env python3
"""Real-number model against the transistors at one corner"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import make_benches as decks
import pattern_sequence as seq
from column_wires import capacitors
from pattern import MeasurementError, clock_edge, measure_read, vector_names, waveforms
from rawfile import read_transient
from signoff_env import SettingError, run_settings

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = [ROOT / "rtl" / "erdcell_model.sv", ROOT / "rtl" / "erdcell_ctrl.sv", HERE / "model_run.sv"]

# Worst offset of the amplifier with mismatch, from the offset rows' 30
# samples at ff_hot, sf_hot and ss on the centred amplifier (31.7 mV at most,
# at ff, 1.32 V, 125 C, column extracted). The model bench has no mismatch
# samples of its own.
OFFSET_MV = 32.0

# The macro starts from 0 V on every node but the states set by .ic, and at
# ss_cold it needs the first 6 ns to settle: an edge at 4 ns read 0.13 ns slower.
REFERENCE_EDGE_NS = 6.0
REFERENCE_RESET_NS = 2.0

# The transistor read is judged over 7 ns after its edge, which holds the
# slowest access (4.6 ns at ss, 1.0 V, 125 C) with room for Q to settle.
REFERENCE_WINDOW_NS = 7.0


class BenchError(RuntimeError):
    pass


def drawn_paths(text):
    """Name nets inside a drawn column by the extraction's flat names (xcol0.xb0.q to xcol0.xb0_q)."""
    def flatten(match):
        inner = match.group(2)
        if not inner:
            return match.group(0)
        return f"{match.group(1)}.{inner.replace('.', '_')}{match.group(3)}"

    return re.sub(r"\b(xcol\d*)\.((?:x[a-z0-9]+\.)*)([a-z0-9_]+)", flatten, text)


def figures(text):
    """Return the name = number lines of a log."""
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed figure line: {match.group(0)!r}") from None
    return found


def simulate(folder, name, text, header, netlist, drawn=True):
    """Write a deck with the corner's header and netlist, run ngspice on it, and return its log."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    if drawn:
        body = drawn_paths(body)
    deck = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    (run / "run.sp").write_text(deck)

    print(f"model: simulating {name}", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    output = (run / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} in {run}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "failed" in lowered or "no such vector" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return output


def need(found, names, deck):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def column_figures(log):
    return need(figures(log), ["t_indelay_ns", "t_hold_ns", "t_release_ns", "t_pch_ns", "t_rwl_ns",
                               "t_sae_ns", "slope_v_per_ns", "one_signal_mv",
                               "zero_signal_mv"], "model_column")


def cell_figures(log):
    return need(figures(log), ["i_read_ua", "i_selected_na", "i_leak_on_na", "i_leak_off_na",
                               "c_port_ff"], "model_cell")


def amplifier_cases(log):
    """Return (pre_mv, kick_mv, decide_ns, output_ns) of each amplifier case."""
    cases = []
    for line in log.splitlines():
        if line.startswith("amplifier_case"):
            words = line.split()
            if len(words) != 5:
                raise BenchError(f"unparsed amplifier line: {line!r}")
            cases.append(tuple(float(word) for word in words[1:]))
    if len(cases) != 6:
        raise BenchError(f"model_amp printed {len(cases)} cases, not 6")
    return cases


def amplifier_fit(cases, vdd):
    """Return t0, tau, the kickback residues and the output stage from the amplifier cases."""
    ones = [case for case in cases if case[0] > 0]
    zeros = [case for case in cases if case[0] < 0]
    if len(ones) != 3 or len(zeros) != 3:
        raise BenchError("the amplifier cases are not three of each sign")
    kick_one = float(np.mean([case[1] for case in ones]))
    kick_zero = float(np.mean([case[1] for case in zeros]))

    # decision time against ln(VDD / 2 / dV) after the kickback
    effective = [abs(pre + (kick_one if pre > 0 else kick_zero)) * 1e-3 for pre, _, _, _ in cases]
    if min(effective) <= 0:
        raise BenchError("an amplifier case has no signal left after the kickback")
    x = np.log(vdd / 2 / np.array(effective))
    y = np.array([case[2] for case in cases])
    tau, t0 = np.polyfit(x, y, 1)
    if tau <= 0:
        raise BenchError(f"the amplifier's fitted tau is {tau:.4g} ns")
    worst = float(np.max(np.abs(t0 + tau * x - y)))
    return {
        "t0_ns": float(t0),
        "tau_ns": float(tau),
        "kick_one_mv": kick_one,
        "kick_zero_mv": kick_zero,
        "t_rise_ns": float(np.mean([case[3] for case in ones])),
        "t_fall_ns": float(np.mean([case[3] for case in zeros])),
    }, worst


def bitline_wire_ff(netlist_text):
    """Return the extracted RBL wire of the drawn column (fF)."""
    match = re.search(r"^\.subckt erdcell_column\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("the netlist has no erdcell_column")
    total = sum(value for pair, value in capacitors(match.group(0)).items() if "rbl" in pair)
    if total <= 0:
        raise BenchError("the drawn column's netlist has no RBL capacitance")
    return total


def parameters(column, cell, amplifier, wire_ff, vdd):
    """Return the model's parameters from the block figures."""
    found = {name: column[name] for name in ("t_indelay_ns", "t_hold_ns", "t_release_ns", "t_pch_ns",
                                             "t_rwl_ns", "t_sae_ns")}
    found.update({name: cell[name] for name in ("i_read_ua", "i_leak_on_na", "i_leak_off_na",
                                                "i_selected_na")})

    # RBL capacitance from the read current and the drawn column's slope
    total_ff = cell["i_read_ua"] / column["slope_v_per_ns"]
    found["c_cell_ff"] = cell["c_port_ff"] + wire_ff / seq.WORDS
    found["c_fixed_ff"] = total_ff - seq.WORDS * found["c_cell_ff"]
    if found["c_fixed_ff"] <= 0:
        raise BenchError(f"the RBL of {total_ff:.2f} fF is less than its {seq.WORDS} cells' "
                         f"{seq.WORDS * found['c_cell_ff']:.2f} fF")

    # What the drawn column's stored 1 lost by SAE beyond its leakage is coupling
    others = seq.WORDS - 1
    floating_ns = column["t_sae_ns"] - column["t_pch_ns"]
    wordline_ns = column["t_sae_ns"] - column["t_rwl_ns"]
    leak_one_mv = (others * cell["i_leak_on_na"] * floating_ns + cell["i_selected_na"] * wordline_ns) / total_ff
    found["coupling_mv"] = (1 - decks.VREF_FRACTION) * vdd * 1e3 - leak_one_mv - column["one_signal_mv"]

    # The stored 0's fall at SAE sets when its read current effectively starts
    leak_zero_mv = others * cell["i_leak_off_na"] * floating_ns / total_ff
    fall_mv = (column["zero_signal_mv"] + (1 - decks.VREF_FRACTION) * vdd * 1e3
               - found["coupling_mv"] - leak_zero_mv)
    found["t_read_ns"] = column["t_sae_ns"] - fall_mv / (column["slope_v_per_ns"] * 1e3)

    found.update(amplifier)
    found["offset_mv"] = OFFSET_MV
    return found, total_ff


def model_reads(folder, params_path, cycles, vdd, words=seq.WORDS):
    """Run the model on a cycle list in Icarus and return its reads as (cycle, word, q, access, signal, errors)."""
    run = folder / "model"
    run.mkdir(parents=True, exist_ok=True)
    cycle_file = run / "cycles.txt"
    cycle_file.write_text("".join(f"{cycle.op} {cycle.address} {cycle.data:04x}\n" for cycle in cycles))
    binary = run / "model_run.vvp"
    print("model: running the model in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_run", f"-Pmodel_run.WORDS={words}",
                               "-o", str(binary)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdd={vdd}", f"+vref={decks.VREF_FRACTION * vdd}", f"+erdcell_parameters={params_path}",
                             f"+cycles={cycle_file}"], capture_output=True, text=True, cwd=run)
    (run / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "done" not in result.stdout:
        raise BenchError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    reads = []
    for line in result.stdout.splitlines():
        words_ = line.split()
        if words_[:1] == ["read"]:
            if len(words_) != 7:
                raise BenchError(f"unparsed model line: {line!r}")
            reads.append((int(words_[1]), int(words_[2]), words_[3], float(words_[4]),
                          float(words_[5]), int(words_[6])))
    return reads


def wrong_bits(q, expected):
    """Return the bits of the hex word q that differ from expected, counting every unknown bit."""
    if "x" in q.lower() or "z" in q.lower():
        return seq.BITS
    return bin(int(q, 16) ^ expected).count("1")


def array_before(cycles, index, words=seq.WORDS):
    """Return the stored words before cycle index, None where nothing was written."""
    array = [None] * words
    for cycle in cycles[:index]:
        if cycle.write:
            array[cycle.address] = cycle.data
    return array


def reference_deck(array, word, previous):
    """Return a deck that reads word once from the macro holding array, Q starting at previous."""
    edge = REFERENCE_EDGE_NS
    stop = edge + REFERENCE_WINDOW_NS + 1.0
    lines = ["model reference: one read of the macro on transistors"]
    lines += decks.supplies() + [""]
    lines += ["* clock, reset and a read of one word"]
    lines += decks.pwl_driver("clk", [(0.0, "0"), (edge, "1"), (edge + seq.PERIOD_NS / 2, "0")], "sg13g2_buf_4")
    lines += decks.pwl_driver("rst_n", [(0.0, "0"), (REFERENCE_RESET_NS, "1")])
    lines += decks.static_driver("ce", 1) + decks.static_driver("we", 0)
    for bit in range(4):
        lines += decks.static_driver(f"a{bit}", word >> bit & 1)
    for bit in range(seq.BITS):
        lines += decks.static_driver(f"d{bit}", 0)
    lines += [""] + decks.macro_includes() + decks.macro_instance() + [""] + decks.q_loads() + [""]
    lines += ["* KLU factors the macro's matrix faster than Sparse", ".option klu", ""]

    # stored words and the output latches' previous read
    states = {(bit, address): value >> bit & 1
              for address, value in enumerate(array) for bit in range(seq.BITS)}
    lines += ["* stored data"] + decks.cell_states(states, core="xdut.xcore", flat=True) + [""]
    lines += ["* output latches hold the previous read"]
    for bit in range(seq.BITS):
        high = previous >> bit & 1
        lines.append(f".ic v(xdut.xcore.xcol{bit}.xsa_lq)={{{high}*vdd}} "
                     f"v(xdut.xcore.xcol{bit}.xsa_lqb)={{{1 - high}*vdd}}")
    saves = [name if name.startswith("i(") else f"v({name})" for name in vector_names()]
    lines += [
        "",
        ".control",
        "save " + " ".join(saves),
        f"tran {decks.PRINT_STEP_NS / 2:g}n {stop:g}n 0 {decks.MAX_STEP_NS / 3:g}n uic",
        "write reference.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def reference_read(folder, header, netlist, array, word, previous, vdd):
    """Return (correct bits, access ns or None, sae ns or None) of the transistor read."""
    text, _ = reference_deck(array, word, previous)
    run = folder / "reference"
    simulate(folder, "reference", text, header, netlist, drawn=False)
    wave = waveforms(*read_transient(run / "reference.raw", vector_names()))
    window = REFERENCE_WINDOW_NS * 1e-9
    clock = clock_edge(wave.time, wave.clk, vdd, REFERENCE_EDGE_NS * 1e-9, window)
    if clock + window > wave.time[-1] + 1e-12:
        raise BenchError("the reference read ends before its window does")
    read = measure_read(wave, vdd, seq.Cycle("read", word, array[word]), 0, clock, window)
    access = None if read.access is None else read.access * 1e9
    sense = None if read.sae is None else (read.sae - clock) * 1e9
    return read.correct, access, sense


def main():
    try:
        folder, vdd = run_settings()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (SettingError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    try:
        # block runs at the corner
        column = column_figures(simulate(folder, "column", (HERE / "model_column.sp").read_text(),
                                         header, netlist))
        cell = cell_figures(simulate(folder, "cell", (HERE / "model_cell.sp").read_text(),
                                     header, netlist, drawn=False))
        amplifier, fit_ns = amplifier_fit(amplifier_cases(simulate(
            folder, "amplifier", (HERE / "model_amp.sp").read_text(), header, netlist)), vdd)
        wire_ff = bitline_wire_ff(Path(netlist).read_text())
        params, total_ff = parameters(column, cell, amplifier, wire_ff, vdd)
        params_path = folder / "erdcell_model.params"
        params_path.write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))
        print(f"model: RBL {total_ff:.2f} fF, decision fit within {fit_ns * 1e3:.1f} ps", flush=True)

        # the model's pattern and its slowest read
        cycles = seq.cycles()
        reads = model_reads(folder, params_path, cycles, vdd)
        counted = {index for index, cycle in enumerate(cycles) if cycle.counted}
        by_cycle = {read[0]: read for read in reads}
        missing = sorted(counted - by_cycle.keys())
        if missing:
            raise BenchError(f"the model made no read in cycle {missing[0]}")
        model_errors = sum(wrong_bits(by_cycle[index][2], cycles[index].data) for index in counted)
        slowest = max((by_cycle[index] for index in counted), key=lambda read: read[3])
        index, word = slowest[0], slowest[1]
        previous_read = max(read[0] for read in reads if read[0] < index)
        previous = int(by_cycle[previous_read][2], 16)
        print(f"model: slowest read is word {word} in cycle {index}, {slowest[3]:.4f} ns", flush=True)

        # the same read on transistors
        array = array_before(cycles, index)
        if any(value is None for value in array):
            raise BenchError(f"a word is unwritten before cycle {index}")
        correct, reference, sense = reference_read(folder, header, netlist, array, word, previous, vdd)
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"access_ns = {slowest[3]:.4f}")
    print(f"sense_ns = {params['t_sae_ns']:.4f}")
    print(f"signal_mv = {slowest[4]:.2f}")
    print(f"model_errors = {model_errors}")
    print(f"reference_errors = {seq.BITS - correct}")
    print(f"rbl_ff = {total_ff:.3f}")
    if sense is not None:
        print(f"reference_sense_ns = {sense:.4f}")
    if reference is None:
        print("model: no bit of the transistor read settled, so the model has no reference", file=sys.stderr)
        return 0
    print(f"reference_ns = {reference:.4f}")
    print(f"error_pct = {100 * abs(slowest[3] - reference) / reference:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
