====================
cahoot-rail: layout
====================

The trimmed feedback divider ldo_divider is the first drawn block. Its layout
is built from source by ``layout/ldo_divider.tcl``, a Magic script that places
the kit's own generators (rppd, sg13_hv_nmos and sg13_hv_pmos) and wires them
on metal1 to metal3. ``make layout`` runs every script in layout/ and writes
build/gds/CELL.gds. ``make build`` depends on it, so CI draws the block from
source on every run. The compensation blocks ldo_miller and ldo_feedforward
(sections 8 to 10), the bias block ldo_bias (section 11), the error
amplifier ldo_ea (section 12) and the slew drive ldo_slew (section 14) are
drawn in the same way.

.. image:: ldo_divider_layout.png
   :alt: ldo_divider layout, 257 um by 48 um

The picture is drawn by ``make pictures``, which runs
``scripts/layout_png.py`` on the GDS of ``make layout``, on the commit that
added this note.

1 Floorplan
===========

The block measures 257 um by 48 um (12,263 um2 as LVS reports it). Its
regions, from top to bottom, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Region
     - Height
     - Contents
   * - resistor string
     - 24.8 um
     - two rows of 103 rppd units, 2 um by 7.5 um at a 2.48 um pitch, with
       their metal1 straps and a substrate ring around them
   * - mux band
     - 7.55 um
     - 30 switches of 5 um under the string, and the four level shifters
       under its left end
   * - channel
     - 15.3 um
     - 24 metal3 tracks at a 0.6 um pitch, one net each, and the TRIM pins
       at the bottom edge

The string is folded. The lower row, B, runs from VSS at its left end
through the lower coarse leg and the first eight tap steps. The upper row, A,
returns from the right end through the other seven steps and the upper
coarse leg to VOUT, so both ends of the string are at the left.

2 String and matching
=====================

Both rows are instances of one generator cell of 103 units, placed the same
way up, so the two rows form one array with a dummy at each end of each row. The four
dummies have both heads on VSS, so LVS drops them. Each node of the string is
a metal1 strap 1.5 um wide over the heads that it joins. Odd nodes lie on
the heads that face the other row and even nodes on the outer heads, so the
straps alternate sides and a parallel group of n units sits between two
straps n units long. The turn node joins the straps of the two rows across
the 0.6 um gap between them at the right end.

The main ratio, 0.40 V over 1.20 V at code 0000, is set by the lower leg
against the whole string. A linear gradient of sheet resistance of g per um
moves VOUT by (2/3) g d, where d is the distance between the
resistance-weighted centres of the string below and above FFN. With both
coarse legs at the left end, d is 31.0 um along the rows and 11.5 um across
them. A fixed gradient is removed by the trim at 27 C like any other ratio
error. Only a gradient that changes in use, such as the heat of the pass
device, is left, so the pass device should sit above or below the block
rather than beyond its ends.

The tap groups are not interleaved. Each group sets only its own 8 mV step,
and interleaving two groups would put metal2 jumps in series with the string
where metal1 straps now join neighbouring heads. Random mismatch, which
interleaving does not change, is set by the unit area.

Wire resistance is not extracted (capacitance only). By hand, at the kit's
110 mOhm per square for metal1, a tap strap adds at most 1.3 Ohm (a third of
its end-to-end resistance, for current spread along it) to a step of 91 Ohm
to 111 Ohm, and all straps together move VOUT by about -0.2 mV.

3 Mux and level shifters
========================

Each first-level switch sits under a column that its tap's strap covers, so
a metal2 line drops from the strap straight onto the switch's input. All
other switch terminals, and the level shifters' B, NB and VBP, drop on metal2
to their own track in the channel. The D, gate and S lines of a switch are
0.2 um wide at a 0.415 um pitch, and each device has its gate contact at one
end only, so that the other end stays clear for these lines.

Each level shifter is a column of three NMOS above three PMOS in one n-well.
The left strip of each device is its rail, so that the NMOS rails rise to the
substrate ring and the PMOS rails fall to the n-tap, and the right strips
carry LS, B and NB. The inverter gates join their NMOS and PMOS pads on
metal1 across the gap between the rows, and LS and B cross to the next gate
on metal2 in that gap.

4 Ties and spacing
==================

The bottom side of the substrate ring around the string lies 0.9 um above
the switch diffusions and 0.8 um above the level shifters' NMOS, and a second
tie runs 1.35 um below the switches. Every N+ area outside a well therefore
lies within 3.7 um of a substrate tie, against the 20 um of LU.b. The PMOS
n-well holds its own VIN tie under the PMOS row.

Metal1 wider than 0.3 um keeps at least 0.25 um from other metal1, and the
straps and the ring keep 0.52 um or more. No metal2 or metal3 line is wider
than 0.3 um, so the wide-line spacing of 0.24 um does not arise there.

5 Ports
=======

Every port is labelled on metal in the top cell, as given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Layer
     - Place
   * - VIN
     - metal1
     - n-tap line under the level shifters
   * - VSS
     - metal1
     - substrate ring
   * - VOUT
     - metal1
     - strap at the top left, the upper end of the string
   * - VBP
     - metal3
     - its channel track
   * - TRIM3 to TRIM0
     - metal2
     - bottom edge, under the left end
   * - FB
     - metal3
     - its channel track
   * - FFN
     - metal1
     - outer strap of row B at the right, the tap of code 0000

