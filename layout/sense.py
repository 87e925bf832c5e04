"""Erdcell sense amplifier slice"""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import Component, Strip, hline, snap, tap, via, vline  # noqa: E402
from netlist import read_devices  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SENSE = read_devices(os.path.join(ROOT, "cells", "erdcell_sense.sp"))
COLUMN = read_devices(os.path.join(ROOT, "cells", "erdcell_column.sp"))

WIDTH = 5.6
X_RBL = 4.5
EDGE_X = 0.21             # supply track centre from its column edge
EDGE_TRACK = 0.20
EDGE_CLEAR = 0.50         # only the through tracks and Q within this distance of the top and bottom edges
LINE = 0.21               # Metal1 wires
RAIL = 0.28               # Metal1 rails, under the M1.e width
WIRE = 0.20               # Metal2 and Metal3 wires
PAD = 0.44                # Metal1 pad under a via, long enough for M1.d

# The reference node carries a lumped copy of the read bitline's Metal2 wire, folded
# into lines between ground shields at the spacing the bitline has to its neighbours.
# It sits above the devices, where only the bitline's spine and the edge tracks run.
DUMMY_LINE = 50.6         # um of Metal2 on REF
SHIELD_GAP = 0.35         # edge to edge, dummy line to shield
RBL_CLEAR = 0.75          # edge to edge, the bitline to the nearest shield
PAIR_GAP = 0.21           # Activ between the input pair's two strips
PAIR_SHIFT = 0.175        # input pair's centre east of the column's


def size(name):
    table = SENSE if name in SENSE else COLUMN
    model, drain, gate, source, width, length = table[name]
    return width, length


def fingers(name, count):
    width, length = size(name)
    return snap(width / count), length


def wire(comp, layer, points, width):
    """Manhattan path through the points, each segment grown by half a width at both ends"""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(ya - yb) < 1e-9:
            hline(comp, layer, min(xa, xb) - width / 2, max(xa, xb) + width / 2, ya, width)
        else:
            vline(comp, layer, xa, min(ya, yb) - width / 2, max(ya, yb) + width / 2, width)


class Row:
    """A strip placed with its first column at x0 and its centre line at y"""

    def __init__(self, comp, strip, x0, y):
        shift = snap(x0 - strip.centres[0])
        ports = comp.place(strip, shift, y)
        count = len(strip.centres)
        self.cols = [snap(shift + x) for x in strip.centres]
        self.gates = [snap(shift + x) for x in strip.gate_centres]
        self.lengths = [snap(x1 - x0) for x0, x1, _ in strip.spans]
        self.y = snap(y)
        self.bottom = snap(y - strip.half_height)
        self.top = snap(y + strip.half_height)
        self.left = shift
        self.right = snap(shift + strip.length)
        self.col_top = [ports[f"sd{i}_N"].y for i in range(count)]
        self.col_bottom = [ports[f"sd{i}_S"].y for i in range(count)]
        self.gate_top = [ports[f"g{i}_N"].y for i in range(count - 1)]
        self.gate_bottom = [ports[f"g{i}_S"].y for i in range(count - 1)]
        self.psd_top = snap(y + strip.psd_half) if strip.kind == "pmos" else self.top
        self.psd_bottom = snap(y - strip.psd_half) if strip.kind == "pmos" else self.bottom


def centred(strip, x):
    """First column of a strip whose middle sits at x"""
    return snap(x - strip.length / 2 + strip.centres[0])


def column(comp, row, index, y):
    """Run a source or drain column's Metal1 on to y"""
    x = row.cols[index]
    if y > row.y:
        vline(comp, "met1", x, row.col_top[index] - 0.01, y, LINE)
    else:
        vline(comp, "met1", x, row.col_bottom[index] + 0.01, y, LINE)


def gate(comp, row, index, y):
    """Run a gate's poly on to y"""
    x, length = row.gates[index], row.lengths[index]
    if y > row.y:
        vline(comp, "poly", x, row.gate_top[index] - 0.01, y, length)
    else:
        vline(comp, "poly", x, row.gate_bottom[index] + 0.01, y, length)


def contact(comp, x, y, metal=(LINE, 0.30)):
    """Poly pad with one contact and a Metal1 pad"""
    comp.centred_box("poly", x, y, 0.30, 0.30)
    comp.centred_box("contact", x, y, 0.16, 0.16)
    comp.centred_box("met1", x, y, *metal)


def stack(comp, x, y, top, vertical=("met1", "met2"), lines=("met1",)):
    """Via stack from Metal1 up to the given metal"""
    via(comp, x, y, "met1", top, vertical=vertical, lines=lines)


