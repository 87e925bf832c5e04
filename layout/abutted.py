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
# Label each column's piece of VDD and VDDA, because neither reaches a column edge
EVERY_COLUMN = ("VDD", "VDDA")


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