6 Build
=======

Magic leaves EXTBlock (111/0) out of the rppd units that it writes, and LVS
then sees no resistor at all. ``make layout`` therefore runs
``scripts/gds_extblock.py`` on each GDS after Magic, which adds EXTBlock over
each cell's pSD that touches PolyRes, as the kit's PCell draws it. Magic
returns status 0 after a Tcl error in a script, so the make rule removes the
old GDS first and fails when no new one is written. The scripts of the
compensation blocks read their device sizes from the schematic, so every
GDS also depends on cells/CELL.spice and on the shared procedures in
layout/lib/, and is redrawn when either changes.

The procedures that more than one script uses are kept in layout/lib/, and
each block's own placement stays in its script. The files are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - File
     - Contents
   * - drawing.tcl
     - grid snap, rectangles, vias, tie lines, labels and ports, and the
       MOS finger and straight resistor cells of the kit's generators
   * - rows.tcl
     - the metal3 channel of ldo_bias and ldo_divider, and the plan walk,
       finger drawing, risers, tracks and ports of ldo_ea and ldo_slew
   * - capacitors.tcl
     - the schematic reader and the MIM array of the compensation blocks

After the procedures were moved, the GDS of every block was compared with
that of commit dd8d67a by a KLayout XOR of every layer, and no layer
differed.

7 Verification
==============

The results of ``signoff run signoff/ldo_divider.toml -j 2`` on the commit
that added this note, whose verdict was SIGNOFF PASS, are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Result
   * - drc
     - no error in the kit's KLayout deck (density and antenna rules are
       not run)
   * - lvs
     - 256 devices and 10 ports match, with the four dummies dropped
   * - pex
     - 980 fF of wiring capacitance and no resistance. FB has 8.0 fF, FFN
       12.6 fF and VOUT 3.5 fF, where the schematic's estimates were 30 fF,
       20 fF and 50 fF.
   * - tap_error
     - +0.46 mV at code 0000, +0.04 mV at 0111 and +0.47 mV at 1000, the same
       at tt, ss_cold and ff_hot within 0.3 uV, against a limit of 2 mV
       either way
   * - faults
     - the first mux pair's taps swapped in the layout script
       (tests/faults/mux_tap_swap.patch) fail tap_error with 8.50 mV at code
       1000, and the sign bit taken as unsigned in the schematic
       (tests/faults/trim_sign_bit.patch) fails LVS

The tap errors are those of the string's whole-unit construction, which the
schematic has as well. The regulator benches run with the drawn divider
attached to the other blocks' schematics. The results at tt of ``signoff
sim signoff/cahoot_rail.toml`` for the loop, regulation and trim benches
(the last with its 30 mismatch samples), with the same runs on the schematic
divider and its estimated wire loads (commit 60e9aed) beside them, are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at tt
     - Drawn divider
     - Schematic divider
     - Limit
   * - phase margin, worst (0 mA, 200 pF)
     - 47.63 deg
     - 47.94 deg
     - at least 45 deg
   * - phase margin, best (10 mA, 50 pF)
     - 93.92 deg
     - 91.70 deg
     -
   * - VOUT at 0 mA, 1.62 V
     - 1.2013 V
     - 1.2013 V
     - 1.188 V to 1.212 V
   * - VOUT at 10 mA, 1.62 V
     - 1.1997 V
     - 1.1997 V
     - 1.188 V to 1.212 V
   * - trimmed output error, worst sample
     - 4.89 mV
     - 4.56 mV
     - at most 15 mV
   * - trim range beyond the untrimmed error, least sample
     - 41.8 mV
     - 40.4 mV
     - at least 0 mV
   * - untrimmed output error, sigma
     - 4.59 mV
     - 5.22 mV
     -

Sample by sample, the untrimmed errors of the two trim runs follow each
other (correlation 0.97) and differ by 0.2 mV to 3.0 mV. These are DC
figures, on which the extracted capacitances have no bearing, and the cause
of the difference was not traced further.

8 Miller block
==============

ldo_miller holds Cc and Rz, from GATE to VOUT, and is drawn by
``layout/ldo_miller.tcl``. The kit's Magic generator draws no MIM side
above 30 um, so Cc is four cap_cmim units of 15.8 um, which have exactly the
area of the 31.6 um square that they replace. The schematic lists the same
four units. The units stand in a 2 by 2 array whose metal5 gaps are filled,
so the bottom plates form one plate on VOUT, as architecture section 6
asks. One TopMetal1 sheet covers all four top plates and the gaps between
them.

.. image:: ldo_miller_layout.png
   :alt: ldo_miller layout, 39.6 um by 40.2 um

Rz is one straight rppd of 0.5 um by 38 um with ``bar 0``, upright and
2.2 um to the left of the bottom plate. Its lower head is GATE. Its upper
head climbs to TopMetal1 through one cut of each via level, each 0.5 um to
the right of the last. The cuts are staggered rather than stacked, so no
stacking rule applies. A TopMetal1 bar joins the stack to the top plates
along their upper edge. A substrate tie line 2.5 um to the left of Rz
carries VSS and gives the body of Rz its third terminal. The block measures
39.6 um by 40.2 um.

