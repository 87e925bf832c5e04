"""Erdcell column layout"""

import math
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

    # plan the x positions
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

    # plan the y positions
    y_rail = 0.24
    y_wwl = 0.72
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

    # place the devices
    n = cell.place(nstrip, x_nstrip, y_n)
    p = cell.place(pstrip, x_pstrip, y_p)
    r = cell.place(rstrip, x_rstrip, y_n)

    # join each inverter's gates
    for gate in (1, 2):
        width_poly = max(pull_down[1], pull_up[1])
        vline(cell, "poly", gate_n[gate], n[f"g{gate}_N"].y, p[f"g{gate - 1}_S"].y + 0.01, width_poly)

    # wire Q from the left drains to the right gate line
    x_q = col_n[1]
    cell.box("met1", min(col_n[1], col_p[0]) - LINE / 2, n["sd1_N"].y - 0.01,
             max(col_n[1], col_p[0]) + LINE / 2, p["sd0_S"].y + 0.01)
    x_q_contact = gate_n[2] - 0.15
    poly_contact(cell, x_q_contact, y_q)
    hline(cell, "met1", x_q - LINE / 2, x_q_contact, y_q, LINE)

    # wire QB from the right drains to the left gate line and the read pull-down
    cell.box("met1", min(col_n[3], col_p[2]) - LINE / 2, n["sd3_N"].y - 0.01,
             max(col_n[3], col_p[2]) + LINE / 2, p["sd2_S"].y + 0.01)
    x_qb_contact = gate_n[1] + 0.15
    poly_contact(cell, x_qb_contact, y_qb)
    poly_contact(cell, gate_r[0], y_qb)
    vline(cell, "poly", gate_r[0], r["g0_N"].y - 0.01, y_qb, read_down[1])
    hline(cell, "met1", x_qb_contact, gate_r[0], y_qb, LINE)

    # widen the read port's inner node for M1.d
    vline(cell, "met1", col_r[1], r["sd1_N"].y, r["sd1_S"].y - 0.25, LINE)

    # bring the write word line up to Metal3
    for gate in (0, 3):
        vline(cell, "poly", gate_n[gate], n[f"g{gate}_S"].y + 0.01, y_wwl, pass_gate[1])
    hline(cell, "poly", x_wwl, gate_n[3] + pass_gate[1] / 2, y_wwl, 0.30)
    poly_contact(cell, x_wwl, y_wwl)
    via(cell, x_wwl, y_wwl, "met1", "met3")

    # bring the read word line up beside RBL
    vline(cell, "poly", gate_r[1], r["g1_N"].y - 0.01, y_rwl + 0.15, read_gate[1])
    hline(cell, "poly", gate_r[1] - read_gate[1] / 2, x_rwl, y_rwl, 0.30)
    poly_contact(cell, x_rwl, y_rwl)
    via(cell, x_rwl, y_rwl, "met1", "met3")

    # drop the bitlines to Metal2
    via(cell, x_wbl, y_n, "met1", "met2")
    via(cell, x_wblb, y_n, "met1", "met2")
    via(cell, x_rbl, y_n, "met1", "met2")

    # draw the ground rail and its tie
    hline(cell, "met1", x_vss - SUPPLY_TRACK / 2, col_r[0] + LINE / 2, y_rail, RAIL)
    via(cell, x_vss, y_rail, "met1", "met2")
    ptap = tap(layout, "bitcell_ptap", "ptap", 0.8)
    cell.place(ptap, x_wwl + 0.1, y_rail)
    vline(cell, "met1", col_n[2], y_rail, n["sd2_S"].y + 0.01, LINE)
    vline(cell, "met1", col_r[0], y_rail, r["sd0_S"].y + 0.01, LINE)

    # draw the array supply rail, well tie and well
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
    cell.y_rail = y_rail
    cell.y_tap = y_tap
    cell.tracks = {"VSS": x_vss, "WBL": x_wbl, "WBLB": x_wblb, "RBL": x_rbl, "VDDA": x_vdda}
    cell.rows = {"WWL": y_wwl, "RWL": y_rwl}
    cell.needed_width = x_rwl + VIA_CLEAR + EDGE_TRACK_X
    return cell


