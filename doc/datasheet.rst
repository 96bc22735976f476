===========================================================
cahoot-rail: 1.20 V capacitor-less LDO for IHP SG13G2
===========================================================

1 Description
=============

cahoot-rail is a low-dropout regulator for on-chip logic. It takes 1.62 V to
1.98 V and makes a trimmed 1.20 V rail for 0 mA to 10 mA, with only the 50 pF
to 200 pF of the logic's own capacitance on the output. It needs no external
capacitor and no bleeder current. A feedforward capacitor across the upper
leg of the feedback divider puts a zero-pole pair at the zero-load crossover,
so the loop is stable with the divider's own current (26.6 uA at tt, from a
DC run of the divider at commit ffbe671) as the only load.

Features:

- 1.62 V to 1.98 V input, 1.20 V output, 0 mA to 10 mA
- stable with 50 pF to 200 pF on the rail and no minimum load
- 4-bit trim in 8 mV steps, set by static pins
- start-up hold that keeps the pass device off until the input, IBIAS and
  the amplifier are ready, so a missing or late bias current is safe
- slew drive for load releases and steps, cut off in small signal
- quiescent current of 66 uA at zero load (tt, 27 C, CI run on f0c3307)
- drawn from the kit's device generators, except the pass device

2 Block diagram
===============

The regulator contains seven blocks, each a SPICE subcircuit in cells/.

.. code-block:: text

    VIN ──┬───────────────────────┬───────────────────────────┐
          │                       │                           │
    IBIAS ┴─► ldo_bias ──bias──► ldo_ea ─── GATE ──┬─────► ldo_pass ──┬──► VOUT
              start-up hold ───►  │ INN  INP       │                  │
                   │              │  ▲    ▲        ├── ldo_miller ────┤
                   └─ HOLD ──► ldo_slew ──┼─ GATE ─┘   Cc + Rz         │
                                  ▲       │ FB                         │
    VREF ─────────────────────────┴───────┼                            │
    TRIM[3:0] ──► ldo_divider ────────────┘  ◄──────────────── VOUT ───┤
                    └── FFN ── ldo_feedforward (Cff) ──────── VOUT ────┘

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - ldo_bias
     - constant-gm reference (gm = ln K / R on rppd), cascode bias, start-up
       kick, start-up hold released by a VIN comparator, an IBIAS check and a
       replica of the amplifier's input
   * - ldo_ea
     - PMOS-input folded-cascode amplifier with a tail boost that tracks the
       load, and a GATE pull-up while HOLD is asserted
   * - ldo_pass
     - PMOS pass device, 2.5 mm by 0.5 um in 250 fingers
   * - ldo_miller
     - Cc of 1.5 pF with Rz of 20 kOhm from GATE to VOUT
   * - ldo_feedforward
     - Cff of 11.4 pF from VOUT to FFN
   * - ldo_divider
     - rppd string of 45 units with 16 taps, tree multiplexer and level
       shifters for the trim pins
   * - ldo_slew
     - pulls GATE up or down while FB is outside a window around VREF, held
       off by HOLD

3 Pins
======

The pins are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 42

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.62 V to 1.98 V
     - input supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 1.20 V
     - regulated rail, 0 mA to 10 mA, 50 pF to 200 pF
   * - VREF
     - input
     - 0.40 V
     - reference, gate load only
   * - IBIAS
     - input
     - 2 uA into the pin
     - bias current from the chip's reference
   * - TRIM3 to TRIM0
     - input
     - 0 V, or 1.08 V to 1.32 V
     - two's complement trim code, 0000 when low or unpowered

4 Operating conditions
======================