The metal5 pad under the TopVia1 keeps 2.07 um from the bottom plate, and
the via4 keeps more than 0.81 um from the MIM, which Magic's rule deck asks
of a via4 beside a MIM bottom plate. The bottom plate is 34.6 um wide and
sees no other metal5 within 0.6 um, and no metal1 line is wider than the
0.6 um tie, which keeps 1.9 um from the GATE pad.

The ports are labelled in the top cell as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Layer
     - Place
   * - GATE
     - metal1
     - lower head of Rz
   * - VOUT
     - metal5
     - bottom plate, along its lower edge
   * - VSS
     - metal1
     - substrate tie line

9 Feedforward capacitor
=======================

ldo_feedforward holds Cff, from FFN to VOUT, and is drawn by
``layout/ldo_feedforward.tcl``. The 87 um square would break the 30 um
limit of the generator and the 5625 um2 that the rules allow in one MIM
(MIM.g), so Cff is nine cap_cmim units of 29 um in a 3 by 3 array, with
exactly the area of the square, and the schematic lists the same nine
units. The plates are joined as in ldo_miller, with the bottom plate on
VOUT. The block measures 91.8 um square.

.. image:: ldo_feedforward_layout.png
   :alt: ldo_feedforward layout, 91.8 um square

FFN is labelled on the TopMetal1 sheet at the centre of the array, and VOUT
on metal5 along the lower edge of the bottom plate. The block holds no
device in the substrate and has no VSS port. Its extracted netlist
therefore has a substrate node of its own, which signoff ties to ground
(70 fF from VOUT and 13 fF from FFN), and which is VSS in the regulator.

10 Verification of the compensation blocks
==========================================

Each block has a bench that drives it at 1 MHz beside the kit's own devices
at the schematic's sizes (``benches/miller.sp`` and
``benches/feedforward.sp``). The current is taken at the VOUT end, so
capacitance from GATE or FFN to the substrate does not enter. Rz is the real
part of the impedance and Cc follows from its imaginary part, while
capacitance from the node between Rz and Cc to the substrate appears as a
small rise of Rz. ``tests/test_bench_miller.tcl`` and
``tests/test_bench_feedforward.tcl`` check both benches on stand-ins of
known value and check that their reference devices equal the schematic's.

The results of ``signoff run signoff/ldo_miller.toml -j 2`` and ``signoff
run signoff/ldo_feedforward.toml -j 2`` on the commit that added this note,
whose verdicts were both SIGNOFF PASS, are given in the following table.
The row figures are the worst of tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Check
     - ldo_miller
     - ldo_feedforward
   * - drc
     - no error in the kit's KLayout deck
     - no error in the kit's KLayout deck
   * - lvs
     - four cap_cmim and one rppd match, 1,593 um2
     - nine cap_cmim match, 8,427 um2
   * - pex
     - 8.7 fF from the top plates to VOUT, 6.3 fF from them to VSS, 12.4 fF
       from VOUT to VSS
     - 33.8 fF from FFN to VOUT
   * - rows
     - Cc +0.64 % and Rz +0.46 % against the schematic, at most 2 % either
       way. Cc is 1.517 pF and Rz 19.54 kOhm at tt.
     - Cff +0.33 % against the schematic, at most 2 % either way. Cff is
       11.43 pF at tt.
   * - faults
     - Rz drawn at half its length (tests/faults/rz_length_slip.patch)
       fails miller_rz with -49.7 %
     - Cff units of 9.2 um (tests/faults/cff_area_slip.patch) fail
       feedforward_cff with -89.8 %

The regulator benches simulate both blocks extracted, beside the drawn
divider and the schematics of the other blocks. The results at tt of
``signoff sim signoff/cahoot_rail.toml`` for the loop and psrr benches are
given in the following table, beside the same runs with the schematic
capacitors on the commit before the blocks were drawn (bc11acf).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at tt
     - Drawn capacitors
     - Schematic capacitors
     - Limit
   * - phase margin, worst (0 mA, 200 pF)
     - 47.73 deg
     - 47.63 deg
     - at least 45 deg
   * - phase margin, best (10 mA, 50 pF)
     - 94.10 deg
     - 93.82 deg
     -
   * - gain margin, least (10 mA, 50 pF)
     - 11.33 dB
     - 11.33 dB
     -
   * - PSRR at 100 kHz, 10 mA, 200 pF
     - 23.44 dB
     - 23.47 dB
     - at least 20 dB
   * - PSRR at DC, 10 mA, 200 pF
     - 64.99 dB
     - 65.13 dB
     - at least 46 dB

The schematic of ldo_miller carried an estimated 10 fF from the node
between Rz and Cc to VSS, which the drawn block replaces with the extracted
figures above, so the loop moves by only a tenth of a degree.

``signoff run signoff/cahoot_rail.toml --only faults -j 2``, on the working
tree that became the commit adding the configurations, planted
tests/faults/cff_area_slip.patch and redrew the block with ``make layout``.
The slip failed phase_margin with 26.69 deg at tt, 0 mA and 200 pF. The
clean copy of that run simulated every row at tt, ss_cold and ff_hot with
the three drawn blocks, and every row was met. Its worst phase margin was
47.17 deg at ff_hot, 0 mA and 200 pF, and its worst PSRR at 100 kHz was
21.92 dB at ss_cold, 10 mA and 200 pF.

