=================================
cahoot-rail: layout rule script
=================================

scripts/layout_rules.py measures two rules of the SG13G2 layout rules in the
GDS of a drawn block, apart from the kit's DRC deck: the latch-up tie
distance LU.b (section 7.2) and the spacing beside wide lines (M1.e and M1.f
in section 5.16, Mn.e and Mn.f in 5.17, TM2.bR in 5.25). It reads one GDS
with KLayout's Python module, flattens the top cell, prints one line for each
violation and ends with two figures.

1 Figures
=========

The two figures are given in the following table. A block passes with both
at 0.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Count
   * - ``lu_b_violations``
     - N+ areas in the substrate with any part farther than 20 um from a
       substrate tie
   * - ``wide_space_violations``
     - spaces beside a wide line that are narrower than the rule asks,
       counted once for each merged marker on each layer

Each violation line gives the rule, the layer with its GDS number, what was
found and the box of the marker in um. A spacing violation gives the least
space inside its marker and the largest space that the rules flagging it
ask for. An LU.b violation gives the box of the part that lies out of reach.
No violation line holds an equals sign, so none is read as a figure.

2 LU.b
======

N+ is Activ outside pSD and nSD:block. The substrate is all that lies outside
NWell and PWell:block, and a tie is Activ under pSD in the substrate. These
follow the kit's deck, apart from its 1 nm cut along DigiSub edges. The ties are grown by a polygon of 256
sides inscribed in a 20 um circle, and each N+ area with a part outside the
grown ties counts once. The polygon lies up to 2 nm inside the circle between
its corners, so a part that close to 20 um can be flagged but is never
missed.

3 Wide-line spacing
===================

The rules are given in the following table. A line is wide where it is wider
than the given width, and the run is the length over which the wide part and
the other edge face each other.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 18 16 18

   * - Layer
     - GDS
     - Rule
     - Wider than (um)
     - Run above (um)
     - Space (um)
   * - Metal1
     - 8/0
     - M1.e
     - 0.30
     - 1.0
     - 0.22
   * - Metal1
     - 8/0
     - M1.f
     - 10.0
     - 10.0
     - 0.60
   * - Metal2 to Metal5
     - 10/0, 30/0, 50/0, 67/0
     - Mn.e
     - 0.39
     - 1.0
     - 0.24
   * - Metal2 to Metal5
     - 10/0, 30/0, 50/0, 67/0
     - Mn.f
     - 10.0
     - 10.0
     - 0.60
   * - TopMetal2
     - 134/0
     - TM2.bR
     - 5.0
     - 50.0
     - 5.00

The wide part of a layer is what survives an opening by half the width.
Every space of the layer below the rule's value with a run above the limit
is found between facing edges, with other shapes of the layer shielding
what lies behind them. A space is kept when one of its edges runs along a
wide part, facing the other edge, for more than the run. Markers that touch
are merged into one violation.

Note that checking the metal against its own wide part, as the kit's deck
does, misses the space between two wide lines, because the edge of each line
shields the wide part that lies on it (section 7).

4 Use
=====

The script is run as ``$PYTHON_EXE scripts/layout_rules.py GDS [CELL]
[--netlist FILE]``. CELL is needed only when the GDS has more than one top
cell. With ``--netlist``, the cell must be a subcircuit of that SPICE file,
compared in lower case. scripts/layout_rules.sh runs the script under
$PYTHON_EXE and adds ``--netlist $SIGNOFF_NETLIST`` when signoff sets it.

The script exits with status 1, a message on stderr and no figure when the
GDS is missing, empty, not a GDS file or unreadable, when it has no top cell
or more than one and no CELL, when the cell holds no shapes or is not in the
netlist, when a checked metal layer holds a line that is not Manhattan, when
a rule value is off the database grid, and on any other error.

A drawn block's configuration (signoff/BLOCK.toml, kind analog) carries the
script as a command bench with two own rows, as in this block for the
divider.