# Sense amplifier

SLOT = 0.43               # pin grid: a Metal2 line and its M2.b space, with room for a gate between columns
TRACK = 0.60              # Metal3 track pitch in a channel, above the minimum to cut coupling
FIRST_SLOT = 0.86         # first pin, clear of the ground track at the left edge

# Each band is one row of strips under its own channel. A strip alternates nets and
# devices from west to east; a device named twice is drawn as that many fingers.
# NMOS strips come first in a band and PMOS strips after them, so the ground rail
# runs in from the west edge and the supply rail from the east edge.
# Every band is centred on the column's centre line, and "|" marks that line where
# it falls between two strips. The StrongArm's bands read the same from the east
# as from the west with each net swapped for its twin, so that both sides see the
# same wire. The input pair is ABBA with a dummy gate at each end instead, which
# puts X1 on the outer drains and X2 on the inner ones, and their tracks and
# spines are drawn to the same length. The dummies have every terminal on TAIL,
# which both sides share, so LVS drops them and neither X1 nor X2 carries their
# capacitance alone.
DUMMY = ("dummy", "TAIL")
BANDS = [
    [   # SR latch and output buffer, each NMOS facing its PMOS twin across the well edge
        "ptap",
        ["Q", "XQN", "VSS"],
        ["VSS", "XMN2", "LQ", "XMN1", "VSS"],
        ["VSS", "XLN2", "LQB", "XLN1", "VSS"],
        ["LQB", "XLP1", "LP1", "XLP2", "VDD"],
        ["LQ", "XMP1", "MP1", "XMP2", "VDD"],
        ["VDD", "XQP", "Q"],
        "ntap",
    ],
    [   # output inverters, each NMOS facing its PMOS twin across the well edge
        "ptap",
        ["SET", "XSIN", "VSS", "XRIN", "RESET"],
        ["SET", "XSIP", "VDD", "XRIP", "RESET"],
        "ntap",
    ],
    [   # latch PMOS and reset
        "ntap",
        ["X1", "XR3", "VDD"],
        ["VDD", "XR1", "OUT1", "XP1", "VDD"],
        "|",
        ["VDD", "XP2", "OUT2", "XR2", "VDD"],
        ["VDD", "XR4", "X2"],
        "ntap",
    ],
    [   # latch NMOS
        "ptap",
        ["X1", "XN1", "OUT1", "XN1", "X1"],
        "|",
        ["X2", "XN2", "OUT2", "XN2", "X2"],
        "ptap",
    ],
    [   # input pair between the two halves of the tail
        "ptap",
        ["VSS", "XTAIL2", "T1", "XTAIL1", "TAIL"],
        ["TAIL", DUMMY, "TAIL", "XIN1", "X1"],
        ["X2", "XIN2", "TAIL", "XIN2", "X2"],
        ["X1", "XIN1", "TAIL", DUMMY, "TAIL"],
        ["TAIL", "XTAIL1", "T1", "XTAIL2", "VSS"],
        "ptap",
    ],
    [   # reference dummy drains, reference switch and RBL precharge
        ["REF", "XREFD", "REF", "XREFD", "REF", "XREFD", "REF", "XREFD", "REF"],
        "ptap",
        "ntap",
        ["REF", "XREFSW", "VREF"],
        "|",
        ["VDD", "XPCH", "RBL"],
        "ntap",
    ],
]
FREE_BANDS = (0, 1)       # bands that need not read the same from both sides
# The reference dummy is drawn off the slot grid in four fingers with narrow
# drains, which brings REF's extracted junction area near RBL's
OFF_GRID = ("XREFD",)
TWINS = {"X1": "X2", "OUT1": "OUT2", "SET": "RESET", "REF": "RBL"}
WEST = ("X1", "OUT1", "SET", "REF")
TWINS.update({second: first for first, second in list(TWINS.items())})
EDGE_NETS = ("PCH_N", "SAE", "VREF", "VSS", "VDD")
SUPPLY_EDGE = {"VSS": "W", "VDD": "E"}
APART = (("OUT1", "OUT2"), ("X1", "X2"), ("SET", "RESET"), ("RBL", "REF"))

