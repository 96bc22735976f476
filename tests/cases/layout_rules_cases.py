#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules_cases.py  tiny layouts for the layout rule tests
# ---------------------------------------------------------------------------

# Lengths are in um on a 1 nm grid. Layer numbers are typed here apart from
# scripts/layout_rules.py, so a wrong number in either shows.

import os
import sys

import klayout.db as db

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)


class Drawing:
    def __init__(self, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell("CASE")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(
            db.DBox(left, bottom, right, top))

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

# 1 um tie at the origin
def tie(drawing):
    drawing.box(ACTIV, 0.0, 0.0, 1.0, 1.0)
    drawing.box(PSD, -0.1, -0.1, 1.1, 1.1)


def nplus(drawing, left, bottom, right, top):
    drawing.box(ACTIV, left, bottom, right, top)


def latch_up_cases():
    cases = {}

    # farthest part along the axis at 19.9 and 20.1 um
    for name, far in (("lu_axis_19p9", 19.9), ("lu_axis_20p1", 20.1)):
        drawing = Drawing()
        tie(drawing)
        nplus(drawing, 1.0 + far - 2.0, 0.0, 1.0 + far, 1.0)
        cases[name] = drawing

    # farthest corner 14.1 um and 14.2 um along both axes (19.94, 20.08 um)
    for name, step in (("lu_diagonal_19p94", 14.1), ("lu_diagonal_20p08", 14.2)):
        drawing = Drawing()
        tie(drawing)
        nplus(drawing, step, step, 1.0 + step, 1.0 + step)
        cases[name] = drawing

    # farthest corner 17.3 um by 10.0 um and 17.4 um by 10.1 um away
    # (19.98 um and 20.12 um), between the directions that the diagonal and
    # axis cases take
    for name, across, up in (("lu_oblique_19p98", 17.3, 10.0),
                             ("lu_oblique_20p12", 17.4, 10.1)):
        drawing = Drawing()
        tie(drawing)
        nplus(drawing, across, up, 1.0 + across, 1.0 + up)
        cases[name] = drawing

    # one strip from 1 um to 39 um beyond the tie, whose near end is in reach
    drawing = Drawing()
    tie(drawing)
    nplus(drawing, 2.0, 0.0, 40.0, 1.0)
    cases["lu_long_strip"] = drawing

    # two areas beyond reach
    drawing = Drawing()
    tie(drawing)
    nplus(drawing, 25.0, 0.0, 26.0, 1.0)
    nplus(drawing, 0.0, 30.0, 1.0, 31.0)
    cases["lu_two_beyond"] = drawing

    # N+ inside an NWell, far from the tie
    drawing = Drawing()
    tie(drawing)
    nplus(drawing, 50.0, 0.0, 52.0, 1.0)
    drawing.box(NWELL, 49.0, -1.0, 53.0, 2.0)
    cases["lu_nplus_in_nwell"] = drawing

    # N+ under PWell:block and under nSD:block, far from the tie
    drawing = Drawing()
    tie(drawing)
    nplus(drawing, 50.0, 0.0, 52.0, 1.0)
    drawing.box(PWELL_BLOCK, 49.0, -1.0, 53.0, 2.0)
    nplus(drawing, 0.0, 50.0, 1.0, 52.0)
    drawing.box(NSD_BLOCK, -0.5, 49.5, 1.5, 52.5)
    cases["lu_blocked"] = drawing

    # the only P+ area lies in an NWell, so it ties no substrate
    drawing = Drawing()
    tie(drawing)
    drawing.box(NWELL, -1.0, -1.0, 2.0, 2.0)
    nplus(drawing, 10.0, 0.0, 11.0, 1.0)
    cases["lu_tie_in_nwell"] = drawing

    # a would-be tie with no pSD is N+ itself
    drawing = Drawing()
    nplus(drawing, 0.0, 0.0, 1.0, 1.0)
    nplus(drawing, 10.0, 0.0, 11.0, 1.0)
    cases["lu_tie_without_psd"] = drawing

    return cases


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

# A wide line from x = 0 to its width, 5 um high, and a 0.2 um line beside it
# over the run, starting at y = 1 um
def wide_and_narrow(drawing, layer, width, space, run=3.0, narrow_left=False):
    if narrow_left:
        drawing.box(layer, 0.0, 1.0, 0.2, 1.0 + run)
        drawing.box(layer, 0.2 + space, 0.0, 0.2 + space + width, 5.0)
    else:
        drawing.box(layer, 0.0, 0.0, width, 5.0)
        drawing.box(layer, width + space, 1.0, width + space + 0.2, 1.0 + run)


# Two lines of one width side by side, each as long as the run
def wide_pair(drawing, layer, width, space, run):
    drawing.box(layer, 0.0, 0.0, width, run)
    drawing.box(layer, width + space, 0.0, 2 * width + space, run)


def spacing_cases():
    cases = {}

    def case(name, layer, *arguments, **options):
        drawing = Drawing()
        wide_and_narrow(drawing, layer, *arguments, **options)
        cases[name] = drawing

    def pair(name, layer, width, space, run):
        drawing = Drawing()
        wide_pair(drawing, layer, width, space, run)
        cases[name] = drawing

    # space
    case("m1_space_0p21", METAL1, 1.0, 0.21)
    case("m1_space_0p23", METAL1, 1.0, 0.23)
    case("m2_space_0p23", METAL2, 1.0, 0.23)
    case("m2_space_0p25", METAL2, 1.0, 0.25)

    # width
    case("m1_width_0p30", METAL1, 0.30, 0.21)
    case("m1_width_0p31", METAL1, 0.31, 0.21)
    case("m2_width_0p39", METAL2, 0.39, 0.23)
    case("m2_width_0p40", METAL2, 0.40, 0.23)

    # run
    case("m1_run_1p00", METAL1, 1.0, 0.21, run=1.00)
    case("m1_run_1p01", METAL1, 1.0, 0.21, run=1.01)
    case("m2_run_1p00", METAL2, 1.0, 0.23, run=1.00)
    case("m2_run_1p01", METAL2, 1.0, 0.23, run=1.01)

    # two wide lines, and a wide one shielded by a narrow line between
    pair("m1_two_wide_0p21", METAL1, 1.0, 0.21, 3.0)
    pair("m1_wide_0p21", METAL1, 12.0, 0.21, 15.0)
    drawing = Drawing()
    drawing.box(METAL1, 0.0, 0.0, 12.0, 15.0)
    drawing.box(METAL1, 12.25, 0.0, 12.41, 15.0)
    drawing.box(METAL1, 12.59, 0.0, 12.79, 15.0)
    cases["m1_wide_shielded"] = drawing

    # wide line left and right of the narrow one
    case("m1_narrow_left", METAL1, 1.0, 0.21, narrow_left=True)
    case("m2_narrow_left", METAL2, 1.0, 0.23, narrow_left=True)

    # width and run above 10 um
    pair("m1_wide_0p59", METAL1, 12.0, 0.59, 15.0)
    pair("m1_wide_0p61", METAL1, 12.0, 0.61, 15.0)
    pair("m2_wide_0p59", METAL2, 12.0, 0.59, 15.0)
    pair("m2_wide_0p61", METAL2, 12.0, 0.61, 15.0)
    pair("m1_wide_run_10", METAL1, 12.0, 0.59, 10.0)
    pair("m1_wide_width_10", METAL1, 10.0, 0.59, 15.0)

    # TopMetal2
    pair("tm2_space_4p9", TOPMETAL2, 6.0, 4.9, 60.0)
    pair("tm2_space_5p1", TOPMETAL2, 6.0, 5.1, 60.0)
    pair("tm2_run_50", TOPMETAL2, 6.0, 4.9, 50.0)
    pair("tm2_width_5", TOPMETAL2, 5.0, 4.9, 60.0)

    # TopMetal1 lies outside both rules
    pair("tm1_space_4p9", TOPMETAL1, 6.0, 4.9, 60.0)

    # Metal3 to Metal5, 20 um apart in y
    for name, space in (("m345_space_0p23", 0.23), ("m345_space_0p25", 0.25)):
        drawing = Drawing()
        for step, layer in enumerate((METAL3, METAL4, METAL5)):
            offset = 20.0 * step
            drawing.box(layer, 0.0, offset, 1.0, offset + 5.0)
            drawing.box(layer, 1.0 + space, offset + 1.0, 1.2 + space, offset + 4.0)
        cases[name] = drawing

    # A narrow line between two wide ones at 0.20 um and 0.21 um, in both
    # orders. The wide lines run from x = 0 to 1 and from 1.6 to 2.6.
    for name, left, right in (("m1_two_gaps_0p20_first", 0.20, 0.21),
                              ("m1_two_gaps_0p21_first", 0.21, 0.20)):
        drawing = Drawing()
        drawing.box(METAL1, 0.0, 0.0, 1.0, 5.0)
        drawing.box(METAL1, 1.0 + left, 1.0, 1.6 - right, 4.0)
        drawing.box(METAL1, 1.6, 0.0, 2.6, 5.0)
        cases[name] = drawing

    # One narrow line with a 0.01 um jog at y = 3, so the space is 0.20 um
    # over one 2 um run and 0.21 um over the next, in both orders
    for name, lower, upper in (("m1_jog_0p20_below", 0.20, 0.21),
                               ("m1_jog_0p21_below", 0.21, 0.20)):
        drawing = Drawing()
        drawing.box(METAL1, 0.0, 0.0, 1.0, 6.0)
        drawing.box(METAL1, 1.0 + lower, 1.0, 1.2 + lower, 3.0)
        drawing.box(METAL1, 1.0 + upper, 3.0, 1.2 + upper, 5.0)
        cases[name] = drawing

    # one violation of each rule, with the N+ area and the wide line in
    # subcells placed at x = 19.1 um and x = -1 um
    drawing = Drawing()
    tie(drawing)
    area = drawing.layout.create_cell("AREA")
    area.shapes(drawing.layout.layer(*ACTIV)).insert(db.DBox(0.0, 0.0, 2.0, 1.0))
    drawing.top.insert(db.DCellInstArray(area.cell_index(), db.DTrans(19.1, 0.0)))
    line = drawing.layout.create_cell("LINE")
    line.shapes(drawing.layout.layer(*METAL1)).insert(db.DBox(0.0, 10.0, 1.0, 15.0))
    drawing.top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(-1.0, 0.0)))
    drawing.box(METAL1, 0.21, 11.0, 0.41, 14.0)
    cases["both_rules_in_subcell"] = drawing

    return cases


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def failing_cases(folder):
    cases = {}

    drawing = Drawing()
    drawing.layout.delete_cell(drawing.top.cell_index())
    cases["no_cell"] = drawing

    cases["empty_cell"] = Drawing()

    # two top cells, of which CASE holds one Metal1 violation
    drawing = Drawing()
    wide_and_narrow(drawing, METAL1, 1.0, 0.21)
    other = drawing.layout.create_cell("OTHER")
    other.shapes(drawing.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    cases["two_tops"] = drawing

    # a 45 degree end on Metal2
    drawing = Drawing()
    index = drawing.layout.layer(*METAL2)
    drawing.top.shapes(index).insert(db.DPolygon(
        [db.DPoint(0, 0), db.DPoint(0, 5), db.DPoint(1, 6), db.DPoint(1, 0)]))
    cases["bent_metal"] = drawing

    # 2 nm grid, on which half of 0.39 um falls between points
    drawing = Drawing(dbu=0.002)
    wide_and_narrow(drawing, METAL2, 1.0, 0.24)
    cases["off_grid"] = drawing

    for name, drawing in cases.items():
        drawing.write(folder, name)

    with open(os.path.join(folder, "empty_file.gds"), "wb"):
        pass
    with open(os.path.join(folder, "text_file.gds"), "w") as file:
        file.write("LAYER 8 0\nBOX 0 0 1000 1000\n")

    # a valid file cut in half
    drawing = Drawing()
    wide_and_narrow(drawing, METAL1, 1.0, 0.21)
    whole = os.path.join(folder, "whole.gds")
    drawing.layout.write(whole)
    with open(whole, "rb") as file:
        data = file.read()
    os.remove(whole)
    with open(os.path.join(folder, "truncated.gds"), "wb") as file:
        file.write(data[:len(data) // 2])


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# One names the top cell CASE in lower case, as SPICE may, and one another
def netlists(folder):
    for cell in ("case", "other"):
        with open(os.path.join(folder, cell + ".spice"), "w") as file:
            file.write(f"* {cell}\n.subckt {cell} A B\nR1 A B 1k\n.ends\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: layout_rules_cases.py FOLDER")
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    # Every valid case also goes into all_cases.gds, one cell each, 200 um
    # apart in x, for a run of the kit's deck beside the script.
    everything = Drawing()
    cases = {**latch_up_cases(), **spacing_cases()}
    for step, (name, drawing) in enumerate(cases.items()):
        drawing.write(folder, name)
        cell = everything.layout.create_cell(name.upper())
        cell.copy_tree(drawing.top)
        everything.top.insert(db.DCellInstArray(cell.cell_index(),
                                                db.DTrans(200.0 * step, 0.0)))
    everything.write(folder, "all_cases")

    failing_cases(folder)
    netlists(folder)


if __name__ == "__main__":
    main(sys.argv[1:])