The rows of section 5 hold over the conditions of the following table, at
the bias and trim code given here. The start-up rows with their bias errors
cover the IBIAS and VREF ranges, and the trim accuracy row takes each
mismatch sample at its own trimmed code. Every other row of the regulator is
measured with VREF at 0.40 V, IBIAS at 2 uA and code 0000, and section 7
gives the rows that move at other codes. The benches feed each input through
the source impedance given.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Condition
     - Min
     - Max
     - Note
   * - VIN
     - 1.62 V
     - 1.98 V
     - fed through 0.1 Ohm in the start-up bench
   * - Junction temperature
     - -40 C
     - 125 C
     -
   * - Load current
     - 0 mA
     - 10 mA
     - no minimum load
   * - Capacitance on VOUT
     - 50 pF
     - 200 pF
     - the logic's own, nothing else
   * - IBIAS
     - 1 uA
     - 3 uA
     - 2 uA nominal, 10 MOhm across the source in the benches
   * - VREF
     - 0.38 V
     - 0.42 V
     - 0.40 V nominal, fed through 20 kOhm
   * - Trim pin high level
     - 1.08 V
     - 1.32 V
     - driven through 1 kOhm in the benches

The locked corners are given in the following table. Resistors,
capacitors and bipolar devices take the kit's worst-case corner with the slow
process and its best-case corner with the fast one. Mismatch runs take 30
samples with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VIN
     - Temperature
     - Trim high level
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - 1.20 V
   * - ss_cold
     - slow, wcs passives
     - 1.62 V
     - -40 C
     - 1.08 V
   * - ff_hot
     - fast, bcs passives
     - 1.98 V
     - 125 C
     - 1.32 V

Ten crossings beyond these are run outside CI by ``make crossings``: slow
and fast process at both temperature ends and both supply ends,
transistors against passives of the opposite corner, typical transistors
at 125 C with 1.62 V and 1.80 V, and slow transistors at 125 C beside bcs
passives with 1.62 V and 1.98 V. CI also runs the phase margin and PSRR
rows at the last four (section 9).

5 Electrical characteristics
============================

Every row of the specification and every own row is given below with its
least, typical and greatest figure over the corners, conditions and mismatch
samples that the row covers. The typical figure is the median of the tt
figures without mismatch, and "--" marks a row with none. The tables are
typed out by ``make datasheet`` (scripts/datasheet_rows.tcl) from the CI run
on a clean clone of commit f0c3307, whose regulator verdict was SIGNOFF
OPEN, with every failure in signoff/pending.

Each row's text says whether its figure comes from the extracted layout,
from transistors or from the model. In the regulator's runs the bias block,
the amplifier, the slew drive, the divider and both compensation blocks are
their extracted layouts (capacitance only) and the pass device is its
schematic with an estimated gate wire load. signoff therefore writes "on the
schematic" in the status of every regulator row, and the figures are those
of the extracted blocks with the pass device attached. The rows named
model_* are figures of the behavioural model (section 10).

5.1 Regulator
-------------

.. include:: datasheet_rows_cahoot_rail.rst

5.2 Drawn blocks
----------------

Each drawn block is signed off alone on its extracted layout, with its own
rows and the project's own layout rules. The tables below come from the same
CI run.

ldo_bias:

.. include:: datasheet_rows_ldo_bias.rst

ldo_ea:

.. include:: datasheet_rows_ldo_ea.rst

ldo_slew:

.. include:: datasheet_rows_ldo_slew.rst

ldo_divider:

.. include:: datasheet_rows_ldo_divider.rst

ldo_miller:

.. include:: datasheet_rows_ldo_miller.rst

ldo_feedforward:

.. include:: datasheet_rows_ldo_feedforward.rst

5.3 Crossed corners
-------------------

The phase margin row at every load and both capacitances, and the two PSRR
rows, are repeated at typical transistors at 125 C (1.62 V and 1.80 V) and
at slow transistors at 125 C beside bcs passives (1.62 V and 1.98 V). The
table below comes from ``signoff run signoff/cahoot_rail_margin.toml`` on the
cells of commit ac18cfa, which are those of section 5.1. None of these
corners is tt, so no typical figure is given.

.. include:: datasheet_rows_cahoot_rail_margin.rst

6 Typical curves
================

The curves below were made by ``make curves`` (section 9) on commit
afee043, which runs the
benches at tt with their waveform written out and plots them with
scripts/plot_curves.py. The blocks are the extracted layouts and the pass
device is its schematic, as in the characteristics.

The loop gain at 0 mA and 10 mA is shown below. The crossover moves from
about 0.66 MHz at 0 mA to about 8 MHz at 10 mA as the output pole follows
the load.

