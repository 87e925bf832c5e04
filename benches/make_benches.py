#!/usr/bin/env python3
"""Type out the macro-level decks and the row-line load of the columns they leave out."""

import sys
from pathlib import Path

import pattern_sequence as seq
from pattern import vector_names

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
import make_core  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from netlist import read_devices  # noqa: E402

HERE = Path(__file__).resolve().parent
WORDS = seq.WORDS
BITS = seq.BITS
EDGE_NS = 0.1
# VREF as a fraction of VDD. It balances the stored 1's signal, about
# (1 - fraction) VDD, against the weakest stored 0 at ss, 1.0 V, -40 C.
VREF_FRACTION = 0.83
READ_COLUMNS = 2

# Let the pattern's step grow to 0.3 ns between edges. That saves a twelfth
# of the CPU time and moves the access time at ss, 1.0 V, 125 C by 41 ps
# later, because the settling tails of Q are sampled more coarsely. A 1 ns
# maximum step moved the crossings by more than a percent.
PRINT_STEP_NS = 0.1
MAX_STEP_NS = 0.3

# The one-word read decks print every 20 ps but let the step grow to 0.1 ns,
# which saves a sixth of their CPU time and moved the stored-0 signal at
# ss_cold by 0.14 mV and SAE by 5 ps.
READ_MAX_STEP_NS = 0.1


