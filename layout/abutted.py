"""Three abutted columns"""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13g2 import pdk  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMN = os.path.join(ROOT, "build", "gds", "erdcell_column.gds")
OUTPUT = os.path.join(ROOT, "build", "gds", "erdcell_column3.gds")

COLUMNS = 3
OWN_PORTS = ("Q", "WBL", "WBLB")
# Label each column's piece of VDDA, because it never crosses into the next column
EVERY_COLUMN = ("VDDA",)
STUB = 0.20               # Metal2 from the VSS strap up to each ground track
STRAP = 0.40              # Metal3 VDD strap above the columns, as the write drivers' level would draw it


def main():
    if not os.path.exists(COLUMN):
        sys.exit(f"abutted: no column at {os.path.relpath(COLUMN, ROOT)}, run make gds")
    layout = kdb.Layout()
    layout.read(COLUMN)
    column = layout.cell("erdcell_column")
    if column is None:
        sys.exit("abutted: no erdcell_column cell in the column's GDS")

    # take the pitch from the Metal3 row lines, which run from edge to edge
    met3 = layout.find_layer(*pdk.get_glayer("met3"))
    lines = kdb.Region(column.shapes(met3)).merged()
    pitch = lines.bbox().width()
    if pitch != column.bbox().width() or lines.bbox().left != column.bbox().left:
        sys.exit("abutted: the column's Metal3 lines do not span its width")

    # move the column's labels to the top cell
    labels = []
    for index in layout.layer_indexes():
        texts = [shape for shape in column.shapes(index).each() if shape.is_text()]
        for shape in texts:
            labels.append((index, shape.text.string, shape.text.trans.disp))
            column.shapes(index).erase(shape)

    # place the three columns side by side
    top = layout.create_cell("erdcell_column3")
    for i in range(COLUMNS):
        top.insert(kdb.CellInstArray(column.cell_index(), kdb.Trans(kdb.Vector(i * pitch, 0))))

    # Strap VDD across the columns' Metal4 lines above the array, because their
    # amplifiers share one n-well and would otherwise meet only through it
    met4 = layout.find_layer(*pdk.get_glayer("met4"))
    vdd_line = kdb.Region(column.shapes(met4)).merged().bbox()
    dbu = layout.dbu
    y_strap = vdd_line.top * dbu + 0.60
    strap = layout.layer(*pdk.get_glayer("met3"))
    top.shapes(strap).insert(kdb.DBox(0.0, y_strap - STRAP / 2, COLUMNS * pitch * dbu, y_strap + STRAP / 2))
    for i in range(COLUMNS):
        x = (vdd_line.center().x + i * pitch) * dbu
        top.shapes(met4).insert(kdb.DBox(x - 0.2, vdd_line.top * dbu - 0.4, x + 0.2, y_strap + STRAP / 2))
        top.shapes(layout.layer(*pdk.get_glayer("via3"))).insert(kdb.DBox(x - 0.095, y_strap - 0.095,
                                                                           x + 0.095, y_strap + 0.095))

    # Strap VSS below the amplifiers the same way, because each column's ground
    # otherwise meets the next one's only through the substrate
    met2 = layout.find_layer(*pdk.get_glayer("met2"))
    edge_track = kdb.Region(column.shapes(met2)).merged()
    x_vss = min(piece.bbox().center().x for piece in edge_track.each() if piece.bbox().bottom <= column.bbox().bottom)
    y_ground = column.bbox().bottom * dbu - 0.60
    top.shapes(strap).insert(kdb.DBox(0.0, y_ground - STRAP / 2, COLUMNS * pitch * dbu, y_ground + STRAP / 2))
    # Keep each stub as narrow as the ground track, because a wider one comes within
    # M2.b of the next column's VDDA track
    for i in range(COLUMNS):
        x = (x_vss + i * pitch) * dbu
        y_top = column.bbox().bottom * dbu + 0.3
        top.shapes(met2).insert(kdb.DBox(x - STUB / 2, y_ground - STRAP / 2, x + STUB / 2, y_top))
        top.shapes(layout.layer(*pdk.get_glayer("via2"))).insert(kdb.DBox(x - 0.095, y_ground - 0.095,
                                                                           x + 0.095, y_ground + 0.095))

    # label own ports on each column, shared ones on the first
    for index, name, place in labels:
        if name in OWN_PORTS:
            for i in range(COLUMNS):
                top.shapes(index).insert(kdb.Text(f"{name}_{i}", kdb.Trans(place + kdb.Vector(i * pitch, 0))))
        elif name in EVERY_COLUMN:
            for i in range(COLUMNS):
                top.shapes(index).insert(kdb.Text(name, kdb.Trans(place + kdb.Vector(i * pitch, 0))))
        else:
            top.shapes(index).insert(kdb.Text(name, kdb.Trans(place)))

    layout.write(OUTPUT)
    print(f"abutted: {COLUMNS} columns at {pitch * layout.dbu:.2f} um, {len(labels)} column labels, "
          f"written {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