.. image:: curve_loop.png
   :alt: loop gain and phase at 0 mA and 10 mA, tt, 200 pF

PSRR against frequency at 0 mA, 1 mA and 10 mA is shown below.

.. image:: curve_psrr.png
   :alt: PSRR against frequency at 0 mA, 1 mA and 10 mA, tt, 200 pF

The specified load step, 0.1 mA to 10 mA and back with 1 us edges, is shown
below at 50 pF and 200 pF.

.. image:: curve_loadstep.png
   :alt: VOUT on the 0.1 mA to 10 mA load step, tt

Start-up from a 10 us VIN ramp is shown below. HOLD keeps the pass device
off until VIN passes its threshold, IBIAS is present and the amplifier can
serve FB.

.. image:: curve_startup.png
   :alt: start-up from a 10 us VIN ramp at 0 mA and 10 mA, tt, 200 pF

The output error after trim at 27 C, over temperature for each of the 30
mismatch samples of the trim bench, is shown below against the 15 mV
limit.

.. image:: curve_trim.png
   :alt: output error after trim against temperature, 30 samples, tt

The drawn blocks of the core are shown below, each from its GDS by
``make pictures``. The layout note gives their floorplans and matching.

.. image:: ldo_ea_layout.png
   :alt: ldo_ea layout

.. image:: ldo_bias_layout.png
   :alt: ldo_bias layout

.. image:: ldo_slew_layout.png
   :alt: ldo_slew layout

.. image:: ldo_divider_layout.png
   :alt: ldo_divider layout

.. image:: ldo_miller_layout.png
   :alt: ldo_miller layout

.. image:: ldo_feedforward_layout.png
   :alt: ldo_feedforward layout

7 Trim procedure
================

The output is trimmed once, at test, by the code on TRIM3 to TRIM0. Each code
step moves the divider tap by a fixed fraction of the output, 8 mV at 1.20 V,
so the code follows the ratio of the target to the untrimmed output rather
than their difference.

1. Tie TRIM3 to TRIM0 low (code 0000) and apply VIN = 1.80 V at 27 C.
2. Load VOUT with 1 mA and let it settle.
3. Measure VOUT0.
4. Compute k = round((1.200 V x 1.200 V / VOUT0 - 1.200 V) / 8 mV).
5. Reject the part if k is below -8 or above +7, because the 4-bit code would
   wrap.