def names(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def supplies():
    return [
        "* supplies, the bench drivers on their own source",
        "VVDD vdd 0 {vdd}",
        "VVDDA vdda 0 {vdd}",
        "VBUF vbuf 0 {vdd}",
        "",
        "* reference from its own source through 1 kOhm",
        f"VVREF vrefsrc 0 {{{VREF_FRACTION}*vdd}}",
        "RVREF vrefsrc vref 1k",
    ]


def driver(pin, source, cell="sg13g2_buf_1"):
    return [f"X{pin}BUF {pin} {source} vbuf 0 {cell}"]


def static_driver(pin, level):
    value = "{vdd}" if level else "0"
    return [f"V{pin}SRC {pin}_src 0 {value}"] + driver(pin, f"{pin}_src")


def pwl_driver(pin, points, cell="sg13g2_buf_1"):
    """Return a PWL source through a kit buffer; points are (ns, level)."""
    def value(level):
        return "{vdd}" if level == "1" else "0"

    level_now = points[0][1]
    body = [f"0 {value(level_now)}"]
    for time_ns, level in points[1:]:
        if level == level_now:
            continue
        body.append(f"{time_ns:.3f}n {value(level_now)}")
        body.append(f"{time_ns + EDGE_NS:.3f}n {value(level)}")
        level_now = level
    return [f"V{pin}SRC {pin}_src 0 pwl({' '.join(body)})"] + driver(pin, f"{pin}_src", cell)


def q_loads():
    return ["* output loads"] + [f"CQ{bit} q{bit} 0 10f" for bit in range(BITS)]


def cell_states(states, core="xdut", flat=False):
    """Return .ic lines from {(bit, word): value} for the columns inside core ("" for the top).

    flat names the nets of the extracted column (xb0_q) instead of the schematic's (xb0.q).
    """
    lines = []
    prefix = f"{core}." if core else ""
    joint = "_" if flat else "."
    for (bit, word), value in sorted(states.items()):
        high, low = ("q", "qb") if value else ("qb", "q")
        path = f"{prefix}xcol{bit}.xb{word}"
        lines.append(f".ic v({path}{joint}{high})={{vdd}} v({path}{joint}{low})=0")
    return lines


def core_instance(address_nets, data_nets, read, write, hold="hold"):
    return [
        "* device under test",
        ".include $ROOT/cells/erdcell_core.sp",
        f"Xdut clk {address_nets} {data_nets}",
        f"+ {read} {write} {hold} {names('q', BITS)} vref vdd vdda 0 erdcell_core",
    ]


def core_loads():
    """Return the wires and capacitors that erdcell_core holds outside its blocks, on bench nets."""
    lines = []
    for line in make_core.core().splitlines():
        words = line.split()
        if not words or words[0][0] != "X" or len(words) < 4:
            continue
        if words[3] not in ("cparasitic", "cap_cmim"):
            continue
        nodes = ["0" if node == "VSS" else node.lower() for node in words[1:3]]
        lines.append(" ".join([words[0].capitalize()] + nodes + words[3:]))
    return lines


def read_column_lines(title, clock):
    """Return the lines of a one-word read by two drawn columns with the rest's load."""
    lines = [title]
    lines += supplies() + [""]
    lines += ["* read word 0 on one rising edge"]
    lines += pwl_driver("clk", clock, "sg13g2_buf_4")
    for bit in range(4):
        lines += static_driver(f"addr{bit}", 0)
    for bit in range(READ_COLUMNS):
        lines += static_driver(f"data{bit}", 0)
    lines += static_driver("read", 1) + static_driver("write", 0)

    rwl = names("rwl", WORDS)
    wwl = names("wwl", WORDS)
    lines += [
        "",
        "* timing and decode as in erdcell_core",
        "Xtim clk read write wl_en wr_en pch_n saen hold vdd 0 erdcell_timer",
        f"Xdec {names('addr', 4)} wl_en read write",
        f"+ {rwl}",
        f"+ {wwl} vdd 0 erdcell_decoder",
        "",
        "* column 0 reads a stored 1, column 1 a stored 0",
    ]
    for bit in range(READ_COLUMNS):
        lines += [
            f"Xwd{bit} data{bit} hold wr_en wbl{bit} wblb{bit} vdd 0 erdcell_writedriver",
            f"Xcol{bit} q{bit} wbl{bit} wblb{bit}",
            f"+ {rwl}",
            f"+ {wwl} pch_n saen vref vdd vdda 0 erdcell_column",
        ]
    lines += [
        "",
        "* the other fourteen columns, half of them storing 0 in word 0",
        ".include $ROOT/benches/erdcell_rowload.sp",
        "Xwordload",
        f"+ {rwl}",
        f"+ {wwl}",
        f"+ vdd 0 erdcell_wordload columns={BITS - READ_COLUMNS} zeros={(BITS - READ_COLUMNS) // 2}",
        f"Xsenseload pch_n saen vref vdd 0 erdcell_senseload columns={BITS - READ_COLUMNS}",
        f"Xdriverload hold wr_en vdd 0 erdcell_driverload columns={BITS - READ_COLUMNS}",
        "",
        "* the core's own wires and reference decoupling, as in erdcell_core",
    ]
    lines += core_loads()
    lines += [
        "",
        "* output loads",
    ]
    lines += [f"CQ{bit} q{bit} 0 10f" for bit in range(READ_COLUMNS)]
    lines += ["", "* millivolt differences are measured", ".option reltol=1e-4", ""]

    # Column 0 reads a 1 against 15 leaking 0s, column 1 reads a 0 beside
    # 15 stored 1s that don't help it.
    states = {}
    for bit in range(READ_COLUMNS):
        stored = 1 - bit
        for word in range(WORDS):
            states[(bit, word)] = stored if word == 0 else 1 - stored
    lines += ["* stored data"] + cell_states(states, core="") + [""]

    # Start the bitlines and reference nodes precharged, because uic starts
    # every other node at 0 V.
    lines += ["* precharged bitlines and reference nodes"]
    for bit in range(READ_COLUMNS):
        lines.append(f".ic v(xcol{bit}.rbl)={{vdd}} v(xcol{bit}.xsa.ref)={{{VREF_FRACTION}*vdd}}")
    lines.append(".ic v(xsenseload.ref)={" f"{VREF_FRACTION}*vdd" "} v(xsenseload.rbl)={vdd}")
    lines.append("")
    return lines


def readsignal():
    edge = 4.0
    lines = read_column_lines("readsignal: read signal at the sense instant, 15 cells leaking against it",
                              [(0, "0"), (edge, "1")])
    saves = ["v(vdd)", "v(xcol0.sae)"]
    for bit in range(READ_COLUMNS):
        col = f"xcol{bit}"
        saves += [f"v({col}.rbl)", f"v({col}.xsa.ref)", f"v({col}.xsa.out1)", f"v({col}.xsa.out2)"]
    control = [
        ".control",
        "save " + " ".join(saves),
        f"tran 20p {edge + 5}n 0 {READ_MAX_STEP_NS:g}n uic",
        "meas tran supply find v(vdd) at=1n",
        "let half = supply / 2",
        f"meas tran t_sae when v(xcol0.sae)=$&half rise=1 from={edge - 1:g}n",
        "let low = supply * 0.1",
        "let high = supply * 0.9",
        f"meas tran t_sae_low when v(xcol0.sae)=$&low rise=1 from={edge - 1:g}n",
        f"meas tran t_sae_high when v(xcol0.sae)=$&high rise=1 from={edge - 1:g}n",
        f"let signal = unitvec({READ_COLUMNS})",
        f"let split_signal = unitvec({READ_COLUMNS})",
    ]
    for bit in range(READ_COLUMNS):
        col = f"xcol{bit}"
        rbl, ref = f"v({col}.rbl)", f"v({col}.xsa.ref)"
        out1, out2 = f"v({col}.xsa.out1)", f"v({col}.xsa.out2)"
        if bit == 0:
            diff, split = f"{rbl} - {ref}", f"{out2} - {out1}"
        else:
            diff, split = f"{ref} - {rbl}", f"{out1} - {out2}"
        control += [
            f"let diff{bit} = {diff}",
            f"let split{bit} = {split}",
            f"meas tran s{bit} find diff{bit} at=t_sae",
            f"meas tran t_split{bit} when split{bit}=$&half rise=1",
            f"meas tran p{bit} find diff{bit} at=t_split{bit}",
            f"let signal[{bit}] = s{bit}",
            f"let split_signal[{bit}] = p{bit}",
        ]
    control += [
        "let signal_mv = vecmin(signal) * 1000",
        "let split_signal_mv = vecmin(split_signal) * 1000",
        f"let sae_ns = (t_sae - {edge}e-9) * 1e9",
        'echo "signal_mv = $&signal_mv"',
        'echo "split_signal_mv = $&split_signal_mv"',
        'echo "sae_ns = $&sae_ns"',
        "let sae_rise_ns = (t_sae_high - t_sae_low) * 1e9",
        'echo "sae_rise_ns = $&sae_rise_ns"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def model_column():
    edge, fall = 4.0, 9.0
    lines = read_column_lines("model column: timer, decoder and two drawn columns for the model's parameters",
                              [(0, "0"), (edge, "1"), (fall, "0")])
    lines += [
        "* input delay cell into a control latch",
        *pwl_driver("ain", [(0, "0"), (1.0, "1"), (2.5, "0")]),
        "Xdelay ain aout vdd 0 erdcell_indelay",
        "Xdelayload aq aout hold vdd vdd 0 sg13g2_dllrq_1",
        "",
    ]
    saves = ["v(vdd)", "v(clk)", "v(hold)", "v(pch_n)", "v(rwl0)", "v(xcol0.sae)", "v(ain)", "v(aout)",
             "v(xcol0.rbl)", "v(xcol0.xsa.ref)", "v(xcol1.rbl)", "v(xcol1.xsa.ref)"]
    control = [
        ".control",
        "save " + " ".join(saves),
        f"tran 20p {fall + 3}n 0 {READ_MAX_STEP_NS:g}n uic",
        "meas tran supply find v(vdd) at=1n",
        "let half = supply / 2",
        "",
        "* timer and decoder edges",
        "meas tran t_clk when v(clk)=$&half rise=1 from=3n",
        "meas tran t_clk_fall when v(clk)=$&half fall=1 from=3n",
        "meas tran t_hold when v(hold)=$&half rise=1 from=3n",
        "meas tran t_release when v(hold)=$&half fall=1 from=t_clk_fall",
        "meas tran t_pch when v(pch_n)=$&half rise=1 from=3n",
        "meas tran t_rwl when v(rwl0)=$&half rise=1 from=3n",
        "meas tran t_sae when v(xcol0.sae)=$&half rise=1 from=3n",
        "",
        "* input delay, the slower edge",
        "meas tran t_in_rise when v(ain)=$&half rise=1",
        "meas tran t_out_rise when v(aout)=$&half rise=1",
        "meas tran t_in_fall when v(ain)=$&half fall=1",
        "meas tran t_out_fall when v(aout)=$&half fall=1",
        "let delay_rise = t_out_rise - t_in_rise",
        "let delay_fall = t_out_fall - t_in_fall",
        "let t_indelay_ns = delay_rise * 1e9",
        "if delay_fall > delay_rise",
        "  let t_indelay_ns = delay_fall * 1e9",
        "end",
        "",
        "* column 1 reads its 0, the slope from 30 to 100 mV below the supply",
        "* Stop the slope 100 mV down, because an SAE that fires early kicks RBL",
        "* near 150 mV and the slope would then miss the cells' capacitance.",
        "let upper = supply - 0.03",
        "let lower = supply - 0.10",
        "meas tran t_upper when v(xcol1.rbl)=$&upper fall=1 from=t_rwl",
        "meas tran t_lower when v(xcol1.rbl)=$&lower fall=1 from=t_rwl",
        "let slope_v_per_ns = 0.07 / ((t_lower - t_upper) * 1e9)",
        "",
        "* read signals at the sense instant",
        "let diff0 = v(xcol0.rbl) - v(xcol0.xsa.ref)",
        "let diff1 = v(xcol1.xsa.ref) - v(xcol1.rbl)",
        "meas tran s0 find diff0 at=t_sae",
        "meas tran s1 find diff1 at=t_sae",
        "",
        "let t_hold_ns = (t_hold - t_clk) * 1e9",
        "let t_release_ns = (t_release - t_clk_fall) * 1e9",
        "let t_pch_ns = (t_pch - t_clk) * 1e9",
        "let t_rwl_ns = (t_rwl - t_clk) * 1e9",
        "let t_sae_ns = (t_sae - t_clk) * 1e9",
        "let one_signal_mv = s0 * 1e3",
        "let zero_signal_mv = s1 * 1e3",
    ]
    for name in ("t_indelay_ns", "t_hold_ns", "t_release_ns", "t_pch_ns", "t_rwl_ns", "t_sae_ns",
                 "slope_v_per_ns", "one_signal_mv", "zero_signal_mv"):
        control.append(f'echo "{name} = ${name}"'.replace(f"${name}", f"$&{name}"))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# One column's devices on the row lines, as in erdcell_column: the name of the
# device each stands for, its type, total width and length (um), and how many
# devices share that width, which sets the junction perimeter.
COLUMN_LOAD = {
    "read_port": ("XRPG", "nmos", 0.3, 0.13, 1),
    "write_pass": ("XPG", "nmos", 0.4, 0.13, 2),
    "enable_pull_up": ("XSAEP", "pmos", 1.5, 0.3, 1),
    "enable_pull_down": ("XSAEN", "nmos", 0.5, 0.13, 1),
    "tail_upper": ("XTAIL1", "nmos", 2.0, 0.13, 1),
    "tail_lower": ("XTAIL2", "nmos", 2.0, 0.13, 1),
    "reset_outputs": ("XR1, XR2", "pmos", 1.0, 0.13, 2),
    "reset_pair": ("XR3, XR4", "pmos", 0.6, 0.13, 2),
    "bitline_input": ("XIN1", "nmos", 2.0, 0.45, 1),
    "precharge": ("XPCH", "pmos", 0.5, 0.13, 1),
    "reference_switch": ("XREFSW", "pmos", 0.5, 0.13, 1),
    "dummy_drains": ("XREFD", "nmos", 2.52, 0.13, 1),
    "reference_input": ("XIN2", "nmos", 2.0, 0.45, 1),
}

# One drawn column's wire capacitance (fF), as benches/column_wires.py sums it
# from the capacitance-only extraction. Run it again after a change to the
# layout. Coupling to a node that the sense-line load keeps (the tail stack,
# the pair's drains, RBL, REF, VREF) stays a coupling, the rest goes to VSS.
COLUMN_WIRE_FF = {
    "RWL": 1.21,
    "WWL": 1.50,
    ("SAEN", "VSS"): 1.33,
    ("SAE", "VSS"): 3.66,
    ("SAE", "T1"): 0.14,
    ("SAE", "TAIL"): 0.09,
    ("SAE", "X"): 0.11,
    ("PCH_N", "VSS"): 0.65,
    ("PCH_N", "VREF"): 0.35,
    ("PCH_N", "RBL"): 0.12,
    ("PCH_N", "REF"): 0.17,
    ("VREF", "VSS"): 0.76,
    ("RBL", "VSS"): 18.31,
    ("REF", "VSS"): 17.61,
}

CONTACTED_UM = 0.29


def load_device(name, nodes, part, count):
    """Return a kit MOS for part of COLUMN_LOAD, widened by count (a parameter expression)."""

    # The extraction gives the drawn column's devices pre_layout=0, which drops
    # the kit's estimated gate overlap, so the devices standing for them do too.
    _, kind, width, length, devices = COLUMN_LOAD[part]
    area = width * CONTACTED_UM
    perimeter = 2 * width + 2 * CONTACTED_UM * devices
    return (f"{name} {nodes} sg13_lv_{kind} w={{{count}*{width:g}u}} l={length:g}u"
            f" ad={{{count}*{area:.4g}p}} as={{{count}*{area:.4g}p}}"
            f" pd={{{count}*{perimeter:.4g}u}} ps={{{count}*{perimeter:.4g}u}} pre_layout=0")


def driver_gates(lines=("HOLD", "WR_EN")):
    """Return erdcell_writedriver's gate widths {(line, kind, length): um} and wires {line: value} on the lines."""
    cell = HERE.parent / "cells" / "erdcell_writedriver.sp"
    gates, wires = {}, {}
    for model, _, gate, _, width, length in read_devices(cell).values():
        if gate in lines:
            key = (gate, model[len("sg13_lv_"):], length)
            gates[key] = gates.get(key, 0.0) + width
    for text in cell.read_text().splitlines():
        words = text.split("$")[0].split()
        if len(words) > 4 and words[3] == "cparasitic" and words[1] in lines:
            wires[words[1]] = dict(word.split("=", 1) for word in words[4:])["c"]
    if {line for line, _, _ in gates} != set(lines) or set(wires) != set(lines):
        raise ValueError("erdcell_writedriver has no gate or wire on one of " + ", ".join(lines))
    return gates, wires


def driverload():
    gates, wires = driver_gates()
    lines = [
        ".subckt erdcell_driverload HOLD WR_EN VDD VSS columns=14",
        "* write drivers' gates and own wire segments on HOLD and WR_EN",
    ]
    for index, ((line, kind, length), width) in enumerate(sorted(gates.items())):
        rail = "VSS" if kind == "nmos" else "VDD"
        area = width * CONTACTED_UM
        lines.append(f"XD{index} {rail} {line} {rail} {rail} sg13_lv_{kind} w={{columns*{width:g}u}}"
                     f" l={length:g}u ad={{columns*{area:.4g}p}} as={{columns*{area:.4g}p}}"
                     f" pd={{columns*{2 * width + 2 * CONTACTED_UM:.4g}u}}"
                     f" ps={{columns*{2 * width + 2 * CONTACTED_UM:.4g}u}}")
    for line, value in sorted(wires.items()):
        lines.append(f"XC{line.replace('_', '')} {line} VSS cparasitic c={{columns*{value}}}")
    lines.append(".ends erdcell_driverload")
    return lines


def rowload():
    rwl = names("RWL", WORDS)
    wwl = names("WWL", WORDS)
    lines = [
        "* other columns' row-line load, generated by benches/make_benches.py",
        "",
        "* Each device stands for one of erdcell_column and is as wide as that",
        "* device in all the columns left out. Columns storing 0 in the read word",
        "* put a channel on RWL, those storing 1 see the precharged RBL on both",
        "* sides, so zeros (1 to columns - 1) sets the split.",
        "",
        "* The wires are plain capacitors, as in the extracted column, which the",
        "* kit's passive corners leave unscaled, so the fixture keeps the macro's edges.",
        ".subckt erdcell_wordload",
        f"+ {rwl}",
        f"+ {wwl}",
        "+ VDD VSS columns=14 zeros=7",
    ]
    for word in range(WORDS):
        lines += [
            f"* word {word}: read-port gates, write pass gates, wire",
            load_device(f"XRPGZ{word}", f"VSS RWL{word} VSS VSS", "read_port", "zeros"),
            load_device(f"XRPGO{word}", f"VDD RWL{word} VDD VSS", "read_port", "(columns-zeros)"),
            load_device(f"XPG{word}", f"VSS WWL{word} VSS VSS", "write_pass", "columns"),
            f"CRWL{word} RWL{word} VSS {{columns*{COLUMN_WIRE_FF['RWL']:g}f}}",
            f"CWWL{word} WWL{word} VSS {{columns*{COLUMN_WIRE_FF['WWL']:g}f}}",
        ]
    lines += [
        ".ends erdcell_wordload",
        "",
        ".subckt erdcell_senseload PCH_N SAEN VREF VDD VSS columns=14",
        "* The tails and input pairs are kept as a stack behind the columns' own",
        "* enable buffers, because the tail node held up by the pair sets how much",
        "* charge the stacked tail gates take from SAE. The pair's drains stand for",
        "* X1 and X2, and the latch behind them is left out.",
        "* sense enable: buffers, stacked tails, input pairs, reset gates, wire",
        load_device("XSAEP", "SAE SAEN VDD VDD", "enable_pull_up", "columns"),
        load_device("XSAEN", "SAE SAEN VSS VSS", "enable_pull_down", "columns"),
        load_device("XTAIL1", "TAIL SAE T1 VSS", "tail_upper", "columns"),
        load_device("XTAIL2", "T1 SAE VSS VSS", "tail_lower", "columns"),
        load_device("XIN1", "X RBL TAIL VSS", "bitline_input", "columns"),
        load_device("XIN2", "X REF TAIL VSS", "reference_input", "columns"),
        load_device("XRPAIR", "X SAE VDD VDD", "reset_pair", "columns"),
        load_device("XROUT", "VDD SAE VDD VDD", "reset_outputs", "columns"),
        "",
        "* precharge: RBL precharge and reference switch gates, wire",
        load_device("XPCH", "RBL PCH_N VDD VDD", "precharge", "columns"),
        load_device("XREFSW", "REF PCH_N VREF VDD", "reference_switch", "columns"),
        "",
        "* reference nodes and bitlines behind the switches, with the read-port",
        "* drains of a bitline on each",
        load_device("XREFD", "REF VSS REF VSS", "dummy_drains", "columns"),
        load_device("XRBLD", "RBL VSS RBL VSS", "dummy_drains", "columns"),
        "",
        "* wires of the drawn column",
    ]
    for nodes, value in COLUMN_WIRE_FF.items():
        if isinstance(nodes, tuple):
            name = "C" + "".join(node.replace("_", "") for node in nodes)
            lines.append(f"{name} {nodes[0]} {nodes[1]} {{columns*{value:g}f}}")
    lines += [".ends erdcell_senseload", ""]
    lines += driverload()
    return "\n".join(lines) + "\n"


def macro_instance(suffix="", name="Xdut"):
    """Return the macro on the shared inputs, with its own Q, VREF and supply nets."""
    return [
        f"{name} clk rst_n ce we {names('a', 4)}",
        f"+ {names('d', BITS)}",
        f"+ {' '.join(f'q{bit}{suffix}' for bit in range(BITS))} vref{suffix} vdd{suffix} vdda{suffix} 0 erdcell_macro",
    ]


def macro_includes():
    return [
        "* device under test",
        ".include $ROOT/cells/erdcell_core.sp",
        ".include $ROOT/cells/erdcell_macro.sp",
    ]


def input_points(sequence, value):
    """Return (ns, level) points for an input, set just after the edge before its cycle."""
    points = []
    for index, cycle in enumerate(sequence):
        start = 0.0 if index == 0 else seq.edge_ns(index - 1) + seq.INPUT_DELAY_NS
        points.append((start, "1" if value(cycle) else "0"))
    return points


def clock_points(count):
    points = [(0.0, "0")]
    for index in range(count):
        points.append((seq.edge_ns(index), "1"))
        points.append((seq.edge_ns(index) + seq.PERIOD_NS / 2, "0"))
    return points


def pattern(count=None):
    sequence = seq.cycles()
    if count is not None:
        sequence = sequence[:count]
    stop = seq.edge_ns(len(sequence))
    lines = [f"pattern: checkerboard march over {len(sequence)} cycles"]
    lines += supplies() + [""]
    lines += ["* clock and reset"]
    lines += pwl_driver("clk", clock_points(len(sequence)), "sg13g2_buf_4")
    lines += pwl_driver("rst_n", [(0.0, "0"), (3.0, "1")])
    lines += ["", "* inputs change just after each rising edge"]
    lines += pwl_driver("ce", input_points(sequence, lambda cycle: cycle.enabled))
    lines += pwl_driver("we", input_points(sequence, lambda cycle: cycle.write))
    for bit in range(4):
        lines += pwl_driver(f"a{bit}", input_points(sequence, lambda cycle, bit=bit: cycle.address >> bit & 1))
    for bit in range(BITS):
        lines += pwl_driver(f"d{bit}", input_points(
            sequence, lambda cycle, bit=bit: cycle.write and cycle.data >> bit & 1))
    lines += [""] + macro_includes() + macro_instance() + [""] + q_loads() + [""]
    lines += [
        "* KLU factors the macro's matrix about four times faster than Sparse and",
        "* takes the same steps, so every figure stays the same.",
        ".option klu",
        "",
    ]

    saves = [name if name.startswith("i(") else f"v({name})" for name in vector_names()]
    control = [
        ".control",
        "save " + " ".join(saves),
        f"tran {PRINT_STEP_NS:g}n {stop:g}n 0 {MAX_STEP_NS:g}n uic",
        "write pattern.raw",
        "rusage time traniter tranpoints",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


LEAK_CASES = (("zeros", "all zeros"), ("board", "the checkerboard"))
# Released write bitlines and stack nodes settle on nanoamperes, so the idle
# deck runs 2 us. The clocked deck only needs a few periods.
LEAK_STOP_NS = 2000.0
LEAK_FROM_NS = 1800.0
CLOCKED_STOP_NS = 100.0
CLOCKED_FROM_NS = 80.0


def leak_supplies(suffix):
    return [
        f"VVDD{suffix} vdd{suffix} 0 {{vdd}}",
        f"VVDDA{suffix} vdda{suffix} 0 {{vdd}}",
        f"VVREF{suffix} vrefsrc{suffix} 0 {{{VREF_FRACTION}*vdd}}",
        f"RVREF{suffix} vrefsrc{suffix} vref{suffix} 1k",
    ]


def leak_states():
    """Return {case: {(bit, word): value}} for the two stored patterns."""
    zeros = {(bit, word): 0 for bit in range(BITS) for word in range(WORDS)}
    board = {(bit, word): seq.checkerboard(word) >> bit & 1
             for bit in range(BITS) for word in range(WORDS)}
    return {"zeros": zeros, "board": board}


def leak_measure(bits, start_ns, stop_ns):
    """Return the .control lines that average each case's currents and pick the worse case.

    Each case has its own sources VVDD, VVDDA and VVREF with the case name
    as suffix.
    """
    lines = []
    for suffix, _ in LEAK_CASES:
        for source in ("vdd", "vdda", "vref"):
            lines.append(f"meas tran {source}_{suffix} avg i(v{source}{suffix}) from={start_ns:g}n to={stop_ns:g}n")
        lines += [
            f"let periphery_{suffix}_na = -vdd_{suffix} / {bits} * 1e9",
            f"let cell_{suffix}_na = -vdda_{suffix} / {bits} * 1e9",
            f"let vref_{suffix}_na = -vref_{suffix} / {bits} * 1e9",
            f"let total_{suffix}_na = periphery_{suffix}_na + cell_{suffix}_na + vref_{suffix}_na",
        ]

    # Report the worse pattern's split
    first, second = (suffix for suffix, _ in LEAK_CASES)
    lines.append(f"let second_worse = total_{second}_na gt total_{first}_na")
    for figure in ("total", "cell", "periphery", "vref"):
        lines.append(f"let {figure}_worse = second_worse * {figure}_{second}_na"
                     f" + (1 - second_worse) * {figure}_{first}_na")
    lines += [
        'echo "per_bit_na = $&total_worse"',
        'echo "cell_na = $&cell_worse"',
        'echo "periphery_na = $&periphery_worse"',
        'echo "vref_na = $&vref_worse"',
    ]
    for suffix, _ in LEAK_CASES:
        for figure in ("total", "cell", "periphery", "vref"):
            lines.append(f'echo "{figure}_{suffix}_na = $&{figure}_{suffix}_na"')
    return lines


def leak(clocked=False):
    title = "leak: idle supply current of the macro holding all zeros, and of a twin holding the checkerboard"
    if clocked:
        title = "leak_clocked: supply current with the clock running and no access, both stored patterns"
    stop, start = (CLOCKED_STOP_NS, CLOCKED_FROM_NS) if clocked else (LEAK_STOP_NS, LEAK_FROM_NS)
    lines = [title, "* bench drivers on their own source", "VBUF vbuf 0 {vdd}", ""]
    for suffix, about in LEAK_CASES:
        lines += [f"* supplies and reference of the macro holding {about}"] + leak_supplies(suffix) + [""]
    if clocked:
        lines += ["* clock running, no access enabled"]
        count = int(stop / seq.PERIOD_NS)
        lines += pwl_driver("clk", clock_points(count), "sg13g2_buf_4")
    else:
        lines += ["* clock parked low"] + static_driver("clk", 0)
    lines += static_driver("rst_n", 1) + static_driver("ce", 0) + static_driver("we", 0)
    for bit in range(4):
        lines += static_driver(f"a{bit}", 0)
    for bit in range(BITS):
        lines += static_driver(f"d{bit}", 0)
    lines += [""] + macro_includes()
    states = leak_states()
    for suffix, _ in LEAK_CASES:
        lines += macro_instance(suffix, f"Xdut{suffix}")
    for suffix, _ in LEAK_CASES:
        lines += ["", f"* output loads of {suffix}"] + [f"CQ{bit}{suffix} q{bit}{suffix} 0 10f" for bit in range(BITS)]
    # Name the extracted column's nets, because signoff renames .ic paths into a
    # drawn cell only at the deck's top level, not through erdcell_core.
    for suffix, about in LEAK_CASES:
        lines += ["", f"* stored {about}"] + cell_states(states[suffix], core=f"xdut{suffix}.xcore", flat=True)
    lines.append("")

    saves = [f"i(v{source}{suffix})" for suffix, _ in LEAK_CASES for source in ("vdd", "vdda", "vref")]
    control = [
        ".control",
        "save " + " ".join(saves),
        f"tran {'50p' if clocked else '1n'} {stop:g}n uic",
    ]
    control += leak_measure(WORDS * BITS, start, stop)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def typed(make):
    """Return make with a line after its title that names this script."""
    def deck():
        title, rest = make().split("\n", 1)
        return f"{title}\n* Typed out by benches/make_benches.py: change the script, not this file.\n{rest}"
    return deck


DECKS = {
    "erdcell_rowload.sp": rowload,
    "readsignal.sp": typed(readsignal),
    "model_column.sp": typed(model_column),
    "pattern.sp": typed(pattern),
    "leak.sp": typed(leak),
    "leak_clocked.sp": typed(lambda: leak(clocked=True)),
}


def main(folder):
    for name, make in DECKS.items():
        (folder / name).write_text(make())
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
