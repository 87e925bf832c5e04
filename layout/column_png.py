"""Column picture"""

import os
import sys

import klayout.lay as klay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")


def render(gds, png, width=480, height=None, box=None):
    if not os.path.exists(gds):
        sys.exit(f"column_png: no layout at {gds}")
    view = klay.LayoutView()
    view.load_layout(gds)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if box:
        import klayout.db as kdb
        view.zoom_box(kdb.DBox(*box))
    else:
        view.zoom_fit()
    if height is None:
        bbox = view.active_cellview().layout().top_cell().dbbox()
        height = int(round(width * bbox.height() / bbox.width()))
    view.save_image(png, width, height)
    print(f"column_png: wrote {png}")


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "erdcell_column.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "column.png")
    box = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None
    render(gds, png, box=box)
