"""Erdcell column layout"""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import Component, Strip, poly_contact, snap, tap, via  # noqa: E402
from netlist import read_devices  # noqa: E402
from sg13g2 import pdk  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "erdcell_column.gds")

# Device sizes come from the cell files, so a size change there is redrawn as it is
HALF = read_devices(os.path.join(ROOT, "cells", "erdcell_halfcell.sp"))
BIT = read_devices(os.path.join(ROOT, "cells", "erdcell_bitcell.sp"))
SENSE = read_devices(os.path.join(ROOT, "cells", "erdcell_sense.sp"))
COLUMN = read_devices(os.path.join(ROOT, "cells", "erdcell_column.sp"))

WORDS = 16
SUPPLY_TRACK = 0.30       # Metal2 supply tracks at the column edges, under the M2.e width
EDGE_TRACK_X = 0.30       # centre of a supply track from its column edge
VIA_CLEAR = 0.60          # centre spacing of a row-line via stack from a bitline track
RAIL = 0.28               # Metal1 rails, under the M1.e width
LINE = 0.21               # Metal1 local wires
PAD = 0.26                # Metal1 pad of a poly contact


def size(table, name):
    model, drain, gate, source, width, length = table[name]
    return width, length


def hline(comp, layer, x0, x1, y, width):
    comp.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(comp, layer, x, y0, y1, width):
    comp.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


# Bitcell

def draw_bitcell_rbl(layout, nstrip, rstrip, x_wwl):
    x_wbl = snap(x_wwl + VIA_CLEAR)
    x_wblb = x_wbl - nstrip.centres[0] + nstrip.centres[4]
    x_rstrip = snap(x_wblb + 0.215 + 0.18 + 0.105 - rstrip.centres[0] + 0.02)
    return x_rstrip + rstrip.centres[2]


