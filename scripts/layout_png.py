# ---------------------------------------------------------------------------
# layout_png.py  renders a GDS file to a PNG
# ---------------------------------------------------------------------------
"""Usage: layout_png.py FILE.gds FILE.png [WIDTH]

Draws the top cell with every level of hierarchy, in the kit's layer colours
when $PDK_ROOT holds them. WIDTH is in pixels (default 800), and the height
follows the cell's aspect ratio.
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARGIN = 1.03


def render(gds, png, width):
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
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1), box.height() * (MARGIN - 1)))
    view.save_image(png, width, height)
    print(f"layout_png: {png}, {width} x {height} px, {cell.name} "
          f"{box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 800)