def rail(comp, x0, x1, y):
    hline(comp, "met1", x0, x1, y, RAIL)


def draw_dummy(amp, x_ground, x_east, y_start):
    """Dummy lines and shields between the ground track and x_east, from y_start up

    Returns the lines, the REF strap's height and the block's top.
    """
    pitch = snap(2 * (WIRE + SHIELD_GAP))
    lines, shields = [], []
    x = snap(x_ground + EDGE_TRACK / 2 + SHIELD_GAP + WIRE / 2)
    while x + WIRE / 2 <= x_east + 1e-6:
        (lines if len(lines) == len(shields) else shields).append(x)
        x = snap(x + pitch / 2)
    if len(shields) < len(lines):
        lines.pop()
    if not lines:
        raise ValueError("no room for the reference dummy line")

    # lines joined on Metal2 at the bottom, where REF comes up; shields start above
    # that strap and are tied to ground on Metal1 at the top
    y_ref_strap = snap(y_start + WIRE / 2)
    span = snap(DUMMY_LINE / len(lines))
    y_end = snap(y_start + span)
    y_shield_start = snap(y_ref_strap + WIRE / 2 + 0.21)
    y_shield_strap = snap(y_end + 0.145 + 0.21)
    for x in lines:
        vline(amp, "met2", x, y_start, y_end, WIRE)
    hline(amp, "met2", min(lines) - WIRE / 2, max(lines) + WIRE / 2, y_ref_strap, WIRE)
    for x in shields:
        vline(amp, "met2", x, y_shield_start, y_shield_strap, WIRE)
        stack(amp, x, y_shield_strap, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))
    hline(amp, "met1", x_ground - 0.145, max(shields) + 0.145, y_shield_strap, 0.30)
    stack(amp, x_ground, y_shield_strap, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))
    return lines, y_ref_strap, snap(y_shield_strap + 0.15)