.. code-block:: toml

   [[bench]]
   name = "rules"
   cell = "ldo_divider"
   command = "sh scripts/layout_rules.sh build/gds/ldo_divider.gds"
   no_corners = "the rules read only the layout"

   [[spec]]
   name = "lu_b"
   figure = "rules.lu_b_violations"
   max = 0
   corners = ["tt"]
   reason = "a layout figure, equal at every corner"
   about = "N+ areas beyond 20 um of a substrate tie (LU.b), layout"

   [[spec]]
   name = "wide_space"
   figure = "rules.wide_space_violations"
   max = 0
   corners = ["tt"]
   reason = "a layout figure, equal at every corner"
   about = "Spaces beside wide lines below the rule, layout"

A command bench in kind analog must name its cell and read
$SIGNOFF_NETLIST, which the wrapper does to match the GDS's top cell with
that subcircuit. With ``no_corners`` alone signoff 1.6c still ran the bench
at all three corners, so each row names the typical corner.

5 Not checked
=============

The script leaves the following to the kit's deck or to the level above:

- the other spacing, width and latch-up rules, and TopMetal1
- fill, pin, slit and every datatype other than drawing (x/0)
- the IND exemption of TM2.bR, so a TopMetal2 inductor is checked like any
  line
- ties outside the block, so a block is judged with its own ties alone
- a staircase of short runs, each of which is judged on its own
- lines at 45 degrees, on which the script stops as described in section 4

6 Tests
=======

tests/test_layout_rules.tcl runs the script on layouts that
tests/cases/layout_rules_cases.py draws into build/tests/layout_rules. They
place each limit between a case just inside and one just beyond it: N+ at
19.9 um and 20.1 um along an axis, at 19.94 um and 20.08 um on the diagonal
and at 19.98 um and 20.12 um in between, Metal1 at 0.21 um and 0.23 um,
Metal2 at 0.23 um and 0.25 um, the 10 um rules at 0.59 um and 0.61 um,
TopMetal2 at 4.9 um and 5.1 um over 60 um, widths of 0.30 and 0.31 um
(Metal1) and 0.39 and 0.40 um (Metal2), and runs of exactly 1 um, 10 um and
50 um against longer ones. Other cases cover N+ in NWell, under PWell:block
and under nSD:block, a tie in NWell, a tie without pSD, a wide line on
either side of a narrow one, two violations of different space in both
orders, one violation whose space steps between 0.20 um and 0.21 um in both orders,
two wide lines, a shielded line, shapes in subcells, the netlist match and
the failing inputs of section 4. At commit 0c45c40, ``tclsh
tests/run.tcl`` passed all 13 tests of the file.

7 Against the kit's deck
========================

The case generator also writes all_cases.gds, which holds every valid case
in a cell of its own. The kit's deck was run once by hand on it, on one
thread, with the tables metal1, metaln, topmetal2 and latchup (commit
0c45c40, KLayout 0.30.8, recommended rules on). The results are compared in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cases
     - Script
     - Kit's deck
   * - a wide line beside a narrow one, every layer and limit
     - flagged
     - flagged
   * - two wide lines (Metal1 and Metal2 at 0.21 um and 0.59 um,
       TopMetal2 at 4.9 um)
     - flagged
     - not flagged
   * - a line at 0.59 um from a 12 um line, behind a narrow line
     - not flagged
     - flagged (M1.f)
   * - N+ with part of its area within 20 um and part beyond
     - flagged
     - not flagged
   * - N+ wholly beyond 20 um, or with no tie
     - flagged
     - flagged
   * - every case inside its limit
     - not flagged
     - not flagged

The script found 10 LU.b and 24 spacing violations, the deck 5 LU.b markers
and 22 spacing edge pairs. The deck flags an N+ area only when no part of it
is within 20 um of a tie, while LU.b asks that every part be within reach.