def draw_bitcell(layout, width, x_rbl_wanted=None):
    cell = Component(layout, "erdcell_bitcell")
    pull_up, pull_down, pass_gate = size(HALF, "XPU"), size(HALF, "XPD"), size(HALF, "XPG")
    read_down, read_gate = size(BIT, "XRPD"), size(BIT, "XRPG")

    # both inverters share straight gate lines, so their gate pitches match
    inverter_half = max(length / 2 + 0.14 + 0.08 for _, length in (pull_up, pull_down))
    nstrip = Strip(layout, "bitcell_nmos", "nmos", [pass_gate, pull_down, pull_down, pass_gate],
                   halves=[0, inverter_half, inverter_half, 0])
    pstrip = Strip(layout, "bitcell_pmos", "pmos", [pull_up, pull_up], halves=[inverter_half, inverter_half])
    rstrip = Strip(layout, "bitcell_read", "nmos", [read_down, read_gate])

    # x plan
    x_vss = EDGE_TRACK_X
    x_wwl = snap(x_vss + SUPPLY_TRACK / 2 + 0.21 + 0.25)
    if x_rbl_wanted is not None:
        # move everything but the ground track so that RBL meets the amplifier's spine
        natural = draw_bitcell_rbl(layout, nstrip, rstrip, x_wwl)
        if x_rbl_wanted < natural:
            raise ValueError(f"RBL spine at {x_rbl_wanted:.3f} um is west of the bitcell's RBL at {natural:.3f} um")
        x_wwl = snap(x_wwl + x_rbl_wanted - natural)
    x_wbl = snap(x_wwl + VIA_CLEAR)
    x_nstrip = x_wbl - nstrip.centres[0]
    gate_n = [x_nstrip + x for x in nstrip.gate_centres]
    col_n = [x_nstrip + x for x in nstrip.centres]
    x_pstrip = gate_n[1] - pstrip.gate_centres[0]
    col_p = [x_pstrip + x for x in pstrip.centres]
    x_wblb = col_n[4]
    x_rstrip = snap(x_wblb + 0.215 + 0.18 + 0.105 - rstrip.centres[0] + 0.02)
    gate_r = [x_rstrip + x for x in rstrip.gate_centres]
    col_r = [x_rstrip + x for x in rstrip.centres]
    x_rbl = col_r[2]
    if x_rbl_wanted is not None and abs(x_rbl - x_rbl_wanted) > 1e-6:
        raise ValueError("bitcell RBL missed the spine")
    x_rwl = snap(x_rbl + VIA_CLEAR)
    x_vdda = snap(width - EDGE_TRACK_X)
    if x_vdda - x_rwl < VIA_CLEAR:
        raise ValueError(f"bitcell needs {x_rwl + VIA_CLEAR + EDGE_TRACK_X:.2f} um, column is {width:.2f} um")

    # y plan
    y_rail = 0.24
    y_wwl = 0.70
    half_n = max(nstrip.half_height, rstrip.half_height)
    y_n = snap(y_wwl + 0.15 + 0.18 + 0.18 + half_n)
    top_n = y_n + half_n
    metal_n = max(p.y for p in list(nstrip.ports.values()) + list(rstrip.ports.values()) if p.name.endswith("_N"))
    y_q = snap(y_n + metal_n + 0.18 + PAD / 2)
    y_q = max(y_q, snap(top_n + 0.14 + 0.08))
    y_qb = snap(y_q + 0.30 + 0.18)
    metal_p = max(p.y for p in pstrip.ports.values() if p.name.endswith("_N"))
    y_p = snap(y_qb + PAD / 2 + 0.18 + metal_p)
    y_p = max(y_p, snap(top_n + 0.31 + 0.31 + pstrip.half_height))
    psd_top = y_p + pstrip.psd_half
    y_tap = snap(max(psd_top + 0.03, y_p + pstrip.half_height + 0.21, y_p + metal_p + 0.18 + RAIL / 2 - 0.01) + 0.15)
    nwell_top = y_tap + 0.15 + 0.24
    pitch = snap(nwell_top + 0.24 - 0.09 + 0.005)
    y_rwl = y_p

    # devices
    n = cell.place(nstrip, x_nstrip, y_n)
    p = cell.place(pstrip, x_pstrip, y_p)
    r = cell.place(rstrip, x_rstrip, y_n)

    # shared gate lines of the two inverters
    for gate in (1, 2):
        width_poly = max(pull_down[1], pull_up[1])
        vline(cell, "poly", gate_n[gate], n[f"g{gate}_N"].y, p[f"g{gate - 1}_S"].y + 0.01, width_poly)

    # Q: left drains, then across to the right gate line
    x_q = col_n[1]
    cell.box("met1", min(col_n[1], col_p[0]) - LINE / 2, n["sd1_N"].y - 0.01,
             max(col_n[1], col_p[0]) + LINE / 2, p["sd0_S"].y + 0.01)
    x_q_contact = gate_n[2] - 0.15
    poly_contact(cell, x_q_contact, y_q)
    hline(cell, "met1", x_q - LINE / 2, x_q_contact, y_q, LINE)

    # QB: right drains, then to the left gate line and the read pull-down
    cell.box("met1", min(col_n[3], col_p[2]) - LINE / 2, n["sd3_N"].y - 0.01,
             max(col_n[3], col_p[2]) + LINE / 2, p["sd2_S"].y + 0.01)
    x_qb_contact = gate_n[1] + 0.15
    poly_contact(cell, x_qb_contact, y_qb)
    poly_contact(cell, gate_r[0], y_qb)
    vline(cell, "poly", gate_r[0], r["g0_N"].y - 0.01, y_qb, read_down[1])
    hline(cell, "met1", x_qb_contact, gate_r[0], y_qb, LINE)

    # internal node of the read port, widened for M1.d
    vline(cell, "met1", col_r[1], r["sd1_N"].y, r["sd1_S"].y - 0.25, LINE)

    # write word line: a poly bar under the strip, up to Metal3
    for gate in (0, 3):
        vline(cell, "poly", gate_n[gate], n[f"g{gate}_S"].y + 0.01, y_wwl, pass_gate[1])
    hline(cell, "poly", x_wwl, gate_n[3] + pass_gate[1] / 2, y_wwl, 0.30)
    poly_contact(cell, x_wwl, y_wwl)
    via(cell, x_wwl, y_wwl, "met1", "met3")

    # read word line: the read gate runs up to a contact beside RBL
    vline(cell, "poly", gate_r[1], r["g1_N"].y - 0.01, y_rwl + 0.15, read_gate[1])
    hline(cell, "poly", gate_r[1] - read_gate[1] / 2, x_rwl, y_rwl, 0.30)
    poly_contact(cell, x_rwl, y_rwl)
    via(cell, x_rwl, y_rwl, "met1", "met3")

    # bitlines on Metal2
    via(cell, x_wbl, y_n, "met1", "met2")
    via(cell, x_wblb, y_n, "met1", "met2")
    via(cell, x_rbl, y_n, "met1", "met2")

    # ground rail, its tie and the ground columns
    hline(cell, "met1", x_vss - SUPPLY_TRACK / 2, col_r[0] + LINE / 2, y_rail, RAIL)
    via(cell, x_vss, y_rail, "met1", "met2")
    ptap = tap(layout, "bitcell_ptap", "ptap", 0.8)
    cell.place(ptap, x_wwl + 0.1, y_rail)
    vline(cell, "met1", col_n[2], y_rail, n["sd2_S"].y + 0.01, LINE)
    vline(cell, "met1", col_r[0], y_rail, r["sd0_S"].y + 0.01, LINE)

    # array supply rail, its well tie and the well
    hline(cell, "met1", col_p[1] - LINE / 2, x_vdda + SUPPLY_TRACK / 2, y_tap, RAIL)
    via(cell, x_vdda, y_tap, "met1", "met2")
    vline(cell, "met1", col_p[1], p["sd1_N"].y - 0.01, y_tap, LINE)
    ntap_length = col_p[2] - col_p[0]
    ntap = tap(layout, "bitcell_ntap", "ntap", ntap_length)
    cell.place(ntap, col_p[1], y_tap)
    well_left = min(x_pstrip, col_p[1] - ntap_length / 2) - 0.31
    well_right = max(x_pstrip + pstrip.length, col_p[1] + ntap_length / 2) + 0.31
    cell.box("nwell", well_left, y_p - pstrip.half_height - 0.31, well_right, nwell_top)

    cell.pitch = pitch
    cell.tracks = {"VSS": x_vss, "WBL": x_wbl, "WBLB": x_wblb, "RBL": x_rbl, "VDDA": x_vdda}
    cell.rows = {"WWL": y_wwl, "RWL": y_rwl}
    cell.needed_width = x_rwl + VIA_CLEAR + EDGE_TRACK_X
    return cell