def draw_sense(layout, width=WIDTH, x_rbl=X_RBL):
    if not 5.5 - 1e-6 <= width <= 6.2 + 1e-6:
        raise ValueError(f"amplifier width {width:.2f} um is outside 5.5 to 6.2 um")
    if not width - 1.4 - 1e-6 <= x_rbl <= width - 0.8 + 1e-6:
        raise ValueError(f"RBL at {x_rbl:.2f} um is outside {width - 1.4:.2f} to {width - 0.8:.2f} um")
    amp = Component(layout, "erdcell_sense_slice")
    c = snap(width / 2)
    x_vss = EDGE_X
    x_vdda = snap(width - EDGE_X)
    x_vdd = snap(x_vss + EDGE_TRACK / 2 + 0.22 + WIRE / 2)
    x_ref = x_vdd
    nwells = []

    # Strips
    sr_n = Strip(layout, "amp_sr_n", "nmos", [size(n) for n in ("XLN2", "XLN1", "XMN1", "XMN2")], halves=[0.30] * 4)
    sr_p = Strip(layout, "amp_sr_p", "pmos", [size(n) for n in ("XLP2", "XLP1", "XMP1", "XMP2")], halves=[0.30] * 4)
    output_half = max(0.29, max(size(name)[1] for name in ("XQN", "XQP")) / 2 + 0.22)
    buf_n = Strip(layout, "amp_buffer_n", "nmos", [size("XQN")], halves=[output_half])
    buf_p = Strip(layout, "amp_buffer_p", "pmos", [size("XQP")], halves=[output_half])
    # the buffer's gates take the longer of its two lengths, so the strips' gates line up
    buffer_half = max(0.32, max(size(name)[1] for name in ("XSAEN", "XSAEP")) / 2 + 0.22)
    inverter_halves = [0.32, buffer_half, buffer_half, 0.32]
    inv_n = Strip(layout, "amp_inverter_n", "nmos",
                  [size("XSIN"), fingers("XSAEN", 2), fingers("XSAEN", 2), size("XRIN")], halves=inverter_halves)
    inv_p = Strip(layout, "amp_inverter_p", "pmos",
                  [size("XSIP"), fingers("XSAEP", 2), fingers("XSAEP", 2), size("XRIP")], halves=inverter_halves)
    reset_west = Strip(layout, "amp_reset_w", "pmos", [size("XR3"), size("XP1"), size("XR1")])
    reset_east = Strip(layout, "amp_reset_e", "pmos", [size("XR2"), size("XP2"), size("XR4")])
    latch_west = Strip(layout, "amp_latch_w", "nmos", [size("XN1")])
    latch_east = Strip(layout, "amp_latch_e", "nmos", [size("XN2")])
    pair_west = Strip(layout, "amp_pair_w", "nmos", [fingers("XIN1", 2), fingers("XIN2", 2)])
    pair_east = Strip(layout, "amp_pair_e", "nmos", [fingers("XIN2", 2), fingers("XIN1", 2)])
    tail = Strip(layout, "amp_tail", "nmos", [fingers("XTAIL2", 2), fingers("XTAIL1", 2),
                                              fingers("XTAIL1", 2), fingers("XTAIL2", 2)])
    refd = Strip(layout, "amp_refd", "nmos", [fingers("XREFD", 4)] * 4)
    refsw = Strip(layout, "amp_refsw", "pmos", [size("XREFSW")])
    pch = Strip(layout, "amp_pch", "pmos", [size("XPCH")])

    x0 = snap(c - 1.68)
    x_q = snap(snap(x0 - sr_p.centres[0]) + sr_p.centres[4] + 0.60)

    # SR latch PMOS and buffer, along the bottom supply rail
    #   LQB XLP2 LP1 XLP1 VDD XMP1 MP1 XMP2 LQ  |  Q XQP VDD
    # SET and RESET take the inner gates beside the shared VDD column, which puts
    # their devices at VDD in both stacks and keeps the two halves mirror images.
    y_rail0 = snap(EDGE_CLEAR + 0.45)
    p_sr = Row(amp, sr_p, x0, snap(y_rail0 + 1.43))
    p_buf = Row(amp, buf_p, x_q, p_sr.y)
    rail(amp, x_vdd - 0.20, p_buf.cols[1] + LINE / 2, y_rail0)
    column(amp, p_sr, 2, y_rail0)
    column(amp, p_buf, 1, y_rail0)
    amp.place(tap(layout, "amp_ntap_0", "ntap", 1.0), snap(c - 0.3), y_rail0)
    nwells.append((snap(y_rail0 - 0.39), snap(p_sr.top + 0.31)))

    # SR latch NMOS and buffer
    #   VSS XLN2 LQB XLN1 VSS XMN1 LQ XMN2 VSS  |  Q XQN VSS
    y_lqb = snap(max(p_sr.top + 0.22 + 0.05, max(p_sr.col_top) + 0.18 + 0.15))
    y_lq = snap(y_lqb + 0.45)
    n_sr = Row(amp, sr_n, x0, snap(y_lq + 0.45))
    n_buf = Row(amp, buf_n, x_q, n_sr.y)
    for index in range(4):
        vline(amp, "poly", n_sr.gates[index], n_sr.gate_bottom[index] + 0.01, p_sr.gate_top[index] - 0.01,
              max(n_sr.lengths[index], p_sr.lengths[index]))

    # join LQB's drains on the lower row, and its gates with the buffer's on poly
    column(amp, p_sr, 0, y_lqb)
    column(amp, n_sr, 1, y_lqb)
    wire(amp, "met1", [(p_sr.cols[0], y_lqb), (n_sr.cols[1], y_lqb)], LINE)
    vline(amp, "poly", n_buf.gates[0], n_buf.gate_bottom[0] + 0.01, p_buf.gate_top[0] - 0.01,
          max(n_buf.lengths[0], p_buf.lengths[0]))
    hline(amp, "poly", n_sr.gates[3], n_buf.gates[0], y_lqb, 0.30)
    x_buf_contact = snap(n_buf.gates[0] + 0.10)
    contact(amp, x_buf_contact, y_lqb, metal=(LINE, PAD))

    # join LQ's drains on the upper row, and take its gate west past the strips' end
    column(amp, p_sr, 4, y_lq)
    column(amp, n_sr, 3, y_lq)
    wire(amp, "met1", [(n_sr.cols[3], y_lq), (p_sr.cols[4], y_lq)], LINE)
    x_lq_contact = snap(p_sr.cols[0] - LINE / 2 - 0.18 - LINE / 2)
    hline(amp, "poly", x_lq_contact, n_sr.gates[0], y_lq, 0.30)
    contact(amp, x_lq_contact, y_lq, metal=(LINE, PAD))

    # cross the two nets over the SET and RESET gates on Metal2
    for x_from, x_to, y in ((n_sr.cols[1], x_buf_contact, y_lqb), (x_lq_contact, n_sr.cols[3], y_lq)):
        for x in (x_from, x_to):
            stack(amp, x, y, "met2", vertical=("met1",), lines=("met1", "met2"))
        hline(amp, "met2", x_from - 0.145, x_to + 0.145, y, WIRE)

    # take Q down to the bottom edge
    vline(amp, "met1", x_q, p_buf.col_top[0] - 0.01, n_buf.col_bottom[0] + 0.01, LINE)
    y_q_via = snap(p_buf.col_top[0] - 0.15)
    stack(amp, x_q, y_q_via, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))
    vline(amp, "met2", x_q, 0.0, y_q_via + 0.145, WIRE)

    # SET and RESET inputs above the NMOS strip, either side of the middle ground column,
    # then the shared ground rail
    y_set = snap(n_sr.top + 0.28)
    x_set = snap(n_sr.cols[2] - 0.45)
    x_reset = snap(n_sr.cols[2] + 0.45)
    y_set_via = snap(y_set + 0.10)
    for index, x in ((1, x_set), (2, x_reset)):
        gate(amp, n_sr, index, y_set)
        amp.centred_box("poly", x, y_set, 0.30, 0.30)
        hline(amp, "poly", n_sr.gates[index], x, y_set, 0.30)
        amp.centred_box("contact", x, y_set, 0.16, 0.16)
        # widened away from the ground column for M1.d
        widen = -0.05 if index == 1 else 0.05
        amp.box("met1", x - LINE / 2 + min(widen, 0), y_set - 0.15, x + LINE / 2 + max(widen, 0), y_set_via + 0.145)
        stack(amp, x, y_set_via, "met2", vertical=("met1", "met2"), lines=("met1",))
    y_rail12 = snap(y_set_via + 0.145 + 0.18 + RAIL / 2)
    rail(amp, x_vss - EDGE_TRACK / 2, n_buf.cols[1] + LINE / 2, y_rail12)
    stack(amp, x_vss, y_rail12, "met2", vertical=("met1", "met2"), lines=("met1",))
    for index in (0, 2, 4):
        column(amp, n_sr, index, y_rail12)
    column(amp, n_buf, 1, y_rail12)
    amp.place(tap(layout, "amp_ptap_1", "ptap", 0.6), snap(n_sr.cols[0] - 0.36), y_rail12)

    # Output inverters and the sense enable buffer
    #   SET XSIN VSS XSAEN SAE XSAEN VSS XRIN RESET
    #   SET XSIP VDD XSAEP SAE XSAEP VDD XRIP RESET
    y_saen = snap(y_rail12 + RAIL / 2 + 0.18 + PAD / 2)
    n_inv = Row(amp, inv_n, centred(inv_n, c), snap(y_saen + 0.08 + 0.14 + 0.30 + 0.02))
    gate(amp, n_inv, 1, y_saen)
    gate(amp, n_inv, 2, y_saen)
    hline(amp, "poly", n_inv.gates[1] - 0.065, n_inv.gates[2] + 0.065, y_saen, 0.30)
    contact(amp, c, y_saen, metal=(LINE, PAD))
    stack(amp, c, y_saen, "met3", vertical=("met1", "met2"), lines=("met1", "met3"))
    hline(amp, "met3", 0.0, width, y_saen, WIRE)
    for index in (1, 3):
        column(amp, n_inv, index, y_rail12)

    p_inv_y = snap(max(n_inv.top + 0.62 + 0.375, n_inv.top + 0.18 + 0.675))
    p_inv = Row(amp, inv_p, n_inv.cols[0], p_inv_y)
    for index in range(4):
        vline(amp, "poly", n_inv.gates[index], n_inv.gate_top[index] - 0.01, p_inv.gate_bottom[index] + 0.01,
              n_inv.lengths[index])
    for index in (0, 2, 4):
        vline(amp, "met1", n_inv.cols[index], n_inv.col_top[index] - 0.01, p_inv.col_bottom[index] + 0.01, LINE)

    # take SET and RESET down to the SR latch
    y_out_via = snap(n_inv.bottom - 0.10)
    for index, x in ((0, x_set), (4, x_reset)):
        xc = n_inv.cols[index]
        column(amp, n_inv, index, y_out_via - 0.145)
        stack(amp, xc, y_out_via, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))
        wire(amp, "met2", [(xc, y_out_via), (xc, y_set_via), (x, y_set_via)], WIRE)

    # SAE from the buffer's output up to Metal3 at the centre line
    stack(amp, c, p_inv.y, "met3", vertical=("met1", "met2"), lines=("met1",))

    # OUT1 and OUT2 inputs above the PMOS strip, then the shared supply rail
    y_out_contact = snap(p_inv.top + 0.22)
    x_out = [snap(p_inv.cols[1] - LINE / 2 - 0.18 - LINE / 2), snap(p_inv.cols[3] + LINE / 2 + 0.18 + LINE / 2)]
    for index, x in zip((0, 3), x_out):
        gate(amp, p_inv, index, y_out_contact)
        amp.centred_box("poly", x, y_out_contact, 0.30, 0.30)
        hline(amp, "poly", p_inv.gates[index], x, y_out_contact, 0.30)
        amp.centred_box("contact", x, y_out_contact, 0.16, 0.16)
        # widened away from the supply column for M1.d
        widen = -0.05 if index == 0 else 0.05
        amp.box("met1", x - LINE / 2 + min(widen, 0), y_out_contact - 0.15, x + LINE / 2 + max(widen, 0),
                y_out_contact + 0.22)
        stack(amp, x, y_out_contact + 0.07, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))
    y_rail34 = snap(y_out_contact + 0.22 + 0.18 + RAIL / 2)
    rail(amp, x_vss, width - x_vss, y_rail34)
    for index in (1, 3):
        column(amp, p_inv, index, y_rail34)
    stack(amp, x_vdd, y_rail34, "met4", vertical=("met1", "met2"), lines=("met1",))
    amp.place(tap(layout, "amp_ntap_34", "ntap", 0.6), snap(x_vdd + 0.55), y_rail34)

    # Latch PMOS with the reset devices, gates on the latch NMOS above
    #   X1 XR3 VDD XP1 OUT1 XR1 VDD  |  VDD XR2 OUT2 XP2 VDD XR4 X2
    x_out1 = snap(c - 0.98)
    y_bar = snap(y_rail34 + RAIL / 2 + 0.18 + PAD / 2)
    y_reset = snap(y_bar + 0.15 + 0.18 + 0.93)
    p_west = Row(amp, reset_west, snap(x_out1 - (reset_west.centres[2] - reset_west.centres[0])), y_reset)
    p_east = Row(amp, reset_east, snap(2 * c - p_west.cols[-1]), y_reset)
    nwells.append((snap(p_inv.bottom - 0.31), snap(p_west.top + 0.31)))

    # carry the implant to both edges, where it meets the next column's (pSD.b)
    amp.box("psd", 0.0, p_west.psd_bottom, p_west.left, p_west.psd_top)
    amp.box("psd", p_east.right, p_east.psd_bottom, width, p_east.psd_top)
    for row, indices in ((p_west, (1, 3)), (p_east, (0, 2))):
        for index in indices:
            column(amp, row, index, y_rail34)

    # tie the reset gates to SAE under the strips
    for row, indices in ((p_west, (0, 2)), (p_east, (0, 2))):
        for index in indices:
            gate(amp, row, index, y_bar)
    hline(amp, "poly", p_west.gates[0] - 0.065, p_east.gates[2] + 0.065, y_bar, 0.30)
    contact(amp, c, y_bar, metal=(LINE, PAD))
    stack(amp, c, y_bar, "met3", vertical=("met1", "met2"), lines=("met1",))

    # Latch NMOS
    #   X1 XN1 OUT1  |  OUT2 XN2 X2
    y_cross = [snap(p_west.top + 0.30), snap(p_west.top + 0.75)]
    y_latch = snap(y_cross[1] + 0.22 + 0.18 + 1.0 + 0.2)
    n_west = Row(amp, latch_west, snap(x_out1 - (latch_west.centres[1] - latch_west.centres[0])), y_latch)
    n_east = Row(amp, latch_east, snap(2 * c - x_out1), y_latch)

    # join each inverter's gates and drains
    for n_row, p_row, p_gate, n_col, p_col in ((n_west, p_west, 1, 1, 2), (n_east, p_east, 1, 0, 1)):
        vline(amp, "poly", n_row.gates[0], n_row.gate_bottom[0] + 0.01, p_row.gate_top[p_gate] - 0.01,
              n_row.lengths[0])
        vline(amp, "met1", n_row.cols[n_col], n_row.col_bottom[n_col] + 0.01, p_row.col_top[p_col] - 0.01, LINE)

    # cross-couple on Metal2 between the bands
    crossings = [(n_west, snap(n_west.gates[0] - 0.13), y_cross[0], snap(2 * c - x_out1)),
                 (n_east, snap(n_east.gates[0] + 0.13), y_cross[1], x_out1)]
    for n_row, x_contact, y, x_drain in crossings:
        amp.centred_box("poly", x_contact, y, 0.30, 0.30)
        hline(amp, "poly", n_row.gates[0], x_contact, y, 0.30)
        amp.centred_box("contact", x_contact, y, 0.16, 0.16)
        amp.centred_box("met1", x_contact, y, LINE, PAD)
        stack(amp, x_contact, y, "met2", vertical=("met1",), lines=("met1", "met2"))
        stack(amp, x_drain, y, "met2", vertical=("met1",), lines=("met1", "met2"))
        hline(amp, "met2", x_contact, x_drain, y, WIRE)

    # join each X node's latch source to its reset device
    y_jog = snap(y_cross[1] + 0.505)
    for n_row, n_col, p_row, p_col in ((n_west, 0, p_west, 0), (n_east, 1, p_east, 3)):
        wire(amp, "met1", [(n_row.cols[n_col], n_row.col_bottom[n_col] + 0.1), (n_row.cols[n_col], y_jog),
                           (p_row.cols[p_col], y_jog), (p_row.cols[p_col], p_row.col_top[p_col] - 0.1)], LINE)

    # take OUT1 and OUT2 down to the output inverters
    for row, index, x in ((p_west, 2, x_out[0]), (p_east, 1, x_out[1])):
        y_via = snap(row.col_bottom[index] + 0.20)
        stack(amp, row.cols[index], y_via, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))
        amp.box("met2", min(x, row.cols[index]) - WIRE / 2, y_out_contact + 0.07 - 0.1,
                max(x, row.cols[index]) + WIRE / 2, y_via + 0.145)

    # Input pair, ABBA in two strips, so that X1 and X2 each drain from two strip ends
    #   X1 XIN1 TAIL XIN2 X2  |  X2 XIN2 TAIL XIN1 X1
    y_x2 = snap(n_west.top + 0.30)
    y_x1 = snap(y_x2 + 0.55)
    y_ref = snap(y_x1 + 0.75)
    y_pair = snap(y_ref + 0.15 + 0.18 + 0.18 + 0.5)
    half_gap = snap(PAIR_GAP / 2 + pair_west.length - pair_west.centres[-1])
    # the pair sits a little east of the centre line, clear of the REF contact
    x_pair = snap(c + PAIR_SHIFT)
    n_pair_w = Row(amp, pair_west, snap(x_pair - half_gap - (pair_west.centres[-1] - pair_west.centres[0])), y_pair)
    n_pair_e = Row(amp, pair_east, snap(x_pair + half_gap), y_pair)
    x_pair_x1 = (n_pair_w.cols[0], n_pair_e.cols[2])
    x_pair_x2 = (n_pair_w.cols[2], n_pair_e.cols[0])
    for row, index in ((n_pair_w, 0), (n_pair_e, 2)):
        column(amp, row, index, y_x1)
    for row, index in ((n_pair_w, 2), (n_pair_e, 0)):
        column(amp, row, index, y_x2)
    column(amp, n_west, 0, y_x1)
    column(amp, n_east, 1, y_x2)
    for x, y in ((x_pair_x1[0], y_x1), (x_pair_x1[1], y_x1), (x_pair, y_x2), (n_east.cols[1], y_x2)):
        stack(amp, x, y, "met2", vertical=("met1",), lines=("met1", "met2"))
    hline(amp, "met1", x_pair_x2[0] - LINE / 2, x_pair_x2[1] + LINE / 2, y_x2, 0.30)
    # the X2 strap runs as far as the X1 strap, so both carry the same wire
    hline(amp, "met2", x_pair_x1[0] - 0.145, x_pair_x1[1] + 0.145, y_x1, WIRE)
    hline(amp, "met2", x_pair_x1[0] - 0.10, x_pair_x1[1] + 0.145, y_x2, WIRE)

    # reference input: inner gates joined under the strip, on poly out to the REF spine,
    # which keeps REF's Metal2 away from the X straps
    for row, index in ((n_pair_w, 1), (n_pair_e, 0)):
        gate(amp, row, index, y_ref)
    hline(amp, "poly", x_ref - 0.15, n_pair_e.gates[0] + 0.15, y_ref, 0.30)
    contact(amp, x_ref, y_ref, metal=(LINE, PAD))
    stack(amp, x_ref, y_ref, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))

    # bitline input: outer gates joined over the strip
    y_rbl = snap(n_pair_w.top + 0.18 + 0.18 + 0.15)
    for row, index in ((n_pair_w, 0), (n_pair_e, 1)):
        gate(amp, row, index, y_rbl)
    # the bitline contact sits east of its spine, away from the TAIL column
    x_rbl_contact = snap(x_rbl + 0.20)
    hline(amp, "poly", n_pair_w.gates[0] - 0.15, x_rbl_contact + 0.15, y_rbl, 0.30)
    contact(amp, x_rbl_contact, y_rbl, metal=(LINE, PAD))
    stack(amp, x_rbl_contact, y_rbl, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))

    # TAIL leaves the pair on Metal2 just above the strip, so no TAIL Metal1 runs
    # over or beside the bitline's poly
    y_tail_via = snap(n_pair_w.top + 0.145)
    y_tail_join = snap(y_rbl + 0.15 + 0.20 + LINE / 2)
    for row in (n_pair_w, n_pair_e):
        x = row.cols[1]
        column(amp, row, 1, y_tail_via + 0.145)
        stack(amp, x, y_tail_via, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))
        vline(amp, "met2", x, y_tail_via, y_tail_join, WIRE)
    hline(amp, "met2", n_pair_w.cols[1] - WIRE / 2, n_pair_e.cols[1] + WIRE / 2, y_tail_join, WIRE)
    y_rbl_jog = snap(y_tail_join + 0.50)
    wire(amp, "met2", [(x_rbl_contact, y_rbl), (x_rbl_contact, y_rbl_jog), (x_rbl, y_rbl_jog)], WIRE)

    # Tail, two fingers of the series pair either side of TAIL
    #   VSS XTAIL2 T1 XTAIL1 TAIL XTAIL1 T1 XTAIL2 VSS
    n_tail = Row(amp, tail, centred(tail, c), snap(y_tail_join + LINE / 2 + 0.18 + 0.47))
    column(amp, n_tail, 2, y_tail_join)
    stack(amp, c, y_tail_join, "met2", vertical=("met1",), lines=("met1", "met2"))
    y_t1 = snap(n_tail.top + 0.26)
    for index in (1, 3):
        column(amp, n_tail, index, y_t1)
    wire(amp, "met1", [(n_tail.cols[1], y_t1), (n_tail.cols[3], y_t1)], LINE)
    y_tail_bar = snap(y_t1 + LINE / 2 + 0.18 + PAD / 2)
    for index in range(4):
        gate(amp, n_tail, index, y_tail_bar)
    hline(amp, "poly", n_tail.gates[0] - 0.065, n_tail.gates[3] + 0.065, y_tail_bar, 0.30)
    contact(amp, c, y_tail_bar, metal=(LINE, PAD))
    stack(amp, c, y_tail_bar, "met3", vertical=("met1", "met2"), lines=("met1",))
    vline(amp, "met3", c, p_inv.y - 0.1, y_tail_bar + 0.1, WIRE)

    # shared ground rail of the tail and the reference dummy, with its substrate tie
    y_rail78 = snap(y_tail_bar + PAD / 2 + 0.18 + RAIL / 2)
    rail(amp, x_vss - EDGE_TRACK / 2, n_tail.cols[4] + LINE / 2, y_rail78)
    stack(amp, x_vss, y_rail78, "met2", vertical=("met1", "met2"), lines=("met1",))
    for index in (0, 4):
        column(amp, n_tail, index, y_rail78)
    amp.place(tap(layout, "amp_ptap_78", "ptap", 0.6), snap(c - 1.8), y_rail78)

    # Reference dummy drains, gates on the ground rail
    #   REF XREFD REF XREFD REF XREFD REF XREFD REF
    n_refd = Row(amp, refd, centred(refd, c), snap(y_rail78 + 0.55))
    for index in range(4):
        gate(amp, n_refd, index, y_rail78)
    hline(amp, "poly", n_refd.gates[0] - 0.065, n_refd.gates[3] + 0.065, y_rail78, 0.30)
    amp.centred_box("contact", c, y_rail78, 0.16, 0.16)
    amp.centred_box("poly", c, y_rail78, 0.30, 0.30)
    y_refd_top = snap(n_refd.top + 0.25)

    # join the dummy drains on Metal2 straight over their contacts. Magic gives a
    # device whose source and drain are one net all of that net's Metal1 area as
    # source junction, so REF keeps as little Metal1 as it can.
    for x in n_refd.cols:
        stack(amp, x, n_refd.y, "met2", vertical=("met1", "met2"), lines=("met2",))
    hline(amp, "met2", x_ref - WIRE / 2, n_refd.cols[4] + WIRE / 2, n_refd.y, WIRE)

    # Reference switch and bitline precharge, mirror twins about the centre line
    #   REF XREFSW VREF  |  VDD XPCH RBL
    # The switch gives up the mirror place when the bitline sits far east, to keep
    # its column clear of the supply via stack.
    x_ref_column = snap(max(width - x_rbl, x_vdd + 0.41))
    # the PCH_N row keeps 0.3 um more from REF's dummy drains than the rules ask
    y_pch_n = snap(y_refd_top + LINE / 2 + 0.18 + 0.15 + 0.32)
    y_top_band = snap(max(y_pch_n + 0.22 + 0.25, n_refd.top + 0.62 + 0.25))
    p_refsw = Row(amp, refsw, x_ref_column, y_top_band)
    p_pch = Row(amp, pch, snap(x_rbl - (pch.centres[1] - pch.centres[0])), y_top_band)
    vline(amp, "met2", x_ref, y_ref - WIRE / 2, n_refd.y + WIRE / 2, WIRE)

    # precharge gates up to the PCH_N row
    for row, x_contact, x_via in ((p_refsw, snap(p_refsw.gates[0] + 0.145), snap(p_refsw.gates[0] + 0.345)),
                                  (p_pch, snap(p_pch.gates[0] - 0.145), snap(p_pch.gates[0] - 0.345))):
        gate(amp, row, 0, y_pch_n)
        amp.centred_box("poly", x_contact, y_pch_n, 0.30, 0.30)
        hline(amp, "poly", row.gates[0], x_contact, y_pch_n, 0.30)
        amp.centred_box("contact", x_contact, y_pch_n, 0.16, 0.16)
        side = 1 if x_via > x_contact else -1
        hline(amp, "met1", x_contact - side * 0.105, x_via + side * 0.145, y_pch_n, 0.30)
        stack(amp, x_via, y_pch_n, "met3", vertical=("met2",), lines=("met1", "met3"))
    hline(amp, "met3", 0.0, width, y_pch_n, WIRE)

    # VREF up to its row, the bitline on to its spine
    y_vref = snap(p_refsw.top + 0.30)
    column(amp, p_refsw, 1, y_vref + 0.145)
    stack(amp, p_refsw.cols[1], y_vref, "met3", vertical=("met1", "met2"), lines=("met1", "met3"))
    hline(amp, "met3", 0.0, width, y_vref, WIRE)
    for x in (x_rbl, x_ref_column):
        vline(amp, "met1", x, p_pch.y - 0.20, p_pch.y + 0.25, LINE)
        stack(amp, x, p_pch.y, "met2", vertical=("met1", "met2"), lines=("met1", "met2"))

    # top supply rail and well tie
    y_rail8 = snap(y_vref + 0.145 + 0.18 + RAIL / 2)
    rail(amp, x_vdd - 0.20, p_pch.cols[0] + LINE / 2, y_rail8)
    column(amp, p_pch, 0, y_rail8)
    stack(amp, x_vdd, y_rail8, "met4", vertical=("met1", "met2"), lines=("met1",))
    amp.place(tap(layout, "amp_ntap_8", "ntap", 0.6), snap(c), y_rail8)
    nwells.append((snap(p_refsw.bottom - 0.31), snap(y_rail8 + 0.15 + 0.24)))

    # Reference dummy block above the devices. REF climbs to it from its switch as
    # the bitline's mirror image, across the same rows.
    lines, y_ref_strap, y_dummy_top = draw_dummy(amp, x_vss, x_rbl - WIRE / 2 - RBL_CLEAR,
                                                 snap(y_rail8 + RAIL / 2 + 0.46))
    vline(amp, "met2", x_ref_column, n_refd.y, y_ref_strap, WIRE)
    height = snap(y_dummy_top + EDGE_CLEAR)

    # the bitline crosses the dummy block on Metal4, where it adds less capacitance
    # than on Metal2 and REF's dummy lines need not grow to match it
    y_rbl_low = snap(y_ref_strap)
    y_rbl_high = snap(y_dummy_top - 0.40)
    for y in (y_rbl_low, y_rbl_high):
        via(amp, x_rbl, y, "met2", "met4", vertical=("met2", "met3", "met4"), lines=("met2", "met4"))
    vline(amp, "met4", x_rbl, y_rbl_low, y_rbl_high, WIRE)

    # Wells, full width so that abutted columns share them
    for bottom, top in nwells:
        amp.box("nwell", 0.0, bottom, width, top)

    # Through tracks and the supply spine
    vline(amp, "met2", x_vss, 0.0, height, EDGE_TRACK)
    vline(amp, "met2", x_vdda, 0.0, height, EDGE_TRACK)
    vline(amp, "met4", x_vdd, y_rail0 - 0.20, height, 0.40)
    vline(amp, "met2", x_rbl, y_rbl_jog - WIRE / 2, y_rbl_low, WIRE)
    vline(amp, "met2", x_rbl, y_rbl_high, height, WIRE)
    stack(amp, x_vdd, y_rail0, "met4", vertical=("met1", "met2"), lines=("met1",))

    amp.width = width
    amp.height = height
    amp.rbl_x = x_rbl
    amp.vdd_x = x_vdd
    amp.vdd_m4_x = x_vdd
    amp.q_x = x_q
    amp.ref_lines = lines
    amp.rows = {"PCH_N": y_pch_n, "SAEN": y_saen, "VREF": y_vref}
    return amp


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "erdcell_sense_slice.gds")
    layout = kdb.Layout()
    layout.dbu = 0.001
    amp = draw_sense(layout)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    print(f"sense: {amp.width:.2f} x {amp.height:.2f} um, RBL at {amp.rbl_x:.2f} um, "
          f"{len(amp.ref_lines)} dummy lines, written {out}")


if __name__ == "__main__":
    main()