# Channel tracks from the bottom up. "A|B" is one track cut at the centre line, A
# to the west and B to the east. Twins that must cross the centre line take two
# tracks with a ground shield between them, and both span the same width. A name
# with * is a shield of the supply before the *. REF+ tracks are the reference
# node's dummy line, which stands in for the RBL's wire in the array, lumped at
# the amplifier between ground shields.
TRACK_ORDER = {
    0: ["SET", "LQ", "Q", "VSS*1", "LQB", "RESET"],
    1: ["RESET", "VSS*1", "SET", "VSS*2", "OUT1", "VSS*3", "OUT2", "VSS*4"],
    2: ["OUT1", "VSS*1", "OUT2", "VSS*2", "X1|X2", "SAE"],
    3: ["OUT2", "VSS*1", "OUT1", "VSS*2", "X1|X2"],
    4: ["T1", "TAIL", "SAE", "VSS*1", "X1", "VSS*2", "X2", "VSS*3", "REF", "VSS*4", "RBL", "VSS*5"],
    5: ["REF|RBL", "PCH_N", "VREF", "VSS*1", "REF+1", "VSS*2", "REF+2", "VSS*3"],
}
LEVEL_BANDS = (1, 2, 3, 4)  # bands where each twin's pins reach the other's track
# Magic gives the reference dummy about 0.37 um2 more junction than the read ports,
# so the dummy line leaves REF's wire about 0.3 fF under RBL's to make up for it.
DUMMY_LINE = 36.6         # um of REF dummy line
TRANSITION_SLOTS = 2      # extra empty slots between NMOS and PMOS: NW.d, NW.c
RAIL_BELOW = 0.40         # supply rail centre below the lowest Activ of a band
EDGE_SLOTS = 3            # free slots at each end of the widest band, for spines


def twin(name):
    return TWINS.get(name, name)


def sense_devices():
    devices = dict(SENSE)
    devices["XPCH"] = COLUMN["XPCH"]
    return devices


def check_strip(items, devices):
    """Every device sits between its own drain and source"""
    for index in range(0, len(items), 2):
        if not isinstance(items[index], str):
            raise ValueError(f"strip {items} must alternate nets and devices")
    for index in range(1, len(items), 2):
        name = items[index]
        left, right = items[index - 1], items[index + 1]
        if isinstance(name, tuple):
            if left != right or left != name[1]:
                raise ValueError(f"dummy between {left} and {right}: every terminal must be {name[1]}")
            continue
        model, drain, gate, source, width, length = devices[name]
        if {left, right} != {drain, source}:
            raise ValueError(f"{name} drawn between {left} and {right}, netlist has {drain} and {source}")


def plan_sense():
    devices = sense_devices()
    fingers = {}
    for items in BANDS:
        for strip in items:
            if isinstance(strip, list):
                check_strip(strip, devices)
                for name in strip[1::2]:
                    if isinstance(name, str):
                        fingers[name] = fingers.get(name, 0) + 1
    missing = set(devices) - set(fingers)
    if missing:
        raise ValueError(f"devices not placed: {sorted(missing)}")
    return devices, fingers


def strip_kind(strip, devices):
    kinds = {devices[name][0].split("_")[-1] for name in strip[1::2] if isinstance(name, str)}
    if len(kinds) != 1:
        raise ValueError(f"strip {strip} mixes device types")
    return kinds.pop()