11 Bias block
=============

The bias block ldo_bias is drawn by ``layout/ldo_bias.tcl`` from the same
generators as the divider and wired on metal1 to metal3. The regulator
benches simulate its extracted layout in place of its schematic, and its
estimated wire loads were removed from cells/ldo_bias.spice.

.. image:: ldo_bias_layout.png
   :alt: ldo_bias layout, 257 um by 49 um

The picture was drawn by ``scripts/layout_png.py`` on the GDS of ``make
layout``, on the commit that added this section.

11.1 Floorplan
--------------

The block measures 256.6 um by 48.7 um (12,491 um2 as LVS reports it),
inside a substrate ring. Its regions, from top to bottom, are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Region
     - Height
     - Contents
   * - device row
     - 12.2 um
     - every MOS in one row with its gate contact at the bottom, and a tie
       rail along the top of each n-well
   * - channel
     - 14.4 um
     - 24 metal3 tracks at a 0.6 um pitch, one net each
   * - resistor row
     - 1.4 um
     - XRS (1 um by 100 um) above the left end of the string and XRVH
       (0.5 um by 48 um) above its right end
   * - sense string
     - 16.7 um
     - 17 rppd units of 0.5 um by 250 um, lying along the block

The device row is split into five regions, given from left to right in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Region
     - Width
     - Devices
   * - n-well at VIN
     - 47.9 um
     - core PMOS mirror, XMRT, XMPC, XMPP, XMKU
   * - n-well at RS
     - 4.1 um
     - XMRI
   * - substrate
     - 128.8 um
     - NMOS mirror, XMKD, XMST, XMRS, XMNC, XMIB, XMNP, XMIQ, XMIS, the
       NAND's pull-down, XMHY, XMON, XMKN, XMCS, comparator load
   * - n-well at CT
     - 22.0 um
     - comparator pair
   * - n-well at VIN
     - 29.7 um
     - XMCT, XMKP, XMOP, the NAND's pull-ups, XMIP, XMIR

Each device has its drain on the left strip and its source on the right.
A strip on its region's own net (VIN, RS, CT or VSS) rises on metal1 to the
tie rail of its n-well, or to the top side of the ring in the substrate.
Every other terminal drops on metal2 to its net's track, and each rail
drops once to its own track. The resistors are turned so that their length
runs along the block, and their heads rise on metal2 to the tracks from
below. The script stops with an error if two metal2 lines of different nets
would come closer than the metal2 spacing.

11.2 Matching
-------------

The matched groups are given in the following table. D is a dummy, which
has its gate shorted to both strips on metal1 and every terminal on the
region's net, so LVS drops it.

.. list-table::
   :header-rows: 1
   :widths: 26 36 38

   * - Group
     - Devices
     - Order
   * - core PMOS mirror
     - XMPA against XMPB1 to XMPB4, 10 um by 1 um each
     - D B B A B B D
   * - NMOS mirror
     - XMNA1, XMNA2, XMNB1, XMNB2, 1 um by 4 um each
     - D A B B A D
   * - comparator pair
     - XMCA1, XMCA2, XMCB1, XMCB2, 4 um by 2 um each
     - D A B B A D, in its own n-well at CT
   * - comparator load
     - XMCM1, XMCM2, XMCN1, XMCN2, 2 um by 4 um each
     - D M N N M D
   * - VIN sense string
     - XRV1 to XRV15
     - one generator array of 17 units with a dummy at each end

Each device of the NMOS mirror, the comparator pair and its load is split
in the schematic into two halves of half its width at the same length, so
that its total W and its L are unchanged. Every device in the row has the
same orientation, and every unit of the string is one instance of one
generator cell.

Unit k of the string lies in row 16 - k of rows 0 to 16, counted from the
top. The nodes
between units alternate between the two ends, so VIN enters unit 1 at the
bottom left, TAP is the strap after unit 11 at the right end (4/15 of VIN),
and HYST leaves unit 15 at the top right beside XRVH. The two dummies have
both heads on the ring.

11.3 Channel
------------

CMP, the output of the weak-inversion VIN comparator, is the node that sets
how far the hold's release lags the VIN threshold on a ramp. It takes the
top track, and the tracks beside CMP, CA and OKB end short of their spans,
so that no other track runs along them. The comparator's load, XMCS and
XMKN sit at the right end of the substrate next to the comparator pair,
which keeps CMP at 6.8 fF of wiring. The first layout put CMP and CA on
neighbouring tracks over about 70 um (cahoot-rail: failures, section 18).

11.4 Ties and spacing
---------------------

The top side of the ring is the substrate rail of the row, and every N+
area outside a well lies within 12.3 um of it, against the 20 um of LU.b.
Each n-well has a tie rail on its own net along its top. The metal1 lines
wider than 0.3 um are the ring, the tie rails, the 0.48 um straps and heads
of the resistors and the dummies' gate shorts. No metal2 or metal3 line is
wider than 0.3 um. The project's rule script measured both rules on the
GDS (section 11.6).

