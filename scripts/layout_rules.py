#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py  latch-up tie distance and wide-line spacing
# ---------------------------------------------------------------------------

# Rules follow the SG13G2 layout rules, sections 5.16 (M1.e, M1.f), 5.17
# (Mn.e, Mn.f), 5.25 (TM2.bR) and 7.2 (LU.b). Layer numbers are those of the
# kit's KLayout technology.

import argparse
import math
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_DISTANCE = 20.0

# layer        GDS         rule      wider than  run above  space (um)
WIDE_RULES = [
    ("Metal1",    (8, 0),    "M1.e",    0.30,       1.0,      0.22),
    ("Metal1",    (8, 0),    "M1.f",   10.0,       10.0,      0.60),
    ("Metal2",    (10, 0),   "M2.e",    0.39,       1.0,      0.24),
    ("Metal2",    (10, 0),   "M2.f",   10.0,       10.0,      0.60),
    ("Metal3",    (30, 0),   "M3.e",    0.39,       1.0,      0.24),
    ("Metal3",    (30, 0),   "M3.f",   10.0,       10.0,      0.60),
    ("Metal4",    (50, 0),   "M4.e",    0.39,       1.0,      0.24),
    ("Metal4",    (50, 0),   "M4.f",   10.0,       10.0,      0.60),
    ("Metal5",    (67, 0),   "M5.e",    0.39,       1.0,      0.24),
    ("Metal5",    (67, 0),   "M5.f",   10.0,       10.0,      0.60),
    ("TopMetal2", (134, 0),  "TM2.bR",  5.0,       50.0,      5.00),
]

# The halo around each tie is a polygon inscribed in the 20 um circle. It is
# exact along the axes and up to 2 nm short between them, so a part that
# close to the limit off the axes is flagged, never missed.
HALO_VERTICES = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_top(path, name):
    if not os.path.isfile(path):
        raise CannotRun(f"{path}: no such file")
    with open(path, "rb") as file:
        head = file.read(4)
    if not head:
        raise CannotRun(f"{path}: empty file")
    if head != GDS_HEADER:
        raise CannotRun(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"{path}: unreadable GDS ({error})")

    if name is not None:
        top = layout.cell(name)
        if top is None:
            raise CannotRun(f"{path}: no cell {name}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise CannotRun(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CannotRun(f"{path}: top cells {names}, so the cell must be named")
        top = tops[0]
    if top.bbox().empty():
        raise CannotRun(f"{path}: cell {top.name} holds no shapes")
    return layout, top


# Subcircuit names are compared in lower case, as SPICE reads them
def check_netlist(path, top):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise CannotRun(f"{path}: cannot read ({error.strerror})")
    names = {line.split()[1].lower() for line in lines
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}
    if not names:
        raise CannotRun(f"{path}: no .subckt line")
    if top.name.lower() not in names:
        raise CannotRun(f"{path}: cell {top.name} is no subcircuit of the netlist")


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    value = microns / layout.dbu
    if abs(value - round(value)) > 1e-6:
        raise CannotRun(f"{microns} um is off the {layout.dbu} um database grid")
    return int(round(value))


def where(layout, box):
    unit = layout.dbu
    return (f"({box.left * unit:.3f}, {box.bottom * unit:.3f}) to "
            f"({box.right * unit:.3f}, {box.top * unit:.3f}) um")


# One line for each violation, with no "=" so that it reads as no figure
def report(layout, rule, layer, text, box):
    return f"{rule:<10}{layer:<16}{text:<34}{where(layout, box)}"


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def halo(radius):
    points = []
    for step in range(HALO_VERTICES):
        angle = 2 * math.pi * step / HALO_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)),
                               int(radius * math.sin(angle))))
    return db.Polygon(points)


