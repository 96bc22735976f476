# ---------------------------------------------------------------------------
# layout_png.py  renders a GDS file to a PNG
# ---------------------------------------------------------------------------
"""Usage: layout_png.py FILE.gds FILE.png [WIDTH [HEIGHT]]

Draws the top cell with every level of hierarchy, in the kit's layer colours
when $PDK_ROOT holds them. The picture keeps the cell's aspect ratio and is
as large as fits within WIDTH by HEIGHT pixels (default 800 by 400).
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARGIN = 1.03


def render(gds, png, width_limit, height_limit):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)

    pdk_root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(pdk_root, LAYER_PROPERTIES)
    if pdk_root and os.path.isfile(properties):
        view.load_layer_props(properties)
    view.add_missing_layers()

    view.max_hier()
    cell = view.active_cellview().cell
    if cell is None:
        raise SystemExit(f"layout_png: {gds} has no top cell")
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"layout_png: top cell {cell.name} of {gds} is empty")
    scale = min(width_limit / box.width(), height_limit / box.height())
    width = max(1, round(scale * box.width()))
    height = max(1, round(scale * box.height()))
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1), box.height() * (MARGIN - 1)))
    view.save_image(png, width, height)
    print(f"layout_png: {png}, {width} x {height} px, {cell.name} "
          f"{box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4, 5):
        raise SystemExit(__doc__)
    limits = [int(value) for value in sys.argv[3:]] + [800, 400][len(sys.argv) - 3:]
    render(sys.argv[1], sys.argv[2], *limits)