6. Write k as a 4-bit two's complement code, TRIM3 the sign bit. A pin is
   high at 1.08 V to 1.32 V (the logic's supply) and low at 0 V. Code 0111
   gives +56 mV and code 1000 gives -64 mV at nominal.
7. Hold the code for the life of the part. The pins are static levels and
   draw no current once settled.

The multiplexer moves FB along the divider string while Cff stays on the
code-0000 tap (FFN). In the runs of the two tables below, the phase margin
falls at every downward code and PSRR at 100 kHz at every upward code. At
125 C the phase margin is below its limit at codes 1000 to 1010 at ff_hot,
and PSRR at 100 kHz at codes 0010 to 0111 with slow transistors, wcs
passives and 1.62 V. PSRR at DC, where Cff plays no part, also falls at
upward codes, and with slow transistors, bcs passives, 125 C and 1.62 V it
is below its limit at codes 0101 to 0111. No row of section 5 runs the loop
or PSRR bench at a code other than 0000, so these misses stand in
signoff/pending as trim_code_rows. Other codes were run at the corners of
the two tables alone.

The phase margin at the downward codes at ff_hot, 0 mA and 200 pF is given
in the following table, from ``signoff sim signoff/cahoot_rail.toml loop
--corner ff_hot --samples 0 --at iload=0 --at cload=200p --at trim3=1
--at trim2=0,1 --at trim1=0,1 --at trim0=0,1`` on commit 42f7cc5, and at
code 0000 from the same command with every bit at 0. The limit is 45
degrees.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Code
     - VOUT
     - Phase margin
   * - 0000
     - 1.2053 V
     - 46.43 deg
   * - 1111
     - 1.1973 V
     - 46.20 deg
   * - 1110
     - 1.1886 V
     - 45.94 deg
   * - 1101
     - 1.1809 V
     - 45.71 deg
   * - 1100
     - 1.1733 V
     - 45.48 deg
   * - 1011
     - 1.1649 V
     - 45.24 deg
   * - 1010
     - 1.1567 V
     - 44.99 deg
   * - 1001
     - 1.1493 V
     - 44.77 deg
   * - 1000
     - 1.1413 V
     - 44.53 deg

PSRR at the upward codes with slow transistors at 125 C and 1.62 V, 10 mA
and 200 pF, is given in the following table, from ``signoff sim
crossings/crossings.toml psrr --corner ss_hot_low --samples 0 --at trim3=0
--at trim2=0,1 --at trim1=0,1 --at trim0=0,1`` (wcs passives) and ``signoff
sim signoff/cahoot_rail_margin.toml psrr --corner ss_hot_low_bcs`` with the
same settings (bcs passives), both on commit 42f7cc5. The limits are 20 dB
at 100 kHz and 46 dB at DC. PSRR at DC with wcs passives stayed between
49.76 dB and 51.02 dB, and the figures at 50 pF were within 0.01 dB of
those at 200 pF.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - 100 kHz, wcs passives
     - 100 kHz, bcs passives
     - DC, bcs passives
   * - 0000
     - 20.18 dB
     - 22.68 dB
     - 46.71 dB
   * - 0001
     - 20.01 dB
     - 22.49 dB
     - 46.56 dB
   * - 0010
     - 19.86 dB
     - 22.34 dB
     - 46.41 dB
   * - 0011
     - 19.67 dB
     - 22.13 dB
     - 46.23 dB
   * - 0100
     - 19.48 dB
     - 21.93 dB
     - 46.04 dB
   * - 0101
     - 19.29 dB
     - 21.72 dB
     - 45.86 dB
   * - 0110
     - 19.10 dB
     - 21.51 dB
     - 45.66 dB
   * - 0111
     - 18.87 dB
     - 21.27 dB
     - 45.46 dB

The trim bench (benches/trim.tcl) runs these steps on every mismatch sample
and then sweeps the trimmed output from -40 C to 125 C. The benches drive
every pin through 1 kOhm, and a floating pin is not covered by any row, so
each pin must be driven or tied.

8 Application notes
===================

8.1 Load and capacitance
------------------------

Every row assumes a load that draws 0 mA to 10 mA from VOUT with 50 pF to
200 pF of on-chip capacitance beside it, and nothing else on the rail.
No row covers more capacitance or a minimum of less. The start-up rows load
VOUT with a resistor that draws the rated current at 1.20 V (120 Ohm for
10 mA), and the load-step and trim benches with a current sink that lets go
below about 0.2 V.

8.2 IBIAS missing or late
-------------------------

The start-up hold keeps GATE at VIN, and the pass device off, until IBIAS is
present. In the CI run on f0c3307, with IBIAS absent the output stayed at
or below 0.066 V (row nobias_vout, worst at ff_hot with the IBIAS pin
open).
When IBIAS arrived 40 us after the VIN ramp, the output settled within
2.98 us of its arrival and peaked at no more than 1.208 V (rows startup_late_time
and startup_late_peak). No sequencing between VIN and IBIAS is needed.

8.3 VREF out of range
---------------------

The output is 3 x VREF times the trim ratio, so an error of VREF passes to
the output in proportion. The start-up rows cover VREF from 0.38 V to 0.42 V.
Outside that range no row covers the hold's release or the amplifier's
input range, and the regulator is not specified there.

8.4 Supply rejection above the crossover
----------------------------------------

PSRR falls with frequency above about 1 kHz as the loop gain falls, and the
rows hold it at DC and at 100 kHz, at 10 mA only. The curves of section 6
(tt, 200 pF, from ``make curves`` on commit afee043) show the rest. At 0 mA PSRR has its
least, 6.5 dB, near 700 kHz and rises again above it. At 1 mA it is below
0 dB from 4 MHz to about 6 MHz (-1.3 dB at 5 MHz), and at 10 mA from
6.3 MHz on (-5.0 dB at 10 MHz), so ripple there reaches VOUT larger than it
is on VIN. A supply with ripple above 1 MHz
must be filtered before VIN.

8.5 Quiescent current at the fast corner
----------------------------------------

The quiescent-current row holds at tt, where the regulator drew 66.2 uA in
the CI run on f0c3307.
At ff_hot it draws 83.6 uA to 89.2 uA over 30 mismatch samples (``make
mismatch`` on commit 3322ad0, whose cells are unchanged since), and a
budget for the worst corner must take that figure.

8.6 Logic
---------

The regulator contains no clocked or synthesised logic. The trim pins are
static levels decoded by transistors in ldo_divider, so there is no
place-and-route flow and no timing check for this block.

9 Verification
==============

Every figure in this datasheet comes from ngspice 45 with the kit's device
models. The bias block, the amplifier, the slew drive, the divider and both
compensation blocks are simulated from their drawn layouts, extracted by
Magic with capacitance only, and the pass device from its schematic with an
estimated gate wire load. signoff, the project's sign-off command, runs every
bench at the three corners and with mismatch samples where a row asks for
them, and the loop and PSRR benches also at the four crossed corners of
section 5.3, and holds each figure to its row. Only its verdict SIGNOFF PASS is
signed off. Each drawn block also passes the kit's KLayout DRC with zero
errors and netgen LVS, and the project's own rule script (LU.b and the
wide-line spacing rules).