def part_slots(part):
    """Slots that a tap or strip covers"""
    kind, strip, slot, well, extra = part
    if kind == "tap":
        return 1
    if extra[2]:
        return int(math.ceil(extra[0].length / SLOT - 1e-6))
    return len(strip)


def place_band(band_index, items, devices, fingers, layout):
    """Slots of a band's strips from its west end, and the doubled slot of its centre"""
    slot = 0
    parts = []
    previous = None
    centre = None
    for item_index, strip in enumerate(items):
        if strip == "|":
            # leave the centre slot free with one slot either side, so that a cut track fits
            centre = len(parts)
            slot += 2
            continue
        kind = {"ptap": "nmos", "ntap": "pmos"}[strip] if isinstance(strip, str) else strip_kind(strip, devices)
        if previous == "nmos" and kind == "pmos":
            slot += TRANSITION_SLOTS
        elif previous == "pmos" and kind == "nmos":
            raise ValueError(f"band {band_index}: NMOS after PMOS")
        previous = kind
        if isinstance(strip, str):
            parts.append(["tap", strip, slot, kind, None])
            slot += 2
            continue
        gates, gate_nets = [], []
        for name in strip[1::2]:
            if isinstance(name, tuple):
                neighbour = [n for n in strip[1::2] if isinstance(n, str)][0]
                model, drain, gate, source, w, length = devices[neighbour]
                gates.append((snap(w / fingers[neighbour]), length))
                gate_nets.append(name[1])
            else:
                model, drain, gate, source, w, length = devices[name]
                gates.append((snap(w / fingers[name]), length))
                gate_nets.append(gate)
        off_grid = any(name in OFF_GRID for name in strip[1::2])
        body = Strip(layout, f"sense_{band_index}_{item_index}", kind, gates, pitch=None if off_grid else SLOT)
        if not off_grid:
            steps = [round((b - a) / SLOT) for a, b in zip(body.centres, body.gate_centres)]
            if any(s != 1 for s in steps):
                raise ValueError(f"strip {strip} is off the slot grid")
        parts.append(["strip", strip, slot, kind, (body, gate_nets, off_grid)])
        slot += part_slots(parts[-1]) + 1

    def span(part):
        return part[2], part[2] + part_slots(part) - 1

    if centre is None:
        doubled = span(parts[0])[0] + span(parts[-1])[1]
    else:
        # the gap at the centre line takes one or two slots, so that the line falls on a slot
        west, east = span(parts[centre - 1])[1], span(parts[centre])[0]
        if (west + east) % 2:
            for part in parts[centre:]:
                part[2] += 1
            east += 1
        doubled = west + east
    return parts, doubled