# Sense amplifier

SLOT = 0.43               # pin grid: a Metal2 line and its M2.b space, with room for a gate between columns
TRACK = 0.42              # Metal3 track pitch in a channel
FIRST_SLOT = 0.86         # first pin, clear of the ground track at the left edge

# Each band is one row of strips under its own channel. A strip alternates nets and
# devices from west to east; a device named twice is drawn as that many fingers.
# The input pair is ABBA with a dummy gate at each end. The dummies have every
# terminal on TAIL, which both sides share, so LVS drops them and neither X1 nor X2
# carries their capacitance alone.
DUMMY = ("dummy", "TAIL")
BANDS = [
    ("pmos", [
        ["VDD", "XLP2", "LP1", "XLP1", "LQB"],
        ["VDD", "XMP2", "MP1", "XMP1", "LQ"],
        ["VDD", "XQP", "Q"],
        "ntap",
    ]),
    ("nmos", [
        ["VSS", "XLN1", "LQB", "XLN2", "VSS"],
        ["VSS", "XMN1", "LQ", "XMN2", "VSS"],
        ["VSS", "XQN", "Q"],
        "ptap",
    ]),
    ("nmos", [
        ["SET", "XSIN", "VSS", "XRIN", "RESET"],
        ["X1", "XN1", "OUT1"],
        ["OUT2", "XN2", "X2"],
        "ptap",
    ]),
    ("pmos", [
        ["SET", "XSIP", "VDD", "XRIP", "RESET"],
        ["VDD", "XR1", "OUT1", "XP1", "VDD", "XP2", "OUT2", "XR2", "VDD"],
        ["X1", "XR3", "VDD", "XR4", "X2"],
        "ntap",
    ]),
    ("nmos", [
        ["TAIL", DUMMY, "TAIL", "XIN1", "X1"],
        ["X2", "XIN2", "TAIL", "XIN2", "X2"],
        ["X1", "XIN1", "TAIL", DUMMY, "TAIL"],
        ["VSS", "XTAIL", "TAIL", "XTAIL", "VSS"],
        "ptap",
    ]),
    ("nmos", [
        ["VSS", "XREFD", "REF", "XREFD", "VSS", "XREFD", "REF", "XREFD", "VSS"],
        "ptap",
    ]),
    ("pmos", [
        "ntap",
        ["VREF", "XREFSW", "REF"],
        ["VDD", "XPCH", "RBL"],
    ]),
]
# Bands that end at the east side, next to the RBL spine, to keep RBL short
EAST_BANDS = (6,)
EDGE_NETS = ("PCH_N", "SAE", "VREF", "VSS", "VDD")
APART = (("OUT1", "OUT2"), ("X1", "X2"), ("SET", "RESET"), ("RBL", "REF"))

