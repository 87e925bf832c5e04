"""Erdcell 8T bitcell"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import SD_METAL, Component, Strip, cut_count, hline, poly_contact, snap, tap, via, vline  # noqa: E402
from netlist import read_devices  # noqa: E402
from sg13g2 import pdk  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HALF = read_devices(os.path.join(ROOT, "cells", "erdcell_halfcell.sp"))
BIT = read_devices(os.path.join(ROOT, "cells", "erdcell_bitcell.sp"))

SUPPLY_TRACK = 0.20       # abutted columns keep 0.22 um between supplies
EDGE_TRACK_X = 0.21       # supply track centre from the cell edge
# WBL runs the whole array beside the ground track, so it gets the cell's spare width
WBL_GAP = 0.33
# The pitch is kept because the amplifier's REF dummy line is matched to this RBL length
PITCH = 3.54
Y_RAIL = 0.24
Y_WWL = 0.72
RAIL = 0.28               # Metal1 rails, under the M1.e width
LINE = 0.21               # Metal1 local wires
PAD = 0.26                # Metal1 pad of a poly contact
WWL_POLY = 0.30           # the poly word line is as wide as a contact's poly pad
# Magic reads Via1 cuts at the V1.b space as one array and fills the gap, which
# shorts RBL to RWL, so cuts of different nets are kept further apart
VIA_GAP = 0.30


def size(table, name):
    model, drain, gate, source, width, length = table[name]
    return width, length


def contact_row(comp, x, y, width):
    """Contacts across a vertical diffusion strip"""
    cut = pdk.get_grule("contact")["width"]
    space = pdk.get_grule("contact")["min_separation"]
    enclosure = pdk.get_grule("active", "contact")["min_enclosure"]
    count = cut_count(width, cut, space, enclosure)
    span = count * cut + (count - 1) * space
    for i in range(count):
        comp.centred_box("contact", x - span / 2 + cut / 2 + i * (cut + space), y, cut, cut)
    return span


def draw_bitcell(layout):
    cell = Component(layout, "erdcell_bitcell")
    pull_up, pull_down, pass_gate = size(HALF, "XPU"), size(HALF, "XPD"), size(HALF, "XPG")
    read_down, read_gate = size(BIT, "XRPD"), size(BIT, "XRPG")

    # look up the rules
    cut = pdk.get_grule("contact")["width"]
    cut_active = pdk.get_grule("contact", "active")["min_separation"]
    cut_gate = pdk.get_grule("contact", "poly")["min_separation"]
    active_cut = pdk.get_grule("active", "contact")["min_enclosure"]
    poly_cut = pdk.get_grule("poly", "contact")["min_enclosure"]
    active_space = pdk.get_grule("active")["min_separation"]
    poly_space = pdk.get_grule("poly")["min_separation"]
    endcap = pdk.get_grule("poly")["min_endcap"]
    poly_active = pdk.get_grule("poly", "active")["min_separation"]
    m1_space = pdk.get_grule("met1")["min_separation"]
    m1_width = pdk.get_grule("met1")["min_width"]
    m1_endcap = pdk.get_grule("met1", "contact")["min_endcap"]
    m2_space = pdk.get_grule("met2")["min_separation"]
    m2_width = pdk.get_grule("met2")["min_width"]
    m3_space = pdk.get_grule("met3")["min_separation"]
    m3_width = pdk.get_grule("met3")["min_width"]
    psd_nactive = pdk.get_grule("psd", "nactive")["min_separation"]
    nwell_pactive = pdk.get_grule("nwell", "pactive")["min_enclosure"]
    nwell_ntap = pdk.get_grule("nwell", "ntap")["min_enclosure"]
    poly_pad = cut + 2 * poly_cut
    min_sd = cut + 2 * active_cut

    # both inverters share straight gate lines, so their gate pitches match
    inverter_half = max(length / 2 + 0.14 + 0.08 for _, length in (pull_up, pull_down))
    nstrip = Strip(layout, "erdcell_bitcell_nmos", "nmos", [pass_gate, pull_down, pull_down, pass_gate],
                   halves=[0, inverter_half, inverter_half, 0])
    pstrip = Strip(layout, "erdcell_bitcell_pmos", "pmos", [pull_up, pull_up],
                   halves=[inverter_half, inverter_half])
    if read_down[0] != read_gate[0]:
        raise ValueError("the read port strip needs RPD and RPG of one width")
    read_width = max(read_down[0], min_sd)
    tap_half = 0.15

    # plan the x positions from the ground track eastwards
    x_vss = EDGE_TRACK_X
    x_wbl = snap(x_vss + SUPPLY_TRACK / 2 + WBL_GAP + m2_width / 2)
    x_nstrip = x_wbl - nstrip.centres[0]
    gate_n = [x_nstrip + x for x in nstrip.gate_centres]
    col_n = [x_nstrip + x for x in nstrip.centres]
    x_pstrip = gate_n[1] - pstrip.gate_centres[0]
    col_p = [x_pstrip + x for x in pstrip.centres]
    x_wblb = col_n[4]
    x_wwl = snap(x_wbl + m2_width + m2_space)
    x_qb_down = snap(x_wblb + SD_METAL / 2 + m1_space + m1_width / 2)
    x_read = snap(max(x_qb_down + cut / 2 + cut_active, x_qb_down + poly_pad / 2 + poly_active) + read_width / 2)
    x_read = max(x_read, snap(x_wblb + m2_width + m2_space),
                 snap(x_nstrip + nstrip.length + active_space + read_width / 2))
    x_rbl = x_read
    x_rwl = snap(x_rbl + m2_width + m2_space)
    x_vdda = snap(x_rwl + m2_width / 2 + m2_space + SUPPLY_TRACK / 2)
    width = snap(x_vdda + EDGE_TRACK_X)

    # plan the read port from the ground rail up
    rail_top = Y_RAIL + RAIL / 2
    y_qb_read = snap(rail_top + m1_space + m1_endcap + cut / 2)
    # the QB pad is flush with the top of the RPD gate, so RPG keeps Gat.b above it
    y_rpd = snap(y_qb_read + poly_pad / 2 - read_down[1] / 2)
    y_rpg = snap(y_rpd + read_down[1] / 2 + poly_space + read_gate[1] / 2)
    y_source = snap(y_rpd - read_down[1] / 2 - cut_gate - cut / 2)
    y_rbl = snap(y_rpg + read_gate[1] / 2 + cut_gate + cut / 2)
    y_rwl = snap(y_rbl + pdk.get_grule("via1")["width"] + VIA_GAP)
    if y_rwl - Y_WWL < m3_width + m3_space:
        raise ValueError("RWL and WWL lines are too close")

    # plan the y positions of the storage loop
    y_tap = snap(Y_RAIL + PITCH)
    y_n = snap(Y_WWL + WWL_POLY / 2 + poly_space - nstrip.ports["g1_S"].y)
    metal_n = nstrip.ports["sd0_N"].y
    metal_p = pstrip.ports["sd0_N"].y
    y_p = snap(y_tap - max(tap_half + psd_nactive + pstrip.psd_half,
                           RAIL / 2 + m1_space + metal_p,
                           tap_half + active_space + pstrip.half_height))
    y_qb = snap(y_p - metal_p - m1_space - PAD / 2)
    y_q = snap(y_qb - PAD - m1_space)
    if y_q < y_n + metal_n + m1_space + PAD / 2:
        raise ValueError(f"bitcell pitch {PITCH} um leaves no room for the Q wire")
    nwell_top = y_tap + tap_half + nwell_ntap
    if x_read - read_width / 2 - (x_nstrip + nstrip.length) < active_space:
        raise ValueError("read port too close to the storage strip")

    # place the storage devices
    n = cell.place(nstrip, x_nstrip, y_n)
    p = cell.place(pstrip, x_pstrip, y_p)

    # join each inverter's gates
    for gate in (1, 2):
        width_poly = max(pull_down[1], pull_up[1])
        vline(cell, "poly", gate_n[gate], n[f"g{gate}_N"].y, p[f"g{gate - 1}_S"].y + 0.01, width_poly)

    # wire Q from the left drains to the right gate line
    cell.box("met1", col_n[1] - LINE / 2, n["sd1_N"].y - 0.01, col_p[0] + LINE / 2, p["sd0_S"].y + 0.01)
    x_q_contact = gate_n[2] - 0.15
    poly_contact(cell, x_q_contact, y_q)
    hline(cell, "met1", col_n[1] - LINE / 2, x_q_contact, y_q, LINE)

    # wire QB to the left gate line, then east over WBLB and down to the read port
    cell.box("met1", col_n[3] - LINE / 2, n["sd3_N"].y - 0.01, col_p[2] + LINE / 2, p["sd2_S"].y + 0.01)
    x_qb_contact = gate_n[1] + 0.15
    poly_contact(cell, x_qb_contact, y_qb)
    hline(cell, "met1", x_qb_contact, x_qb_down + m1_width / 2, y_qb, LINE)
    vline(cell, "met1", x_qb_down, y_qb + LINE / 2, y_qb_read - cut / 2 - m1_endcap, m1_width)
    cell.centred_box("poly", x_qb_down, y_qb_read, poly_pad, poly_pad)
    cell.centred_box("contact", x_qb_down, y_qb_read, cut, cut)

    # draw the read port as a vertical strip: VSS, RPD, RMID, RPG, RBL
    cell.box("active", x_read - read_width / 2, y_source - cut / 2 - active_cut,
             x_read + read_width / 2, y_rbl + cut / 2 + active_cut)
    contact_row(cell, x_read, y_source, read_width)
    contact_row(cell, x_read, y_rbl, read_width)
    hline(cell, "poly", x_qb_down - poly_pad / 2, x_read + read_width / 2 + endcap, y_rpd, read_down[1])
    hline(cell, "poly", x_read - read_width / 2 - endcap, x_rwl + poly_pad / 2, y_rpg, read_gate[1])

    # tie the read port's source to the ground rail
    vline(cell, "met1", x_read, Y_RAIL, y_source + cut / 2 + m1_endcap, LINE)

    # bring the read word line up beside RBL
    vline(cell, "poly", x_rwl, y_rpg - read_gate[1] / 2, y_rwl, poly_pad)
    cell.centred_box("poly", x_rwl, y_rwl, poly_pad, poly_pad)
    cell.centred_box("contact", x_rwl, y_rwl, cut, cut)
    via(cell, x_rwl, y_rwl, "met1", "met3", vertical=("met1", "met2"), lines=("met3",))

    # bring the write word line up between WBL and WBLB
    for gate in (0, 3):
        vline(cell, "poly", gate_n[gate], n[f"g{gate}_S"].y + 0.01, Y_WWL, pass_gate[1])
    hline(cell, "poly", gate_n[0] - pass_gate[1] / 2, gate_n[3] + pass_gate[1] / 2, Y_WWL, WWL_POLY)
    poly_contact(cell, x_wwl, Y_WWL)
    via(cell, x_wwl, Y_WWL, "met1", "met3", lines=("met3",))

    # drop the bitlines to Metal2
    via(cell, x_wbl, y_n, "met1", "met2", vertical=("met1", "met2"), lines=("met2",))
    via(cell, x_wblb, y_n, "met1", "met2", vertical=("met1", "met2"), lines=("met2",))
    via(cell, x_rbl, y_rbl, "met1", "met2", vertical=("met1", "met2"), lines=("met2",))

    # draw the ground rail and its tie
    hline(cell, "met1", x_vss - SUPPLY_TRACK / 2, x_read + LINE / 2, Y_RAIL, RAIL)
    via(cell, x_vss, Y_RAIL, "met1", "met2", vertical=("met1", "met2"), lines=("met2",))
    ptap = tap(layout, "erdcell_bitcell_ptap", "ptap", 0.8)
    cell.place(ptap, col_n[2], Y_RAIL)
    vline(cell, "met1", col_n[2], Y_RAIL, n["sd2_S"].y + 0.01, LINE)

    # draw the array supply rail, well tie and well
    hline(cell, "met1", col_p[1] - LINE / 2, x_vdda + SUPPLY_TRACK / 2, y_tap, RAIL)
    via(cell, x_vdda, y_tap, "met1", "met2", vertical=("met1", "met2"), lines=("met2",))
    vline(cell, "met1", col_p[1], p["sd1_N"].y - 0.01, y_tap, LINE)
    ntap_length = col_p[2] - col_p[0]
    ntap = tap(layout, "erdcell_bitcell_ntap", "ntap", ntap_length)
    cell.place(ntap, col_p[1], y_tap)
    well_left = min(x_pstrip, col_p[1] - ntap_length / 2) - nwell_pactive
    well_right = max(x_pstrip + pstrip.length, col_p[1] + ntap_length / 2) + nwell_pactive
    cell.box("nwell", well_left, y_p - pstrip.half_height - nwell_pactive, well_right, nwell_top)

    # run the tracks and row lines across the cell
    tracks = {"VSS": x_vss, "WBL": x_wbl, "WBLB": x_wblb, "RBL": x_rbl, "VDDA": x_vdda}
    track_width = {"VSS": SUPPLY_TRACK, "VDDA": SUPPLY_TRACK, "WBL": m2_width, "WBLB": m2_width,
                   "RBL": m2_width}
    for net, x in tracks.items():
        vline(cell, "met2", x, Y_RAIL, y_tap, track_width[net])
    rows = {"WWL": Y_WWL, "RWL": y_rwl}
    for y in rows.values():
        hline(cell, "met3", 0.0, width, y, m3_width)

    cell.width = width
    cell.pitch = snap(y_tap - Y_RAIL)
    cell.y_rail = Y_RAIL
    cell.y_tap = y_tap
    cell.tracks = tracks
    cell.track_width = track_width
    cell.rows = rows
    return cell