11.5 Ports
----------

Every port is labelled on metal in the top cell, as given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Layer
     - Place
   * - VIN
     - metal1
     - tie rail of the left n-well
   * - VSS
     - metal1
     - substrate ring, bottom left
   * - IBIAS, VREF, VBP, VBN, VCN, VCP, HOLD
     - metal3
     - their channel tracks

11.6 Verification
-----------------

The results of ``signoff run signoff/ldo_bias.toml -j 2`` on the commit
that added this section, whose verdict was SIGNOFF PASS, are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Result
   * - drc
     - no error in the kit's KLayout deck (density and antenna rules are
       not run)
   * - lvs
     - 62 devices and 9 ports match, with the ten dummies dropped
   * - pex
     - 850 fF and no resistance. Of these, 496 fF lie on the 19 resistor
       bodies, which Magic gives as floating nets coupled to real nets by
       1.9 fF in all. VBP has 66.6 fF, VBN 47.5 fF, VCN 17.7 fF, VCP
       10.4 fF and HOLD 18.2 fF, where the schematic's estimates were
       50 fF, 30 fF, 30 fF, 30 fF and 20 fF.
   * - hold_threshold
     - VIN at the release on a DC sweep of the block alone, 1.5016 V at
       tt, 1.5026 V at ss_cold and 1.4966 V at ff_hot, against 1.45 V to
       1.60 V
   * - lu_b, wide_space
     - 0 and 0

The bias bench (benches/bias.sp) sweeps VIN from 1.30 V up to the
corner's supply and back in 1 mV steps, with the block loaded by one fold
sink of ldo_ea under its cascode, four tail units and the HOLD inverter. It
also prints the falling threshold, the hysteresis and the bias currents at
the corner's supply, given in the following table. ``signoff sim
signoff/ldo_bias.toml bias --schematic`` gave the same figures on the
schematic, within 1 nA and 1 uV, since wire resistance is not extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VIN at release (V)
     - 1.5016
     - 1.5026
     - 1.4966
   * - VIN at the hold's return (V)
     - 1.4576
     - 1.4576
     - 1.4566
   * - hysteresis (mV)
     - 44.0
     - 45.0
     - 40.0
   * - fold sink current (uA)
     - 10.73
     - 7.34
     - 16.29
   * - tail current (uA)
     - 9.50
     - 6.56
     - 14.26

The regulator's start-up and quiescent current were simulated with the
drawn bias and divider attached to the other blocks' schematics (``signoff
sim signoff/cahoot_rail.toml startup`` at each corner, with its 30 mismatch
samples at tt only, and ``iq`` at tt). The same runs at tt with the bias
schematic in place of its layout, from a scratch copy of the configuration
without the bias's layout key, are given beside them in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Drawn, tt
     - Schematic, tt
     - Drawn, ss_cold
     - Drawn, ff_hot
   * - VIN at the hold's release, 10 us ramp (V)
     - 1.5608
     - 1.5503
     - 1.5653
     - 1.5518
   * - start-up time, worst of 0 and 10 mA, 50 and 200 pF (us)
     - 10.98
     - 10.91
     - 12.69
     - 10.39
   * - start-up peak (V)
     - 1.2014
     - 1.2014
     - 1.2012
     - 1.2314
   * - start-up time, 30 samples, worst (us)
     - 10.70
     -
     -
     -
   * - start-up peak, 30 samples, worst (V)
     - 1.2199
     -
     -
     -
   * - quiescent current (uA)
     - 62.335
     - 62.335
     -
     -

Every start-up row of the configuration held in these runs, with IBIAS at
1 uA and 3 uA, VREF at 0.38 V and 0.42 V and IBIAS 40 us late. The release
lags the schematic's by about 10 mV, which is the wiring on CMP
(section 11.3). The loop and regulation benches were also run at tt with the
drawn bias. The least phase margin was 47.67 degrees (0 mA, 200 pF), and
the untrimmed output stayed between 1.1996 V and 1.2014 V.

11.7 Not done
-------------

Wire resistance is not extracted. Only the start-up, iq, loop and
regulation benches were run with the drawn bias, the last three at tt
alone, and mismatch samples only at tt. The other benches, the crossings
and the samples at ss_cold wait for the whole signoff run. No planted fault
aims at the bias layout.

12 Error amplifier
==================

ldo_ea holds the folded-cascode amplifier with its load-tracking boost and
the start-up pull-up on GATE, and is drawn by ``layout/ldo_ea.tcl``. The
script reads every MOS instance of cells/ldo_ea.spice and draws each finger
as a device of its own, w/ng wide, from the kit's sg13_hv_pmos and
sg13_hv_nmos generators, with the nets of its instance. It stops with an
error when a finger is placed twice or not at all, or when a device's bulk
is not the well of its row, so a changed schematic is either drawn as it
stands or refused. Every device keeps its schematic W, L and finger count.

.. image:: ldo_ea_layout.png
   :alt: ldo_ea layout, 44.9 um by 97.8 um

The block measures 44.9 um by 97.8 um (4,392 um2 as LVS reports it). Its
rows, from top to bottom, are given in the following table. D marks a dummy.