The runs outside CI are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Command
     - Runs
   * - ``make crossings``
     - every row at the three corners and ten crossings
   * - ``make mismatch``
     - each bench with 30 mismatch samples at its worst load, at tt and at
       its worst corner (min, mean and sigma in the mismatch table)
   * - ``make curves``
     - the curves of section 6
   * - ``make longstep``
     - the model on a long pseudo-random load-step sequence (section 10)
   * - ``make ripple``
     - the model's ripple spectra (section 10)
   * - ``make modeltime``
     - the specified load step on the model against the transistors
       (section 10)
   * - ``make datasheet``
     - the characteristics tables of section 5, from the signoff runs of
       the last ``make test``

The locked rows were also run at the ten crossings by ``make crossings`` on
the working tree that became commit 76edb40, whose cells are those of
commit ac18cfa. Every locked row was met there except the phase margin,
which fell to 41.84 degrees with slow transistors beside bcs passives at
125 C (section 11). The own row release_peak, which the crossing run also
holds, was missed. The worst figures over the three corners and ten
crossings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Row
     - Limit
     - Worst
     - Where
   * - phase margin
     - at least 45 deg
     - 41.84 deg, missed
     - ss, 125 C, 1.62 V, bcs passives, 0 mA, 200 pF
   * - PSRR at DC, 10 mA
     - at least 46 dB
     - 46.71 dB
     - ss, 125 C, 1.62 V, bcs passives
   * - PSRR at 100 kHz, 10 mA
     - at least 20 dB
     - 20.18 dB
     - ss, 125 C, 1.62 V, 200 pF
   * - undershoot
     - at most 300 mV
     - 253.4 mV
     - ss, 125 C, 1.62 V, 50 pF
   * - settling
     - at most 5 us
     - 2.23 us
     - ff, 125 C, 1.98 V, wcs passives, 200 pF
   * - start-up time
     - at most 30 us
     - 12.15 us
     - ss_cold, 10 mA, 200 pF
   * - start-up peak
     - at most 1.32 V
     - 1.234 V
     - ff, 125 C, 1.98 V, wcs passives, 0 mA, 200 pF
   * - model against transistors, PSRR at 100 kHz
     - at most 3 dB
     - 0.55 dB
     - ff, -40 C, 1.98 V
   * - hold release (own row)
     - 1.45 V to 1.60 V
     - 1.574 V
     - ss, -40 C, 1.98 V, 0 mA, 200 pF
   * - release peak (own row)
     - at most 1.32 V
     - 1.354 V, missed
     - ss, 125 C, 1.62 V, 50 pF

