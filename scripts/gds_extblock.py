# ---------------------------------------------------------------------------
# gds_extblock.py  adds EXTBlock over every rppd and rhigh resistor
# ---------------------------------------------------------------------------
"""Usage: gds_extblock.py FILE.gds

Magic writes rppd and rhigh with no EXTBlock (111/0), which the kit's PCell
draws over the whole resistor, and rhigh also without its nSD (7/0). Each
cell gets EXTBlock over its own pSD that touches PolyRes, as the PCell draws
it, and a cell of Magic's rhigh generator (named rhigh_*) gets nSD there
too. The file is rewritten in place.
"""

import sys

import klayout.db as db

POLY_RES  = (128, 0)
P_SD      = (14, 0)
EXT_BLOCK = (111, 0)
N_SD      = (7, 0)


def add_ext_block(path):
    layout = db.Layout()
    layout.read(path)
    poly_res = layout.find_layer(*POLY_RES)
    if poly_res is None:
        print(f"gds_extblock: {path} holds no poly resistor, nothing added")
        return
    ext_block = layout.layer(*EXT_BLOCK)
    n_sd = layout.layer(*N_SD)

    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(poly_res))
        if bodies.is_empty():
            continue
        cover = db.Region()
        p_sd = layout.find_layer(*P_SD)
        if p_sd is not None:
            cover = db.Region(cell.shapes(p_sd)).interacting(bodies)
        if cover.is_empty():
            raise SystemExit(f"gds_extblock: resistors in {cell.name} have no implant over them")
        cell.shapes(ext_block).insert(cover.merged())
        if cell.name.startswith("rhigh_"):
            cell.shapes(n_sd).insert(cover.merged())
        added += 1

    layout.write(path)
    print(f"gds_extblock: EXTBlock added in {added} cell(s) of {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    add_ext_block(sys.argv[1])