.. list-table::
   :header-rows: 1
   :widths: 10 14 36 40

   * - Row
     - Well
     - Devices
     - Order
   * - P1
     - NWell, VIN
     - tail units XMT1 to XMT4 (T), boost cap units XMBL and XMBL2 (B),
       then XMB, XMPU and XMHP
     - D T B T T B T D, then the three others
   * - P2
     - NWell, VIN
     - lower load devices XM9 (A) and XM10 (B), four fingers each
     - D A B B A A B B A D
   * - P3
     - NWell, VIN
     - load cascodes XM7 (A) and XM8 (B), two fingers each
     - D A B B A D
   * - Q1, Q2
     - NWell, TAIL
     - input pair XM1 (A) and XM2 (B), two fingers each
     - D A B D over D B A D
   * - N1
     - substrate
     - NMOS cascodes XM5 (A) and XM6 (B), two fingers each, then XMHN
     - D A B B A D, then XMHN
   * - N2, N3
     - substrate
     - fold sinks XM3 (A) and XM4 (B), five fingers each
     - D A B A B A D over D B A B A B D

Each matched group has its centroids at the same point and a dummy at each
end of each row. A dummy is a finger of its group's size whose drain, gate
and source all lie on the well net (VIN, TAIL or VSS), so LVS drops the 16
dummies. Every finger has its drain on the left, so current runs the same
way in all of them.

The pair sits in its own NWell on TAIL, with the bulks at the sources as in
the schematic. Its two rows face each other with their gate pads, and INP
and INN run between them on metal2, so each input has one short and one
long gate line, as do FOLDA and FOLDB in the zones above and below. The
risers of FOLDA and FOLDB are mirrored 5.4 um either side of the pair's
centre, and no riser crosses the inputs' channel. The fold sinks form a
checkerboard over two rows that share the VBN line between them.

The wiring follows one scheme throughout. Each finger's metal1 strips run
away from its gate to a zone of metal2 tracks beside the row, one track per
net, and its gate pad reaches a track on the other side. Rail strips run on
to a tie line. Metal3 risers join the tracks of one net across zones. TAIL
and the fold nodes have their risers beside the pair, and the others lie in
channels left and right of the rows. GATE (OUT) keeps 1.2 um to its only
neighbouring riser, HOLD, which is at VSS in use. Along its tracks the
neighbouring tracks are HOLD, FOLDB and, for 6.3 um, PA, and none is a
rail or VBP. INP is a 3.4 um metal2 track between the pair's gates.

Three substrate tie lines run above, between and below the NMOS rows and
are joined by a metal1 ladder at the left, so every N+ area lies within 3.6 um of a substrate tie
(LU.b allows 20 um). The VIN well has three tie lines, joined in the same
way, and the TAIL well two, joined through the pair's sources. The wells
are 2.63 um apart, against 1.8 um (NW.b1). Metal2 and metal3 lines are at
most 0.3 um wide, so their wide-line rule does not arise, and the 0.6 um
metal1 tie lines and ladders keep at least 0.35 um from other metal1.

The ports are labelled in the top cell as given in the following table.
The inner nets TAIL, BOOST, FOLDA, FOLDB, DA, PA, PB and HOLDB carry labels
too, so that the extracted netlist keeps their names for the benches'
probes.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Layer
     - Place
   * - VIN
     - metal1
     - top tie line
   * - VSS
     - metal1
     - bottom tie line
   * - INP, INN
     - metal2
     - their tracks between the rows of the pair
   * - OUT
     - metal3
     - its riser at the right edge
   * - VBP
     - metal2
     - track under the tail row
   * - VBN
     - metal2
     - track between the fold sink rows
   * - VCN
     - metal2
     - track under the NMOS cascodes
   * - VCP
     - metal2
     - track under the load cascodes
   * - HOLD
     - metal3
     - its riser in the right channel

The schematic's estimated wire loads were removed once the block was drawn,
because every bench now simulates the extracted netlist.

13 Verification of the error amplifier
======================================

``benches/ea.sp`` runs the amplifier alone. Kit devices at the sizes of
ldo_bias's diodes, fed with their nominal 2.5 uA and 1 uA, give VBP, VBN,
VCN and VCP, and HOLD is low. INP is fed from 0.40 V through 20 kOhm, and
INN follows OUT through a level shift of VIN - 1.0 V, so that the loop holds
OUT at VIN - 0.6 V. OUT carries the gate of the pass device. The bench
prints the open-loop gain at 10 Hz from the input difference inside the
loop, the unity-gain frequency with that load, and the transconductance
with OUT shorted for AC. It prints no figure when OUT is not held within
50 mV or when OUT falls as INP rises. ``tests/test_bench_ea.tcl`` checks it
on a stand-in of known transconductance and output resistance, and checks
that its bias devices and load equal those of ldo_bias and ldo_pass.