The four crossings added last are typical transistors at 125 C with 1.62 V
and 1.80 V, and slow transistors at 125 C beside bcs passives with 1.62 V
and 1.98 V. Their worst figures from the same run are given in the
following table, and CI holds the phase margin and PSRR rows there through
signoff/cahoot_rail_margin.toml (section 5.3).

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Row
     - Limit
     - Worst
     - Where
   * - phase margin
     - at least 45 deg
     - 41.84 deg, missed
     - ss, 125 C, 1.62 V, bcs passives, 0 mA, 200 pF
   * - phase margin, typical transistors
     - at least 45 deg
     - 44.90 deg, missed
     - tt, 125 C, 1.62 V, 0 mA, 200 pF
   * - PSRR at DC, 10 mA
     - at least 46 dB
     - 46.71 dB
     - ss, 125 C, 1.62 V, bcs passives
   * - PSRR at 100 kHz, 10 mA
     - at least 20 dB
     - 21.58 dB
     - tt, 125 C, 1.62 V, 200 pF
   * - undershoot
     - at most 300 mV
     - 236.0 mV
     - tt, 125 C, 1.62 V, 50 pF
   * - settling
     - at most 5 us
     - 2.17 us
     - tt, 125 C, 1.62 V, 200 pF
   * - start-up time
     - at most 30 us
     - 11.66 us
     - tt, 125 C, 1.62 V, 10 mA, 50 pF
   * - start-up peak
     - at most 1.32 V
     - 1.230 V
     - ss, 125 C, 1.98 V, bcs passives, 0 mA, 200 pF
   * - model against transistors, PSRR at 100 kHz
     - at most 3 dB
     - 0.48 dB
     - ss, 125 C, 1.98 V, bcs passives
   * - release peak (own row)
     - at most 1.32 V
     - 1.343 V, missed
     - tt, 125 C, 1.62 V, 50 pF

10 Behavioural model
====================

A Verilog-A model of the regulator (model/cahoot_rail.va, compiled by
OpenVAF) stands in for the transistors in runs too long for them. It holds
the amplifier's gm, output conductance and capacitances with the
load-tracking boost, the pass device's current, gm, gds, Cgs and Cgd as
functions of load current, Cc with Rz, the divider with Cff, the slew drive
and the supply paths. Every parameter is fitted at each corner from block
runs of the extracted blocks by the model bench, which CI runs at the three
corners beside the transistors. The model's description, fit and limits
are in the behavioural model note.

The model's agreement with the transistors at 10 mA and 200 pF is given in
the following table, from the CI run on a clean clone of commit f0c3307.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 16 17 17

   * - Corner
     - PSRR 100 kHz, transistors (dB)
     - PSRR 100 kHz, model (dB)
     - Error (dB)
     - Model margin, 0 mA (deg)
     - Model margin, 10 mA (deg)
   * - tt
     - 23.43
     - 22.98
     - 0.45
     - 47.5
     - 63.9
   * - ss_cold
     - 21.45
     - 21.10
     - 0.35
     - 50.8
     - 79.5
   * - ff_hot
     - 24.76
     - 24.23
     - 0.52
     - 47.0
     - 60.8

At the ten crossings the error was 0.31 dB to 0.55 dB (``make crossings``
on the working tree that became commit 76edb40).

On the specified load step at tt and 200 pF (``make modeltime`` on commit
afee043), the model
gave 164.4 mV of undershoot, a release peak of 1.2873 V and settling of
1.53 us and 1.48 us, against 185.2 mV, 1.2829 V, 1.50 us and 1.56 us on
the transistors, and ran 492 times faster. Its undershoot reads about 21 mV
low, so the long-run undershoot below is somewhat optimistic.

The long runs on the model at tt are given in the following table, from
``make longstep`` and ``make ripple`` at commit afee043 (behavioural model
note, section 6). The load-step sequence has 1000 steps
between load levels drawn log-uniformly from 0.1 mA to 10 mA with a fixed
seed, with 1 us edges and 10 us dwell.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (1000 steps)
     - Median
     - 99th percentile
     - Max
   * - undershoot, 200 pF
     - 25.8 mV
     - 127.8 mV
     - 140.7 mV
   * - undershoot, 50 pF
     - 24.7 mV
     - 126.4 mV
     - 143.2 mV
   * - release peak, 200 pF
     - 1.2302 V
     - 1.2751 V
     - 1.2838 V
   * - release peak, 50 pF
     - 1.2302 V
     - 1.2867 V
     - 1.2987 V
   * - settling to 12 mV, 200 pF
     - 1.150 us
     - 1.479 us
     - 1.508 us
   * - settling to 12 mV, 50 pF
     - 1.211 us
     - 1.479 us
     - 1.514 us