# Channel tracks from the bottom up, where the order matters: each side of the
# amplifier sees the same kind of neighbour, and a ground shield keeps X1 off RBL.
# A name with * is a shield track of the supply before the *, with no pins.
TRACK_ORDER = {
    2: ["X1", "OUT1", "VSS", "SET", "VSS*1", "RESET", "VSS*2", "OUT2", "X2"],
    3: ["SAE", "VDD*1", "X1", "OUT1", "VDD", "SET", "VDD*2", "RESET", "VDD*3", "OUT2", "X2"],
    4: ["SAE", "VSS*1", "X1", "VSS*2", "RBL", "TAIL", "REF", "VSS", "X2"],
    6: ["VREF", "REF", "PCH_N", "RBL", "VDD"],
}
SUPPLY_EDGE = {"VSS": "W", "VDD": "E"}


def sense_devices():
    devices = dict(SENSE)
    devices["XPCH"] = COLUMN["XPCH"]
    return devices


def check_strip(items, devices, fingers):
    """Every device sits between its own drain and source"""
    for index in range(1, len(items), 2):
        name = items[index]
        left, right = items[index - 1], items[index + 1]
        if isinstance(name, tuple):
            if left != right:
                raise ValueError(f"dummy between {left} and {right}: its ends must be one net")
            continue
        model, drain, gate, source, width, length = devices[name]
        if {left, right} != {drain, source}:
            raise ValueError(f"{name} drawn between {left} and {right}, netlist has {drain} and {source}")
    for index in range(0, len(items), 2):
        if not isinstance(items[index], str):
            raise ValueError(f"strip {items} must alternate nets and devices")


def plan_sense():
    devices = sense_devices()
    fingers = {}
    for kind, items in BANDS:
        for strip in items:
            if isinstance(strip, list):
                for name in strip[1::2]:
                    if isinstance(name, str):
                        fingers[name] = fingers.get(name, 0) + 1
    missing = set(devices) - set(fingers)
    if missing:
        raise ValueError(f"devices not placed: {sorted(missing)}")
    for kind, items in BANDS:
        for strip in items:
            if isinstance(strip, list):
                check_strip(strip, devices, fingers)
    return devices, fingers