The results of ``signoff run signoff/ldo_ea.toml -j 2``, on the working tree
that became the commit adding this section, whose verdict was SIGNOFF PASS,
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Result
   * - drc
     - no error in the kit's KLayout deck
   * - lvs
     - the 20 MOS instances of the schematic (40 fingers) and 10 ports
       match, with the 16 dummies dropped, 4,392 um2
   * - pex
     - 177.9 fF of wiring capacitance. OUT has 21.3 fF, FOLDA 19.4 fF,
       FOLDB 19.6 fF, DA 38.0 fF, TAIL 27.9 fF and INP 4.4 fF, where the
       schematic's estimates were 50 fF, 15 fF, 15 fF, 15 fF, 15 fF and
       10 fF.
   * - ea_gain
     - 56.31 dB at tt, 56.55 dB at ss_cold and 60.89 dB at ff_hot, against
       at least 53 dB
   * - lu_b, wide_space
     - 0 and 0 from the own rule script

The bench's figures at each corner are given in the following table. The
same runs on the schematic (``signoff sim signoff/ldo_ea.toml ea
--schematic``, without the estimated wire loads) gave the same gain and
transconductance to the last printed digit, and a unity-gain frequency
higher by 0.5 % at tt and ss_cold and 0.4 % at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, extracted
     - tt
     - ss_cold
     - ff_hot
   * - gain at 10 Hz
     - 56.31 dB
     - 56.55 dB
     - 60.89 dB
   * - transconductance
     - 57.5 uS
     - 63.8 uS
     - 54.3 uS
   * - output resistance
     - 11.4 MOhm
     - 10.5 MOhm
     - 20.4 MOhm
   * - unity-gain frequency, pass gate load
     - 2.70 MHz
     - 3.99 MHz
     - 1.97 MHz

The regulator benches simulate the extracted amplifier beside the drawn
divider and compensation blocks and the schematics of ldo_bias and
ldo_pass. The results at tt of ``signoff sim signoff/cahoot_rail.toml`` for
the loop and psrr benches are given in the following table, beside the same
runs with the amplifier's schematic and its wire loads on commit b6ff6c2,
whose amplifier has the boost capped at two tail units.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at tt
     - Drawn amplifier
     - Schematic amplifier
     - Limit
   * - phase margin, worst (0 mA, 200 pF)
     - 47.82 deg
     - 47.69 deg
     - at least 45 deg
   * - phase margin, best (10 mA, 50 pF)
     - 93.05 deg
     - 92.97 deg
     -
   * - gain margin, least (10 mA, 50 pF)
     - 11.21 dB
     - 11.21 dB
     -
   * - peak of 1/(1+T), highest (10 mA, 200 pF)
     - 4.74 dB
     - 4.80 dB
     -
   * - PSRR at 100 kHz, 10 mA, 200 pF
     - 23.60 dB
     - 23.50 dB
     - at least 20 dB
   * - PSRR at DC, 10 mA
     - 65.07 dB
     - 65.06 dB
     - at least 46 dB

GATE carries 21 fF of wiring where the schematic assumed 50 fF, which
accounts for the small gain in margin. The regulation and startup benches
were also run at tt with the drawn amplifier, to check that the probes of
the load devices' nodes find their nets, and met their rows. The other
corners, the crossings and mismatch samples have not been run with the
drawn amplifier.

14 Slew drive
=============

ldo_slew holds the slew-enhancement drive on GATE and is drawn by
``layout/ldo_slew.tcl``. The script follows ldo_ea. It reads every MOS,
resistor and MIM of cells/ldo_slew.spice, draws each from the kit's
generators at its schematic size, and stops with an error when a device is
placed twice or not at all, has more than one finger, is bent, or has its
bulk off the well of its row. Slots are as wide as their gate length plus
1.4 um, so the 40 um and 12 um bleed devices share a row with nothing else.

.. image:: ldo_slew_layout.png
   :alt: ldo_slew layout, 195.3 um by 91.3 um

The block measures 195.3 um by 91.3 um (17,838 um2 as LVS reports it). Its
width is set by XRF3, which is drawn straight as the schematic gives it
(0.5 um by 192 um, ``b=0``). The rows, from top to bottom, are given in the
following table. D marks a dummy.

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - Row
     - Well
     - Devices, left to right
   * - P1
     - NWell, VIN
     - tails XMTU and XMTD, XMPD, XMPO, XMSU, XMLU, XMPB, XMKU
   * - Q1
     - NWell, UPTAIL
     - D XMFU XMRU D, the pull-up pair
   * - Q2
     - NWell, DOWNTAIL
     - D XMFB XMRB XMFS D, the pull-down pair with its FB side split
       around the VREF side
   * - N1
     - substrate
     - D XMFD XMFC D, the pull-up mirror
   * - N2
     - substrate
     - D XMRC XMRD XMSC D, the pull-down mirror, then XMDO, XMEC, XMED,
       XMDD, XMSD, XMCX, XMHU, XMHD and XMLD
   * - N3
     - substrate
     - bleeds XMKD and XMDB

Each pair and mirror stands side by side between two dummies of its first
device's size, whose terminals all lie on the well net, so LVS drops the
eight dummies. Every device keeps its schematic W and L as one finger, with
its drain on the left. The wiring is that of ldo_ea: metal1 strips to a
zone of metal2 tracks above each row, gate lines to a zone below it, tie
lines above each row and metal3 risers joining a net's tracks. The risers
stand at a 1.6 um pitch right of rows P1 to N1 and cross N2 and N3 on
metal3. GATE, UPGATE, LOCKUP, LOCKDOWN and DOWN each have a quiet riser
(VSS, VREF, VIN, UPTAIL or DOWNTAIL) on at least one side.

