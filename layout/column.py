"""Erdcell column layout"""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bitcell import draw_bitcell  # noqa: E402
from cells import Component, hline, snap, vline  # noqa: E402
from sense import draw_sense  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "erdcell_column.gds")

WORDS = 16
ARRAY_GAP = 0.30          # from the amplifier's top edge to the first bitcell's lowest shape
VDD_LINE = 0.40           # Metal4 VDD over the array


def main():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = Component(layout, "erdcell_column")

    # draw the bitcell first, its width sets the column's pitch and its RBL the amplifier's spine
    bit = draw_bitcell(layout)
    width = bit.width
    sense = draw_sense(layout, width, bit.tracks["RBL"])
    if abs(sense.width - width) > 1e-6:
        raise ValueError(f"amplifier is {sense.width:.3f} um wide, bitcell {width:.3f} um")
    top.place(sense, 0.0, 0.0)

    # word pairs: the odd word is mirrored so that it shares the even word's well, tie
    # and supply rail, and the next pair's ground rail and substrate tie
    bottom = bit.bbox().bottom
    y_array = snap(sense.height + ARRAY_GAP - bottom)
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
    y_top = snap(max(origin for origin, _ in origins))

    # run the bitline and supply tracks; VSS and VDDA run the whole column
    for net, x in bit.tracks.items():
        low = {"VSS": 0.0, "VDDA": 0.0, "RBL": sense.height}.get(net, y_array)
        vline(top, "met2", x, low, y_top, bit.track_width[net])

    # carry VDD over the array on Metal4
    vline(top, "met4", sense.vdd_m4_x, sense.height - 1.0, y_top, VDD_LINE)

    # run the row lines
    for word in range(WORDS):
        for net, y in bit.rows.items():
            origin, sign = origins[word]
            y_line = origin + sign * y
            hline(top, "met3", 0.0, width, y_line, 0.20)
            top.label("met3_label", 0.2, y_line, f"{net}{word}")

    # label the ports
    for net in ("WBL", "WBLB", "VDDA", "VSS"):
        top.label("met2_label", bit.tracks[net], y_top - 0.2, net)
    top.label("met4_label", sense.vdd_m4_x, y_top - 0.2, "VDD")
    top.label("met2_label", sense.q_x, 0.1, "Q")
    for net, y in sense.rows.items():
        top.label("met3_label", 0.2, y, net)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    area = width * y_top
    print(f"column: {width:.2f} x {y_top:.2f} um ({area:.1f} um2), bitcell {width:.2f} x {pair / 2:.2f} um, "
          f"amplifier {sense.height:.2f} um, written {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