def draw_sense(layout, width, x_rbl_wanted=None):
    """Bands of strips, each pin on its own slot, each net on one Metal3 track in the channel"""
    sense = Component(layout, "erdcell_sense")
    sense.track_x = {}
    devices, fingers = plan_sense()
    bands = []
    used_slots = 0

    # place the strips of each band on slots
    for band_index, (kind, items) in enumerate(BANDS):
        slot = 0
        parts = []
        for item_index, strip in enumerate(items):
            if isinstance(strip, str):
                parts.append(("tap", strip, slot, None))
                slot += 2
                continue
            gates = []
            gate_nets = []
            for name in strip[1::2]:
                if isinstance(name, tuple):
                    neighbour = [n for n in strip[1::2] if isinstance(n, str)][0]
                    model, drain, gate, source, w, length = devices[neighbour]
                    gates.append((snap(w / fingers[neighbour]), length))
                    gate_nets.append(name[1])
                else:
                    model, drain, gate, source, w, length = devices[name]
                    if model != f"sg13_lv_{kind}":
                        raise ValueError(f"{name} is {model}, drawn in a {kind} band")
                    gates.append((snap(w / fingers[name]), length))
                    gate_nets.append(gate)
            body = Strip(layout, f"sense_{band_index}_{item_index}", kind, gates, pitch=SLOT)
            steps = [round((b - a) / SLOT) for a, b in zip(body.centres, body.gate_centres)]
            if any(abs(b - a - s * SLOT) > 1e-6 for a, b, s in zip(body.centres, body.gate_centres, steps)):
                raise ValueError(f"strip {strip} is off the slot grid")
            parts.append(("strip", strip, slot, (body, gate_nets)))
            slot += round((body.centres[-1] - body.centres[0]) / SLOT) + 2
        used_slots = max(used_slots, slot - 1)
        bands.append((kind, parts, slot - 1))

    # east-aligned bands
    for index in EAST_BANDS:
        kind, parts, end = bands[index]
        shift = used_slots - end
        bands[index] = (kind, [(part, strip, slot + shift, extra) for part, strip, slot, extra in parts], used_slots)
    bands = [(kind, parts) for kind, parts, _ in bands]

    # spines for nets shared by bands, on slots east of every band
    band_nets = []
    for kind, parts in bands:
        nets = set()
        for part, strip, slot, extra in parts:
            if part == "tap":
                nets.add("VDD" if strip == "ntap" else "VSS")
            else:
                nets.update(strip[0::2])
                nets.update(extra[1])
        band_nets.append(nets)
    spans = {}
    for index, nets in enumerate(band_nets):
        for net in nets:
            if net in SUPPLY_EDGE:
                continue
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))
    if "RBL" in spans:
        spans["RBL"] = (spans["RBL"][0], len(bands))
    pin_slots = []
    for kind, parts in bands:
        slots = set()
        for part, strip, slot, extra in parts:
            if part == "tap":
                slots.add(slot)
            else:
                body = extra[0]
                span = round((body.centres[-1] - body.centres[0]) / SLOT)
                slots.update(range(slot, slot + span + 1))
        pin_slots.append(slots)
    net_slots = {}
    for index, (kind, parts) in enumerate(bands):
        for part, strip, slot, extra in parts:
            if part == "strip":
                for k, net in enumerate(strip):
                    if k % 2:
                        net = extra[1][k // 2]
                    net_slots.setdefault(net, []).append(slot + k)
    spine_slot = {}
    taken = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][1] - item[1][0]):
        if low == high:
            continue
        centre = sorted(net_slots[net])[len(net_slots[net]) // 2]
        blocked = set()
        for index in range(low, min(high, len(bands) - 1) + 1):
            blocked |= pin_slots[index]
        for slot, lo, hi in taken:
            if not (high < lo - 1 or low > hi + 1):
                blocked.add(slot)
        # the east end is kept for RBL, which must meet the bitcell's own track
        if net == "RBL":
            candidates = [slot for slot in range(used_slots + 2, used_slots + 40) if slot not in blocked]
        else:
            candidates = sorted((slot for slot in range(0, used_slots + 40) if slot not in blocked),
                                key=lambda slot: (abs(slot - centre), slot))
        spine_slot[net] = candidates[0]
        taken.append((candidates[0], low, high))
    slots_total = max([used_slots] + list(spine_slot.values())) + 1
    if min(spine_slot.values(), default=0) < 0:
        raise ValueError("a spine fell west of the first slot")

    def slot_x(slot):
        return snap(FIRST_SLOT + slot * SLOT)

    needed = slot_x(slots_total) + FIRST_SLOT - SLOT
    if "RBL" in spine_slot:
        # room east of RBL for the bitcell's read word line via and its supply track
        needed = max(needed, snap(slot_x(spine_slot["RBL"]) + 2 * VIA_CLEAR + EDGE_TRACK_X + 0.05))
    width = max(width, needed)

    # draw the bands from the bottom up
    y = 0.0
    tracks = {}
    track_list = []
    for index, (kind, parts) in enumerate(bands):
        half = max([0.15] + [extra[0].half_height for part, strip, slot, extra in parts if part == "strip"])
        y_row = snap(y + 0.18 + 0.31 + half)
        y_pin = snap(y_row + half + 0.22)
        pins = []
        left_edge, right_edge = None, None
        for part, strip, slot, extra in parts:
            x0 = slot_x(slot)
            if part == "tap":
                body = tap(layout, f"sense_{strip}", strip, 0.6)
                sense.place(body, x0, y_row)
                vline(sense, "met1", x0, y_row, y_pin, LINE)
                pins.append((x0, "VDD" if strip == "ntap" else "VSS"))
                left_edge = x0 - 0.3 if left_edge is None else min(left_edge, x0 - 0.3)
                right_edge = x0 + 0.3 if right_edge is None else max(right_edge, x0 + 0.3)
                continue
            body, gate_nets = extra
            x_strip = x0 - body.centres[0]
            ports = sense.place(body, x_strip, y_row)
            for column, net in enumerate(strip[0::2]):
                xc = x_strip + body.centres[column]
                vline(sense, "met1", xc, ports[f"sd{column}_N"].y - 0.01, y_pin, LINE)
                pins.append((xc, net))
            for gate, net in enumerate(gate_nets):
                xg = x_strip + body.gate_centres[gate]
                length = body.spans[gate][1] - body.spans[gate][0]
                vline(sense, "poly", xg, ports[f"g{gate}_N"].y - 0.01, y_pin, length)
                poly_contact(sense, xg, y_pin)
                pins.append((xg, net))
            left_edge = x_strip if left_edge is None else min(left_edge, x_strip)
            right_edge = max(right_edge or 0.0, x_strip + body.length)
        if kind == "pmos":
            sense.box("nwell", left_edge - 0.31, y_row - half - 0.31, right_edge + 0.31, y_row + half + 0.31)

        # one track for each net, in order of first pin
        order = []
        for x, net in sorted(pins):
            if net not in order:
                order.append(net)
        if index in TRACK_ORDER:
            given = TRACK_ORDER[index]
            if sorted(n for n in given if "*" not in n) != sorted(order):
                raise ValueError(f"band {index} track order {given} does not match its nets {sorted(order)}")
            order = list(given)
        for first, second in APART:
            if first in order and second in order and abs(order.index(first) - order.index(second)) == 1:
                moved = order.pop(order.index(second))
                spot = order.index(first)
                order.insert(spot + 2 if spot + 2 <= len(order) else max(0, spot - 1), moved)
        y_track = {net: snap(y_pin + 0.60 + k * TRACK) for k, net in enumerate(order)}
        for net in order:
            if "*" in net:
                # shield track, tied to its supply track at the column edge
                supply = net.split("*")[0]
                hline(sense, "met3", 0.0, width, y_track[net], 0.20)
                x_edge = EDGE_TRACK_X if SUPPLY_EDGE[supply] == "W" else width - EDGE_TRACK_X
                via(sense, x_edge, y_track[net], "met2", "met3")
        order = [net for net in order if "*" not in net]
        for x, net in pins:
            via(sense, x, y_pin, "met1", "met2", vertical=("met1", "met2"))
            vline(sense, "met2", x, y_pin, y_track[net], 0.20)
            via(sense, x, y_track[net], "met2", "met3")
        for net in order:
            xs = [x for x, n in pins if n == net]
            if net in spine_slot:
                xs.append(slot_x(spine_slot[net]))
                via(sense, slot_x(spine_slot[net]), y_track[net], "met2", "met3")
            if net in EDGE_NETS:
                hline(sense, "met3", 0.0, width, y_track[net], 0.20)
            else:
                hline(sense, "met3", min(xs) - 0.36, max(xs) + 0.36, y_track[net], 0.20)
            if net == "VSS":
                via(sense, EDGE_TRACK_X, y_track[net], "met2", "met3")
            if net == "VDD":
                via(sense, width - EDGE_TRACK_X, y_track[net], "met2", "met3")
            tracks.setdefault(net, []).append(y_track[net])
            sense.track_x.setdefault(net, min(xs))
            track_list.append((net, y_track[net]))
        y = max(y_track.values()) + 0.36
    top = snap(y + 0.30)

    # spines
    for net, slot in spine_slot.items():
        ys = tracks[net]
        high = top if net == "RBL" else max(ys)
        vline(sense, "met2", slot_x(slot), min(ys), high, 0.20)
    sense.width = width
    sense.height = top
    sense.tracks = tracks
    sense.rbl_x = slot_x(spine_slot["RBL"]) if "RBL" in spine_slot else None
    return sense


def label(top, layer, x, y, text):
    top.label(layer, x, y, text)


def main():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = Component(layout, "erdcell_column")

    # amplifier first: its slots set the width and the RBL spine
    sense = draw_sense(layout, 0.0)
    width = sense.width
    bit = draw_bitcell(layout, width, sense.rbl_x)
    if bit.needed_width > width:
        raise ValueError(f"bitcell needs {bit.needed_width:.2f} um, amplifier gives {width:.2f} um")
    top.place(sense, 0.0, 0.0)
    y_array = snap(sense.height + 0.50)
    for word in range(WORDS):
        top.place(bit, 0.0, y_array + word * bit.pitch)
    y_top = snap(y_array + WORDS * bit.pitch)

    # bitline and supply tracks
    for net, x in bit.tracks.items():
        wide = net in ("VSS", "VDDA")
        low = 0.0 if net == "VSS" else (sense.height - 0.30 if net == "RBL" else y_array)
        vline(top, "met2", x, low, y_top, SUPPLY_TRACK if wide else 0.20)
    vline(top, "met2", width - EDGE_TRACK_X, 0.0, sense.height, SUPPLY_TRACK)

    # row lines
    for word in range(WORDS):
        for net, y in bit.rows.items():
            y_line = y_array + word * bit.pitch + y
            hline(top, "met3", 0.0, width, y_line, 0.20)
            label(top, "met3_label", 0.2, y_line, f"{net}{word}")

    # port labels
    label(top, "met2_label", bit.tracks["WBL"], y_top - 0.2, "WBL")
    label(top, "met2_label", bit.tracks["WBLB"], y_top - 0.2, "WBLB")
    label(top, "met2_label", bit.tracks["VDDA"], y_top - 0.2, "VDDA")
    label(top, "met2_label", bit.tracks["VSS"], y_top - 0.2, "VSS")
    label(top, "met2_label", width - EDGE_TRACK_X, 0.2, "VDD")
    for net in ("PCH_N", "SAE", "VREF", "Q"):
        label(top, "met3_label", sense.track_x[net] if net == "Q" else 0.2, sense.tracks[net][0], net)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"column: {width:.2f} x {y_top:.2f} um, bitcell pitch {bit.pitch:.2f} um, "
          f"amplifier {sense.height:.2f} um, written {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