No step of the sequence exceeded 300 mV of undershoot, 1.32 V or 5 us. The
model's release peaks stay below those of the transistors' worst corners,
because the sequence runs at tt only and the model has no mismatch.

The model's PSRR against frequency at 200 pF is given in the following
table (``make ripple``). A square ripple of 50 mV peak-to-peak at 100 kHz
with 10 ns edges on VIN, at 10 mA, gave 96.2 mV peak-to-peak on VOUT at
200 pF and 128.9 mV at 50 pF, almost all of it in the first 0.2 us after
each edge, and 0.03 mV between the settled levels. That square-ripple
result was not compared with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Load
     - 1 kHz (dB)
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
     - 10 MHz (dB)
   * - 0 mA
     - 59.73
     - 40.88
     - 20.90
     - 8.14
     - 32.51
   * - 1 mA
     - 61.80
     - 41.85
     - 22.09
     - 8.59
     - 6.66
   * - 10 mA
     - 60.43
     - 42.70
     - 22.98
     - 9.70
     - -4.85

11 Rows not met
===============

The rows and items below are not met, and each stands in signoff/pending
with its best figure and the attempts recorded in the design failures
note. The figures come from the CI run on f0c3307, from ``make
crossings`` on the working tree that became commit 76edb40 and from the
runs at other trim codes of section 7. They are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Row or item
     - Best figure
     - Reason
   * - phase_margin_crossed (at least 45 deg)
     - 41.84 deg with slow transistors and bcs passives at 125 C, 1.62 V,
       0 mA, 200 pF
     - The zero-load output pole falls below the crossover when hot and
       with bcs MIM. Three repairs reached 46 to 47 degrees, but each
       redrew the mismatch samples, and in the new draws the slew drive
       conducted at rest (failures, section 40).
   * - release_peak (at most 1.32 V)
     - 1.3275 V at ff_hot, 50 pF; 1.3538 V at the ss, 125 C, 1.62 V crossing
     - The slew drive's pull-up acts only once FB passes its window, and a
       stronger pull-up rings on the release ramp (failures, sections 23
       and 38).
   * - release_peak_samples (at most 1.32 V, 30 samples at tt)
     - 1.3514 V, 8 of 30 samples above 1.32 V
     - The window edge moves with the comparator's and the amplifier's
       offsets (failures, sections 23 and 38).
   * - slew_idle_gm_samples (at most 1 uS, 30 samples)
     - 1.585 uS at tt, 0 mA, in 1 of 30 samples
     - A window wide enough for every sample raises the release peak
       (failures, sections 30 and 38).
   * - operating_point
     - every bench regulates, some runs need ngspice's transient fallback
     - Newton loses its way in the load-tracking boost, and the fixes
       that converged cost PSRR at the hot crossing (failures, sections 8
       and 15).
   * - trim_code_rows (the phase margin and PSRR rows away from code 0000)
     - 44.53 deg at ff_hot, code 1000, and 18.87 dB at 100 kHz with slow
       transistors at 125 C, 1.62 V, code 0111 (section 7)
     - Cff stays on the code-0000 tap while FB moves with the code
       (failures, section 42).
   * - light_load_range
     - not built
     - The second, lighter load range selected by pin is later work.

The stretch rows are printed and gate nothing. PSRR at 100 kHz reaches
21.45 dB (ss_cold, 200 pF) against the 30 dB stretch row, and the undershoot
215.3 mV (ff_hot, 50 pF) against the 150 mV stretch row.

The planted fault that removes Cgd from the model is caught by the model's
own phase margin row at 10 mA, not by model_psrr, because removing Cgd
moves the model's PSRR at 100 kHz by only 1.6 dB to 1.8 dB (behavioural
model note, section 5).