def draw_sense(layout, width):
    """Bands of strips, each pin on its own slot, each net on one Metal3 track in the channel"""
    sense = Component(layout, "erdcell_sense")
    sense.track_x = {}
    devices, fingers = plan_sense()

    # place each band about the centre slot
    planned = [place_band(index, items, devices, fingers, layout) for index, items in enumerate(BANDS)]
    for index, (parts, doubled) in enumerate(planned):
        if doubled % 2 and index not in FREE_BANDS:
            raise ValueError(f"band {index} has no slot on its centre line")
    def reach(parts, doubled):
        first = min(p[2] for p in parts)
        last = max(p[2] + part_slots(p) - 1 for p in parts)
        return max(doubled // 2 - first, last - doubled // 2)

    centre = max(reach(parts, doubled) for parts, doubled in planned) + EDGE_SLOTS
    bands = []
    for parts, doubled in planned:
        shift = centre - doubled // 2
        bands.append([(p, s, slot + shift, k, e) for p, s, slot, k, e in parts])
    used_slots = max(part[2] + part_slots(part) - 1 for parts in bands for part in parts)

    def mirror(slot):
        return 2 * centre - slot

    # list the pins; supply columns and taps go to the rails instead
    band_pins = []
    for parts in bands:
        pins = []
        for part, strip, slot, kind, extra in parts:
            if part == "tap":
                continue
            if extra[2]:
                # an off-grid strip has every column on one net, and one pin at its west column
                pins.append((slot, strip[0], "column"))
                continue
            for k, net in enumerate(strip):
                if k % 2:
                    pins.append((slot + k, extra[1][k // 2], "gate"))
                elif net not in SUPPLY_EDGE:
                    pins.append((slot + k, net, "column"))
        band_pins.append(pins)
    count = {}
    for pins in band_pins:
        for slot, net, what in pins:
            count[net] = count.get(net, 0) + 1
    # a net with one pin is an inner node of a series stack and needs no wire
    band_pins = [[pin for pin in pins if count[pin[1]] > 1 or pin[1] in EDGE_NETS] for pins in band_pins]

    # put the spines of each pair of twins on mirrored free slots, and a net of
    # both sides on the centre slot or on a mirrored pair of slots
    spans, net_slots = {}, {}
    for index, pins in enumerate(band_pins):
        for slot, net, what in pins:
            if net in SUPPLY_EDGE:
                continue
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))
            net_slots.setdefault(net, []).append(slot)
    for net in ("RBL", "REF"):
        spans[net] = (spans[net][0], len(bands))
    occupied = []
    for parts in bands:
        slots = set()
        for part in parts:
            slots.update(range(part[2], part[2] + part_slots(part)))
        occupied.append(slots)
    spine_slots, taken = {}, []

    def blocked(low, high):
        found = set()
        for index in range(low, min(high, len(bands) - 1) + 1):
            found |= occupied[index]
        return found | {slot for slot, lo, hi in taken if not (high < lo - 1 or low > hi + 1)}

    order = sorted((net for net in spans if spans[net][0] != spans[net][1]),
                   key=lambda net: (net not in ("X1", "X2"), net not in TWINS, spans[net][1] - spans[net][0], net))
    for net in order:
        if net in spine_slots:
            continue
        low, high = spans[net]
        if twin(net) != net and spans[twin(net)] != spans[net]:
            raise ValueError(f"{net} and {twin(net)} span different bands")
        closed = blocked(low, high)
        median = sorted(net_slots[net])[len(net_slots[net]) // 2]
        if net == "RBL":
            # RBL keeps room to its east for the bitcell's read word line via and supply track
            median = used_slots
            closed |= set(range(2 * centre - 3, 2 * centre + 1))
        candidates = [slot for slot in range(0, 2 * centre + 1)
                      if slot not in closed and mirror(slot) not in closed and slot != centre]
        if net in WEST:
            candidates = [slot for slot in candidates if slot < centre]
        elif twin(net) in WEST:
            candidates = [slot for slot in candidates if slot > centre]
        if twin(net) == net and centre not in closed:
            candidates = [centre]
        # keep away from the spines already placed, which would run beside this one for whole bands
        beside = {slot for slot, lo, hi in taken if not (high < lo or low > hi)}
        candidates.sort(key=lambda slot: (bool({slot - 1, slot + 1, mirror(slot) - 1, mirror(slot) + 1} & beside),
                                          abs(slot - median), slot))
        if not candidates:
            raise ValueError(f"no free slot for the spine of {net}")
        slot = candidates[0]
        if twin(net) == net:
            spine_slots[net] = [slot] if slot == centre else [slot, mirror(slot)]
        else:
            spine_slots[net] = [slot]
            spine_slots[twin(net)] = [mirror(slot)]
        for each in {slot, mirror(slot)}:
            taken.append((each, low, high))

    def slot_x(slot):
        return snap(FIRST_SLOT + slot * SLOT)

    x_centre = slot_x(centre)
    width = max(width, 2 * x_centre)
    if abs(width - 2 * x_centre) > 1e-6:
        raise ValueError(f"amplifier centre {x_centre:.3f} um is off the column centre")
    x_rbl = slot_x(spine_slots["RBL"][0])
    if width - x_rbl < 2 * VIA_CLEAR + EDGE_TRACK_X + 0.05:
        raise ValueError("no room east of the RBL spine for the read word line via and the supply track")

    def mirror_x(x):
        return snap(2 * x_centre - x)

    # draw the bands from the bottom up
    y = 0.0
    tracks = {}
    for index, parts in enumerate(bands):
        half = max([0.15] + [e[0].half_height for p, s, slot, k, e in parts if p == "strip"])
        y_rail = snap(y + 0.35)
        y_row = snap(y_rail + RAIL_BELOW + half)
        y_pin = snap(y_row + half + 0.22)
        extent = {"nmos": [None, None], "pmos": [None, None]}

        def grow(kind, left, right):
            low, high = extent[kind]
            extent[kind] = [left if low is None else min(low, left), right if high is None else max(high, right)]

        for part, strip, slot, kind, extra in parts:
            x0 = slot_x(slot)
            if part == "tap":
                sense.place(tap(layout, f"sense_{strip}", strip, 0.6), x0, y_row)
                vline(sense, "met1", x0, y_row, y_rail, LINE)
                grow(kind, x0 - 0.3, x0 + 0.3)
                continue
            body, gate_nets, off_grid = extra
            x_strip = x0 - body.centres[0]
            ports = sense.place(body, x_strip, y_row)
            if off_grid:
                # join both columns above the strip and tie the gate down to the ground rail
                for column in range(len(body.centres)):
                    vline(sense, "met1", x_strip + body.centres[column], ports[f"sd{column}_N"].y - 0.01, y_pin, LINE)
                for gate, net in enumerate(gate_nets):
                    if net != "VSS":
                        raise ValueError(f"off-grid strip {strip} must have its gate on VSS")
                    xg = x_strip + body.gate_centres[gate]
                    length = body.spans[gate][1] - body.spans[gate][0]
                    y_tie = snap(y_row - half - 0.22)
                    vline(sense, "poly", xg, ports[f"g{gate}_S"].y + 0.01, y_tie, length)
                    poly_contact(sense, xg, y_tie)
                    vline(sense, "met1", xg, y_tie, y_rail, LINE)
                sense.box("met1", x_strip + body.centres[0] - LINE / 2, y_pin - PAD / 2,
                          x_strip + body.centres[-1] + LINE / 2, y_pin + PAD / 2)
                grow(kind, x_strip, x_strip + body.length)
                continue
            for column, net in enumerate(strip[0::2]):
                xc = x_strip + body.centres[column]
                if net in SUPPLY_EDGE:
                    vline(sense, "met1", xc, ports[f"sd{column}_S"].y + 0.01, y_rail, LINE)
                elif (slot + 2 * column, net, "column") in band_pins[index]:
                    vline(sense, "met1", xc, ports[f"sd{column}_N"].y - 0.01, y_pin, LINE)
            for gate, net in enumerate(gate_nets):
                xg = x_strip + body.gate_centres[gate]
                length = body.spans[gate][1] - body.spans[gate][0]
                vline(sense, "poly", xg, ports[f"g{gate}_N"].y - 0.01, y_pin, length)
                poly_contact(sense, xg, y_pin)
            grow(kind, x_strip, x_strip + body.length)

        # draw the well and the rails
        if extent["pmos"][0] is not None:
            sense.box("nwell", extent["pmos"][0] - 0.31, y_row - half - 0.31,
                      extent["pmos"][1] + 0.31, y_row + half + 0.31)
            hline(sense, "met1", extent["pmos"][0] - 0.1, width - EDGE_TRACK_X + SUPPLY_TRACK / 2, y_rail, RAIL)
            via(sense, width - EDGE_TRACK_X, y_rail, "met1", "met2", vertical=("met1", "met2"))
        if extent["nmos"][0] is not None:
            hline(sense, "met1", EDGE_TRACK_X - SUPPLY_TRACK / 2, extent["nmos"][1] + 0.1, y_rail, RAIL)
            via(sense, EDGE_TRACK_X, y_rail, "met1", "met2", vertical=("met1", "met2"))

        # give each net its track
        pins = [(slot_x(slot), net) for slot, net, what in band_pins[index]]
        gate_pins = {slot_x(slot) for slot, net, what in band_pins[index] if what == "gate"}
        nets = sorted({net for x, net in pins})
        given = TRACK_ORDER[index]
        listed = [part for row in given if "*" not in row and "+" not in row for part in row.split("|")]
        if sorted(listed) != nets:
            raise ValueError(f"band {index} track order {given} does not match its nets {nets}")
        for first, second in APART:
            if first in given and second in given and abs(given.index(first) - given.index(second)) == 1:
                raise ValueError(f"band {index}: {first} and {second} on neighbouring tracks")
        y_track = {}
        for k, row in enumerate(given):
            for net in row.split("|"):
                y_track[net] = snap(y_pin + 0.60 + k * TRACK)

        # above the SR latch, twins on tracks of their own reach up to the higher of the two
        reach = dict(y_track)
        for net in listed:
            if index in LEVEL_BANDS and twin(net) != net and twin(net) in y_track and y_track[twin(net)] != y_track[net]:
                reach[net] = max(y_track[net], y_track[twin(net)])

        for net in y_track:
            if "+" in net:
                # dummy line finger: a lumped stretch of its net between ground shields, kept
                # off the column edges so that it never meets the next column's own
                owner = net.split("+")[0]
                finger = int(net.split("+")[1])
                full = width - 1.0
                length = min(full, DUMMY_LINE - (finger - 1) * full)
                if length < 1.0:
                    raise ValueError(f"{net} is not needed for a {DUMMY_LINE} um dummy line")
                x_spine = slot_x(spine_slots[owner][0])
                left = min(max(0.5, x_spine - length / 2), width - 0.5 - length)
                hline(sense, "met3", left, left + length, y_track[net], 0.20)
                via(sense, x_spine, y_track[net], "met2", "met3")
                tracks.setdefault(owner, []).append(y_track[net])
            if "*" in net:
                # shield track, tied to its supply track at the column edge
                supply = net.split("*")[0]
                hline(sense, "met3", 0.0, width, y_track[net], 0.20)
                x_edge = EDGE_TRACK_X if SUPPLY_EDGE[supply] == "W" else width - EDGE_TRACK_X
                via(sense, x_edge, y_track[net], "met2", "met3", lines=("met2", "met3"))
        for x, net in pins:
            # a gate pin's Metal1 is its pad alone, so that pad keeps its full area
            lines = ("met2",) if x in gate_pins else ("met1", "met2")
            via(sense, x, y_pin, "met1", "met2", vertical=("met1", "met2"), lines=lines)
            vline(sense, "met2", x, y_pin, reach[net], 0.20)
            via(sense, x, y_track[net], "met2", "met3", lines=("met2", "met3"))

        # span each twin over the mirror image of the other, so that both are as long
        reaches = {}
        for net in listed:
            xs = [x for x, n in pins if n == net] + [slot_x(s) for s in spine_slots.get(net, [])]
            reaches[net] = (min(xs), max(xs))
        for net in listed:
            low, high = reaches[net]
            if twin(net) in reaches:
                other = reaches[twin(net)]
                low, high = min(low, mirror_x(other[1])), max(high, mirror_x(other[0]))
            if net in EDGE_NETS:
                low, high = 0.36, width - 0.36
            hline(sense, "met3", low - 0.36, high + 0.36, y_track[net], 0.20)
            for x in [slot_x(s) for s in spine_slots.get(net, [])]:
                via(sense, x, y_track[net], "met2", "met3")
            if net in SUPPLY_EDGE:
                x_edge = EDGE_TRACK_X if SUPPLY_EDGE[net] == "W" else width - EDGE_TRACK_X
                via(sense, x_edge, y_track[net], "met2", "met3", lines=("met2", "met3"))
            tracks.setdefault(net, []).append(y_track[net])
            sense.track_x.setdefault(net, low)
        for row in given:
            if "|" in row:
                west, east = row.split("|")
                if reaches[west][1] + 0.36 > x_centre - 0.15 or reaches[east][0] - 0.36 < x_centre + 0.15:
                    raise ValueError(f"band {index}: {row} does not split at the centre line")
        y = max(y_track.values()) + 0.36
    top = snap(y + 0.30)

    # draw the spines, each twin's as long as the other's
    for net, slots in spine_slots.items():
        ys = tracks[net] + (tracks.get(twin(net), []) if twin(net) != net else [])
        for slot in slots:
            vline(sense, "met2", slot_x(slot), min(ys), top if net == "RBL" else max(ys), 0.20)
    sense.width = width
    sense.height = top
    sense.tracks = tracks
    sense.rbl_x = x_rbl
    return sense


def label(top, layer, x, y, text):
    top.label(layer, x, y, text)


def main():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = Component(layout, "erdcell_column")

    # draw the amplifier first, its slots set the width and the RBL spine
    sense = draw_sense(layout, 0.0)
    width = sense.width
    bit = draw_bitcell(layout, width, sense.rbl_x)
    if bit.needed_width > width:
        raise ValueError(f"bitcell needs {bit.needed_width:.2f} um, amplifier gives {width:.2f} um")
    top.place(sense, 0.0, 0.0)
    # word pairs: the odd word is mirrored so that it shares the even word's well, tie
    # and supply rail, and the next pair's ground rail and substrate tie
    y_array = snap(sense.height + 0.50)
    pair = snap(2 * (bit.y_tap - bit.y_rail))
    origins = []
    for word in range(WORDS):
        base = y_array + (word // 2) * pair
        if word % 2:
            origins.append((snap(base + 2 * bit.y_tap), -1))
            top.place(bit, 0.0, origins[-1][0], flip="y")
        else:
            origins.append((base, 1))
            top.place(bit, 0.0, base)
    y_top = snap(max(origin for origin, _ in origins) if WORDS % 2 == 0 else origins[-1][0] + bit.pitch)

    # run the bitline and supply tracks
    for net, x in bit.tracks.items():
        wide = net in ("VSS", "VDDA")
        low = 0.0 if net == "VSS" else (sense.height - 0.30 if net == "RBL" else y_array)
        vline(top, "met2", x, low, y_top, SUPPLY_TRACK if wide else 0.20)
    vline(top, "met2", width - EDGE_TRACK_X, 0.0, sense.height, SUPPLY_TRACK)

    # run the row lines
    for word in range(WORDS):
        for net, y in bit.rows.items():
            origin, sign = origins[word]
            y_line = origin + sign * y
            hline(top, "met3", 0.0, width, y_line, 0.20)
            label(top, "met3_label", 0.2, y_line, f"{net}{word}")

    # label the ports
    label(top, "met2_label", bit.tracks["WBL"], y_top - 0.2, "WBL")
    label(top, "met2_label", bit.tracks["WBLB"], y_top - 0.2, "WBLB")
    label(top, "met2_label", bit.tracks["VDDA"], y_top - 0.2, "VDDA")
    label(top, "met2_label", bit.tracks["VSS"], y_top - 0.2, "VSS")
    label(top, "met2_label", width - EDGE_TRACK_X, 0.2, "VDD")
    for net in ("PCH_N", "SAE", "VREF", "Q"):
        label(top, "met3_label", sense.track_x[net] if net == "Q" else 0.2, sense.tracks[net][0], net)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"column: {width:.2f} x {y_top:.2f} um, bitcell pitch {pair / 2:.2f} um, "
          f"amplifier {sense.height:.2f} um, written {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