XRF1 (rhigh, 0.5 um by 68 um) and XRF3 (rppd) lie along x under a bottom
zone of metal2 tracks, each with ``bar 0``, and their heads rise on metal1
to those tracks. Magic writes rhigh without EXTBlock and nSD, so
``scripts/gds_extblock.py`` adds both over a rhigh cell's pSD. The three
MIMs (XCF of 26 um, XCKD and XCKU of 8 um) stand right of the risers, each
drawn as in ldo_miller with its bottom plate on VSS or, for XCKU, on VIN.
Two staggered via stacks under each plate drop on metal3 to the bottom
zone, and the via4 on the bottom plate's tab keeps 2.1 um from the MIM.

The VIN well has a second tie line below the gate zone of P1, so the foot
of the 16 um XMPO lies within 20 um of an n-tap (LU.a). Four substrate tie
lines run above, between and below the NMOS rows and are joined by a
metal1 ladder at the left, so every N+ area lies within 20 um of a
substrate tie (LU.b). Metal2 and metal3 lines are at most 0.3 um wide, and
the 0.6 um tie lines keep the spacing of ldo_ea.

The ports are labelled in the top cell as given in the following table.
UPTAIL, DOWNTAIL, UPGATE, LOCKUP, LOCKDOWN, UPSENSE, UPCOMPARE, DOWN,
DOWNREF, SIGN, FILTERED and FILTERCAP carry labels too.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Layer
     - Place
   * - VIN
     - metal1
     - top tie line
   * - VSS
     - metal1
     - lowest substrate tie line
   * - FB, VREF, GATE
     - metal3
     - their risers
   * - VBP
     - metal2
     - track under P1
   * - VBN
     - metal2
     - track under N3
   * - HOLD
     - metal2
     - track under N2

15 Verification of the slew drive
=================================

``benches/slew.sp`` runs the drive alone. Kit devices at the sizes of
ldo_bias's VBP and VBN diodes, fed with their nominal 2.5 uA, give the
bias, HOLD is low and GATE is held 0.6 V below VIN. FB is swept from 100 mV
below VREF to 100 mV above it. The bench prints the FB - VREF at which the
pull-up reaches 1 uA (up_edge_mv) and at which the pull-down reaches 1 uA
(down_edge_mv). It prints no edge when the drive carries 1 uA or more at
FB = VREF, or for a side that does not reach 1 uA at the end of the sweep.
``tests/test_bench_slew.tcl`` checks it on a stand-in of known dead zone
and transconductance.

The results of ``signoff run signoff/ldo_slew.toml -j 2``, on the working
tree that became the commit adding this section, whose verdict was SIGNOFF
PASS, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Result
   * - drc
     - no error in the kit's KLayout deck (density and antenna rules are
       not run)
   * - lvs
     - 34 devices and 8 ports match, with the eight dummies dropped
   * - pex
     - 383 fF and no resistance. LOCKDOWN has 43.7 fF, LOCKUP 43.0 fF,
       DOWN 43.2 fF, UPGATE 28.5 fF, FB 21.7 fF and GATE 18.3 fF.
   * - slew_up_edge
     - 12.08 mV at tt, 9.82 mV at ss_cold and 15.53 mV at ff_hot, against
       7.5 mV to 19 mV
   * - slew_down_edge
     - -41.81 mV at tt, -39.36 mV at ss_cold and -50.47 mV at ff_hot,
       against -61 mV to -31 mV
   * - lu_b, wide_space
     - 0 and 0

The edges are DC figures and equal those of the schematic to the last
digit printed, since only capacitance is extracted. The regulator benches
simulate the drawn drive beside the other drawn blocks. The results at tt
of ``signoff sim signoff/cahoot_rail.toml`` for the loadstep and loop
benches, beside the same runs with the schematic of ldo_slew, are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at tt
     - Drawn drive
     - Schematic drive
     - Limit
   * - undershoot, worst of 50 and 200 pF
     - 185.2 mV
     - 167.5 mV
     - at most 300 mV
   * - release peak, worst
     - 1.3092 V
     - 1.3008 V
     - at most 1.32 V
   * - settling, worst
     - 1.56 us
     - 1.50 us
     - at most 5 us
   * - phase margin, worst (0 mA, 200 pF)
     - 47.40 deg
     - 47.46 deg
     - at least 45 deg
   * - phase margin, best (10 mA, 50 pF)
     - 95.75 deg
     - 94.62 deg
     -
   * - gain margin, least (10 mA, 50 pF)
     - 11.24 dB
     - 11.08 dB
     -
   * - peak of 1/(1+T), highest
     - 4.79 dB
     - 4.79 dB
     -

The undershoot_stretch row (at most 150 mV) is missed in both runs. The
drawn drive adds 18 mV of undershoot, which section 22 of the failures
document follows. The other corners, the crossings and mismatch samples
have not been run with the drawn drive.

16 Not done
===========

Wire resistance is not extracted, and the strap figures of section 2 are
hand estimates. The crossings have not been run with every drawn block. The
project's rule script measures LU.b and the wide-line spacing on each drawn
GDS, under the rows lu_b and wide_space of each block's configuration.