# N+ is Activ outside pSD and nSD:block, and the substrate is all that lies
# outside NWell and PWell:block, as the kit's own deck derives them.
def latch_up(layout, top):
    chip = db.Region(top.bbox())
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    substrate = chip - flat(layout, top, NWELL) - flat(layout, top, PWELL_BLOCK)

    nplus = ((activ - psd - flat(layout, top, NSD_BLOCK)) & substrate).merged()
    ties = (activ & psd & substrate).merged()

    reach = ties.minkowski_sum(halo(to_dbu(layout, LU_B_DISTANCE))).merged()
    beyond = nplus - reach

    found = []
    for area in nplus.each():
        part = beyond & db.Region(area)
        if not part.is_empty():
            found.append(report(layout, "LU.b", "Activ 1/0",
                                f"N+ beyond {LU_B_DISTANCE:g} um of a tie",
                                part.bbox()))
    return found


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

# A Manhattan edge as the line it lies on and its span along that line
def span(edge):
    if edge.dx() == 0:
        return ("x", edge.p1.x), sorted((edge.p1.y, edge.p2.y))
    return ("y", edge.p1.y), sorted((edge.p1.x, edge.p2.x))


# The wide part of a line is what survives an opening by half the width.
# Every space of the metal is found first and then kept where one of its
# edges runs along a wide part, facing the other edge, for more than the
# run. A check of the metal against the wide part alone would miss the space
# between two wide lines, because each line's own edge shields the wide part
# that lies on it.
def wide_pairs(layout, metal, wider, run, space):
    half = to_dbu(layout, wider / 2)
    least_run = to_dbu(layout, run)

    wide_spans = {}
    for edge in metal.sized(-half).sized(half).edges().each():
        line, (low, high) = span(edge)
        wide_spans.setdefault(line, []).append((low, high))

    spaces = metal.space_check(
        to_dbu(layout, space),
        metrics=db.Metrics.Projection,
        min_projection=least_run + 1)

    kept = []
    for pair in spaces.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            line, (low, high) = span(edge)
            _, (other_low, other_high) = span(other)
            if any(min(high, other_high, wide_high) - max(low, other_low, wide_low)
                   > least_run for wide_low, wide_high in wide_spans.get(line, [])):
                kept.append(pair)
                break
    return kept


# Each merged marker is one violation, and it reports the least space found
# in it and the largest space that its rules ask for.
def wide_space(layout, top):
    layers = {}
    for name, layer, rule, wider, run, space in WIDE_RULES:
        layers.setdefault((name, layer), []).append((rule, wider, run, space))

    found = []
    for (name, layer), rules in layers.items():
        metal = flat(layout, top, layer)
        if metal.is_empty():
            continue
        bent = metal.non_rectilinear()
        if not bent.is_empty():
            raise CannotRun(f"{name} is not Manhattan within "
                            f"{where(layout, bent.bbox())}")

        pairs = []
        markers = db.Region()
        for rule, wider, run, space in rules:
            for pair in wide_pairs(layout, metal, wider, run, space):
                pairs.append((rule, space, pair))
                markers.insert(pair.polygon(0))
        markers.merge()

        for marker in markers.each():
            inside = [(rule, space, pair) for rule, space, pair in pairs
                      if marker.inside(pair.bbox().center())]
            if not inside:
                raise CannotRun(f"{name}: marker {marker} holds no edge pair")
            names = "/".join(sorted({rule for rule, _, _ in inside}))
            least = min(pair.distance() for _, _, pair in inside) * layout.dbu
            needed = max(space for _, space, _ in inside)
            found.append(report(layout, names, f"{name} {layer[0]}/{layer[1]}",
                                f"space {least:.3f} um, {needed:.2f} um needed",
                                marker.bbox()))
    return found


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise CannotRun(message)


def main(arguments):
    parser = Arguments(prog="layout_rules.py")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist")
    options = parser.parse_args(arguments)

    layout, top = read_top(options.gds, options.cell)
    if options.netlist is not None:
        check_netlist(options.netlist, top)
    latch = latch_up(layout, top)
    space = wide_space(layout, top)

    for line in latch + space:
        print(line)
    print(f"lu_b_violations = {len(latch)}")
    print(f"wide_space_violations = {len(space)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CannotRun as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"layout_rules: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
