======================
cahoot-rail: failures
======================

Each design failure met while building the regulator is kept here with its
cause and fix. Figures name the run that gave them. A commit named with a run is the one
whose cells were simulated, or the working tree that became it.

1 Bias current four times too high
==================================

The first constant-gm reference used a 10 kOhm rppd resistor and gave about
10 uA a branch at tt, four times the intended 2.5 uA, so the amplifier alone
would have used most of the quiescent budget. In a beta multiplier the branch
current goes as 1/R squared, so the resistor was lengthened to 100 um at 1 um
width (about 26 kOhm), which brought the branch to 2.5 uA. Seen in scratch
operating points at tt with a stub divider, before the first commit.

2 PSRR at 100 kHz below 20 dB at ss_cold
========================================

With a fixed amplifier current the first cut gave 19.6 dB at 100 kHz and
10 mA at ss_cold (21.6 dB at tt, 23.0 dB at ff_hot), in `signoff sim` of the
psrr bench at commit ffbe671. At 100 kHz the amplifier must drive the Miller capacitance so that
GATE follows VIN, so the rejection goes as gm1 / (2 pi f (Cc + Cgd)), and at
ss_cold the wcs rppd lowers gm while the wcs MIM raises Cc. Trading Cc or the
pair's gm against phase margin was tried first: Cc of 1.25 pF with Rz of
30 kOhm reached 21.2 dB but cut the margin to 41 degrees, and a pair twice as
wide cut it to 37 degrees. These two trials were scratch runs with a stub divider,
before the first commit.

The fix is the load-tracking boost held back in the plan. A 0.75 um copy of
the pass device adds up to 3 uA to the tail at 10 mA and nothing at zero load,
where the margin is tightest. The psrr bench at commit 47f2dad then gave 21.2 dB at ss_cold,
22.8 dB at tt and 23.9 dB at ff_hot.

3 Unlimited boost lost the operating point
==========================================

The first boost device had no current limit. While ngspice searched for the
operating point with GATE near 0 V it drew over 100 uA into the tail, which
swamped both fold sinks and left the mirror load without current, and the
operating point failed at tt ("timestep too small" in the transient
fallback), in `signoff sim` of the psrr bench on the working tree that became
commit 47f2dad. In silicon the same state can appear during a load transient. Two
tail units in series now cap the boost at half the tail current.

4 Phase margin thin at zero load with 200 pF
============================================

With Cff at 15 pF and Rz at 20 kOhm the loop bench gave 46.8 degrees at tt
(`signoff sim` on the working tree that became commit 47f2dad, as were the
sweeps below),
0 mA and 200 pF, against the 50 degree design target. A sweep of Cff at
8.4, 11.4, 15, 19.8 and 25 pF showed the worst case moving between 0 mA and
0.1 mA with 200 pF, with its best at 11.4 pF. Rz at 24 kOhm then gave a
minimum of 48.3 degrees over all corners and loads (ff_hot, 0 mA, 200 pF),
while 30 kOhm left only 51 degrees at 10 mA with a 13 MHz crossover.

5 Bias core never started from a ramp
=====================================

The first start-up device had its gate on the IBIAS diode (0.64 V) and its
source on VBN. Once VBN reached 0.3 V its current fell to picoamps, and the
reference would have taken milliseconds to start. The startup bench (`signoff
sim` on the working tree that became commit 129268f, as for sections 6 and 7) at
tt and
ss_cold showed the core off and VOUT below 25 mV at the end of the run. A
KICK node now drives a device from VBP to VSS. KICK is pulled up by a quarter
of the VCP diode current (0.25 uA) and pulled down by a mirror of VBN, so the
kick ends once the core carries a fifth of its current. The core now starts
near VIN = 0.9 V at ss_cold.

6 Start-up hold released too early
==================================

With the core starting, the replica hold released at VIN of 1.24 V at ss_cold
and 0.89 V at ff_hot, and the ff_hot output peaked at 1.299 V, 21 mV under the
start-up limit. The hold now also waits for VIN to pass 1.50 V. An rppd
divider puts 4/15 of VIN against VREF in a weak-inversion comparator, a
switched 0.19-unit resistor gives 45 mV of hysteresis, and a NAND joins the
comparator with the replica. The comparator's high level reaches only its tail
node, so a second stage with a 0.25 uA load takes the place of an inverter.
Release is now at 1.543 V to 1.555 V and the peak is 1.230 V.

7 VIN sense broke the operating point
=====================================

With the first version of the VIN comparator, the loop and psrr benches lost
their operating point at ss_cold and 10 mA. Gmin stepping pulled the 350 kOhm
sense tap below VREF, the hold asserted, and the ideal 10 mA sink then drove
VOUT far below ground. The second stage's load was cut to 12 nA so that it
cannot assert the hold until the tap reads correctly, and every bench now
loads VOUT with a sink that lets go below about 0.2 V (I = iload tanh(VOUT / 0.1 V),
within 1e-8 of the set current above 1.0 V).

8 Operating points converged only in the transient fallback
===========================================================

In the trim bench of the `signoff run` on a clean clone of d7e3301, 6 of 30
mismatch samples lost the operating point at
27 C. The bench's ideal 1 mA sink drew VOUT to -21 V while the hold was
asserted during source stepping. The soft sink removed that state, and
``rshunt=1e12`` in the configuration let source stepping finish for the
sample that still stalled on the rppd string. Fresh operating points below
0 C and after a trim code change still need ngspice's transient fallback
for some samples. The trim bench therefore sets the code by alterparam and
reset, keeps the sample's mismatch, and accepts a transient operating point
whose VOUT lies between 1.0 V and 1.4 V. The other benches print no figure
outside that window, so a regulator that never started fails its rows. After
the boost was doubled (section 11), the last CI run noted the transient
fallback in some run of every deck bench, and that stays open. Removing the
boost device alone let the psrr deck's operating point converge at tt, so the
boost is where Newton loses its way. Putting the three cap devices below the
sense device instead of beside VIN also converged there, but it weakened the
boost (19.2 dB at the ss, 125 C, 1.62 V crossing). With the copy widened to
4 um and a fourth cap device the crossing reached 20.15 dB, yet one trim
sample then failed even the transient fallback, so the committed circuit
keeps the cap beside VIN.

9 Load devices in triode at ff_hot and zero load
================================================

The regulation bench (`signoff sim` on the working tree that became commit
129268f) at ff_hot and 0 mA gave VIN - GATE of 0.291 V, the lower
PMOS load devices 45 mV short of 4 Ut, and an amplifier gain of 31 dB. The
drain voltage of the lower devices is set by the VCP diode and not by GATE,
so the VCP diode was narrowed from 2 um by 2 um to 1 um by 2 um. The lower
devices now sit 32.6 mV above 4 Ut (regulation bench at d7e3301, and the same
in the crossing run at 7059a48). The upper cascode takes the shortfall
instead, so the gain is still 32 dB and VOUT is 1.2050 V there, inside the
vout_corners row. Only a higher pass source-gate voltage at zero load would
remove the case, and the divider current and pass width are already at the
values the other rows allow.

10 PSRR printed for a regulator that never started
==================================================

The known-answer tests of the bench measurements, written with commit ae69b96,
showed that the psrr bench
printed a rejection for any operating point, so an output stuck at 0.3 V
still read 46 dB. The bench now prints no figure unless VOUT lies between
1.0 V and 1.4 V, as the other benches do.

11 PSRR at 100 kHz below 20 dB at ss, 125 C and 1.62 V
======================================================

The crossing runs (``signoff run crossings/crossings.toml`` on a clean clone of
64f3bb2) gave 19.19 dB at
100 kHz and 10 mA with ss transistors at 125 C and 1.62 V, against 20.9 dB at
ss_cold. The boost was fixed at 3 uA by the pass current, while the
constant-gm tail grows with temperature, so the boost's share was smallest
there. The pass device is also close to triode at 1.62 V and 125 C, which
raises its gate-drain capacitance. The attempts, each run by ``signoff sim``
on the working tree over commit 729d15c
of the psrr and loop benches at that crossing and at the locked corners,
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Change
     - PSRR at 100 kHz (dB)
     - Cost
   * - copy 1.1 um, cap of three tail units
     - 19.68
     - 10 mA margin at tt 54.9 degrees
   * - the same with the pass device at 2 mm
     - 19.84
     - PSRR at DC 46.5 dB, 10 mA margin at tt 48.5 degrees
   * - the same with Cc of 1.25 pF at 2.5 mm
     - 20.46
     - zero-load margin 45.4 degrees
   * - copy 1.5 um, cap of two tail units
     - 19.74
     - none to speak of
   * - the same with the pass device at 3 mm
     - 19.56
     - Cgd grows faster than the gain
   * - copy 1.5 um, cap of three tail units
     - 20.02
     - 10 mA margin at tt 51.9 degrees
   * - the same with Rz of 20 kOhm
     - 20.02
     - zero-load margin 0.4 degree lower (47.1 at the crossing)

The last row was kept as commit 7059a48, whose crossing run gave 20.02 dB.
The crossing now meets its row by 0.02 dB on the
schematic, and extraction will have to be checked there first.

12 Divider resistors lost in LVS without EXTBlock
=================================================

Magic writes the rppd units with no EXTBlock (111/0). On a GDS straight from
Magic, ``signoff run signoff/ldo_divider.toml --only drc,lvs,spec`` on the
working tree before the layout's first commit passed DRC, but LVS reported
"the resistor at (126.48,0) has no EXTBlock (111/0), so it is no device" and
found no rppd, and every tap_error run ended in an ngspice error. The layout
make step now runs ``scripts/gds_extblock.py``, which adds EXTBlock over each
cell's pSD that touches PolyRes, as the kit's PCell draws it.

13 First DRC of the divider
===========================

The first GDS of the divider gave two kinds of KLayout error in the same run.
TGO.b was broken once, where the level shifters' thick-oxide region came
within 0.235 um of the substrate ring's active, against 0.27 um. M2.c1 was
broken eight times, by the via1 at the ends of the metal2 lines that cross
the level shifters' gap, which had 0.005 um of metal2 on every side. The
level shifters' rows moved 0.3 um down, and each of those via1 got a metal2
pad 0.3 um long along y, because the output line 0.215 um to its right
leaves no room along x.

14 Magic ends a failed script with status 0
===========================================

A Tcl error stops a layout script before ``gds write``, yet magic still
exits with status 0 (a planted error in a scratch copy of the script). The
make rule removes the old GDS before Magic runs and fails when no new one is
written.

15 Boost degeneration for the operating point
=============================================

Design review case 13 asks for the cause of the transient fallback. A
scratch deck of the psrr bench's operating point at 10 mA (the cells of
e622ff0, with each corner's model sections swapped in by hand) failed
dynamic gmin, true gmin and source stepping at tt, ss_cold and ff_hot and
at 0 mA, 1 mA and 10 mA, except ff_hot at 0 mA. With the boost's copy
device removed, all nine converged directly. Removing only the hold's GATE
pull-up left gmin stepping failing, while source stepping then succeeded.
The boost is therefore the cause, and the hold's pull-up is a second one
that source stepping rides out.

A resistor between the boost's cap devices and the copy's source was then
tried, since it weakens the copy's gain wherever Newton strays to a low
GATE. The table below gives PSRR at 100 kHz and 10 mA from the same scratch
deck (AC run after the operating point), and whether Newton converged at
all three corners at 10 mA.

.. list-table::
   :header-rows: 1

   * - Copy and resistor
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
     - Converged
   * - 1.5 um, none (e622ff0)
     - 23.44
     - 21.91
     - 24.34
     - none
   * - 1.5 um, 10 kOhm
     - 23.05
     - 21.53
     - 24.02
     - ss_cold only
   * - 1.5 um, 20 kOhm
     - 22.78
     - 21.22
     - 23.82
     - all
   * - 2 um, 20 kOhm
     - 22.97
     - 21.44
     - 23.97
     - ss_cold only
   * - 3 um, 40 kOhm
     - 22.74
     - 21.17
     - 23.80
     - all
   * - 1.5 um, 50 kOhm
     - 22.32
     - 20.66
     - 23.47
     - all

Every variant that converged gave up at least 0.7 dB at ss_cold, and the
ss, 125 C, 1.62 V crossing held its row by only 0.02 dB before. Newton
converges only where the boost is weak enough to cost that much, so the
boost stays as it was and operating_point stays in signoff/pending. This is
the third recorded attempt, after the cap devices placed below the copy and
the wider copy with a fourth cap device (section 8).

16 No value from the first Miller bench
=======================================

The first ``signoff run signoff/ldo_miller.toml -j 2``, on the working tree
before the compensation blocks' first commit, passed DRC and LVS but gave
no value for either row. ngspice stopped at ``frequency[0]`` with "indexing
a scalar", because an AC run of one point holds its frequency as a scalar.
Both benches now take ``real(frequency)``.

17 Loop window on the schematic
===============================

Design review case 12 aims at 48 degrees of phase margin, 21 dB of PSRR at
100 kHz and 10 mA, 10 dB of gain margin and a peak of 1/(1+T) of at most
6 dB at every locked corner and crossing. The loop and psrr decks were run
from a scratch script at the three corners and four crossings (ss at 125 C
and 1.62 V, ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, ff at -40 C and
1.98 V), at 0 mA and 200 pF for phase margin, 10 mA and 50 pF for gain
margin and 10 mA and 200 pF for PSRR, with the cells of e622ff0 and one
change at a time. The table below gives the worst of each figure; all
worst cases fell at ss, 125 C, 1.62 V (phase margin and PSRR) and at ss,
-40 C, 1.98 V, 10 mA (gain margin and peak), unless a cell names another.

.. list-table::
   :header-rows: 1

   * - Change
     - Phase margin (deg)
     - PSRR (dB)
     - Gain margin (dB)
     - Peak (dB)
   * - none (e622ff0)
     - 47.09
     - 20.02
     - 9.35
     - 5.45
   * - Cc 1.4 pF
     - 46.25
     - 20.34
     - 9.39
     - 5.41
   * - Cc 1.6 pF
     - 47.86
     - 19.73
     - 9.32
     - 5.49
   * - Rz 16 kOhm
     - 46.67
     - 20.02
     - 9.98
     - 4.84
   * - Rz 24 kOhm
     - 47.50
     - 20.02
     - 8.94
     - 5.91
   * - Cff 10 pF
     - 45.95 (ff, 125 C, 1.62 V)
     - 19.95
     - 9.46
     - 5.38
   * - Cff 13 pF
     - 47.44 (ff, -40 C, 1.98 V)
     - 20.11
     - 9.25
     - 5.52
   * - boost copy 2 um
     - 47.08
     - 20.32
     - 8.97
     - 5.69
   * - boost copy 3 um, cap of three units
     - 47.08
     - 20.69
     - 8.66
     - 5.89
   * - boost copy 4 um, cap of three units
     - 47.07
     - 20.88
     - 8.56
     - 5.95
   * - boost copy 3 um, cap of two units
     - 47.08
     - 20.12
     - 9.88
     - 5.13
   * - boost copy 6 um, cap of two units
     - 47.07
     - 20.24
     - 9.85
     - 5.15

The loop gain at 100 kHz and 10 mA was 21.5 dB at the hot crossing against
23.6 dB at ss_cold. The boost current was fixed by the load while its gm
goes as 1/T, so it gave the most gm cold, where the gain margin is thinnest,
and the least hot, where PSRR is. PSRR at 100 kHz and the gain margin at
10 mA pull against each other through every lever, and the phase margin at
zero load trades against PSRR through Cc. A copy large enough to reach a cap
of two tail units at 10 mA makes the boost scale with temperature as the
tail does, and gave more of every figure at once. It was kept (the last
row). The peak of 1/(1+T) stays within 6 dB, while phase margin (47.07
degrees), PSRR at the hot crossing (20.24 dB) and gain margin (9.85 dB)
remain short of their aims on the schematic.

18 Hold release delayed by the comparator's wiring
==================================================

The first layout of ldo_bias placed the comparator pair in its n-well near
the middle of the row and its NMOS load 70 um away, and gave CMP and CA
neighbouring channel tracks over that length. ``signoff sim
signoff/cahoot_rail.toml startup --corner tt`` on the working tree over
commit b278be6 then released the hold at VIN of 1.5964 V on the 10 us ramp,
4 mV under the row's 1.60 V, where the bias schematic gives 1.5503 V. The
block alone on a DC sweep released at 1.5016 V either way, so the delay was
dynamic. Scratch copies of that bench's deck at tt, 50 pF and 0 mA, with
wiring capacitors of the extracted bias removed by hand, gave the releases
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Wiring of the extracted bias
     - Release (V)
   * - all of it
     - 1.5964
   * - none
     - 1.5449
   * - all but that on CMP
     - 1.5501
   * - all but that on CA
     - 1.5609
   * - all but that on OKB
     - 1.5876
   * - all but that on CT
     - 1.5957

CMP, the output of the weak-inversion comparator, had 34 fF of wiring, 20 fF
of it to CA. That capacitance spans the load's output device as a Miller
capacitance, and the comparator's current charges CMP slowly once the tap
has passed VREF. The comparator's load, XMCS and XMKN were moved next to
the pair, and the logic's PMOS into a second n-well at VIN beside them.
CMP was then put on the top track, with only tracks that end before it
beside CMP, CA, OKB and OK. The steps are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 18 30

   * - Layout
     - CMP wiring
     - Release at tt (V)
   * - first
     - 34.2 fF
     - 1.5964, signoff sim
   * - comparator and logic moved, CMP between two bias tracks
     - 14.4 fF
     - 1.5702, scratch deck
   * - CMP on the top track
     - 6.8 fF
     - 1.5608, signoff sim
   * - schematic
     -
     - 1.5503, signoff sim

The drawn bias now releases at 1.5653 V at ss_cold and 1.5518 V at ff_hot
(``signoff sim`` without samples on the same working tree).

19 Tie lines shorted to the amplifier's bias tracks
===================================================

The first ``signoff run signoff/ldo_ea.toml --only drc,lvs -j 2``, on the
working tree before the amplifier's layout was first committed, passed DRC
but failed LVS with "the ports VIN and VBP are shorted; the ports VSS and
HOLD are shorted". The layout script placed each tie line 0.45 um below the
last track of the zone above it, and the gate lines of the row above end
0.15 um past their track, so the lowest gate line of each zone (VBP over a
VIN tie, HOLD over a VSS tie) touched the tie's metal1. Each tie line now
sits 0.8 um from the nearest track on either side, which leaves 0.35 um of
space beside its 0.6 um metal1.

20 No gain figure after the transconductance run
================================================

The first runs of ``benches/ea.sp`` (``signoff sim signoff/ldo_ea.toml ea``
at tt, ss_cold and ff_hot, on the same working tree) ended in an ngspice
error, "vector dc_gain_db is not available", and gave no figure. The output
resistance was computed after the second AC run, which opens a plot of its
own, from the gain measured in the first. The bench now names the first
run's value as ``ac1.dc_gain_db``.

21 Output foot of the slew drive beyond its n-tap
=================================================

The first DRC of ldo_slew (``signoff run signoff/ldo_slew.toml --only
drc,lvs`` on the working tree that became the commit adding the drawn
block) failed LU.a eight times at the lower end of row P1. XMPO is one
finger 16 um wide, so its P+ reached 21 um below the only VIN tie line
above the row. A second VIN tie line now runs under the row's gate zone,
inside the same well and joined to the first by a metal1 ladder.

22 Release peak raised by the slew drive's wiring
=================================================

In the first drawn ldo_slew the risers stood right of the widest row, the
55 um row of bleed devices, at a 0.8 um pitch. Every track of the upper
rows crossed about 40 um of empty space to reach them, and the block
carried 485 fF of wiring, with 64.8 fF on DOWN, 61.8 fF on LOCKDOWN,
60.4 fF on LOCKUP and 53.4 fF on UPGATE, of which 17.2 fF went to GATE.
The loadstep bench at tt (``signoff sim signoff/cahoot_rail.toml
loadstep --corner tt`` on the same working tree) then gave a release peak
of 1.3330 V with 200 pF, above the 1.32 V row, where the schematic drive
gives 1.3008 V at 50 pF and 1.2929 V at 200 pF. The results of the
changes tried are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Layout
     - Wiring
     - Release peak, worst
     - Undershoot, worst
   * - risers right of all rows, 0.8 um pitch
     - 485 fF
     - 1.3330 V
     - 189.0 mV
   * - the same at 1.6 um, moving nodes between quiet ones
     - not taken
     - 1.3308 V
     - 189.3 mV
   * - channel right of the upper rows, crossing N2 and N3 on metal3
     - 383 fF
     - 1.3092 V
     - 185.2 mV
   * - schematic
     -
     - 1.3008 V
     - 167.5 mV

The last layout is the committed one. Its undershoot stays 18 mV above the
schematic's, which is not traced further.

23 Release peak above 1.32 V at ff_hot
======================================

With every block drawn, ``signoff sim signoff/cahoot_rail.toml loadstep
--corner ff_hot --at cload=200p`` at commit 3322ad0 (cells as
committed) gave a release peak of 1.3243 V, against the own row release_peak
of at most 1.32 V, and 30 mismatch samples of the same bench (``make
mismatch``) reached 1.3514 V at tt and 1.3375 V at ff_hot. The slew drive
brought the peak down from 1.40 V to 1.46 V, but the pull-up acts only once
FB passes the window's upper edge, and the edge moves with the comparator's
offset. The pull-up output device (16 um) was resized in a scratch copy, with
the layout redrawn each time, and the same run gave the following peaks.

.. list-table::
   :header-rows: 1

   * - Pull-up output width
     - Release peak at ff_hot, 200 pF (V)
   * - 8 um
     - 1.3313
   * - 12 um
     - 1.3211
   * - 16 um (as drawn)
     - 1.3243
   * - 24 um
     - 1.3422

A stronger pull-up rings on the release ramp and a weaker one lets the
output run further before it acts, so the output device alone cannot bring
the peak under 1.32 V. The rows release_peak and release_peak_samples stand
in signoff/pending with these figures. The next lever is a narrower window
for the pull-up with larger input devices, which keeps its idle margin under
mismatch.

24 Comparator relay rang after the load step
============================================

The first slew drive had two comparators on one pair (2 uA tail, windows of
about 33 mV at FB) that switched 25 uA current-limited outputs onto GATE.
ngspice runs of the loadstep deck outside signoff, with the corner models
that signoff loads, on a variant of the working tree that became commit
1447fb5, showed VOUT swinging from 0.82 V to 1.42 V at about 10 MHz from the
step on, still at 10 mA. A relay with 20 ns to 40 ns of comparator delay has
a describing-function gain of 2I/(pi W), about 480 uS here, far above what the
loop takes beside the amplifier's 60 uS. The pull-up's switched mirror also
stayed on for 300 ns after the error reversed, which pulled VOUT to 1.01 V.
The drive became proportional beyond the window, so its gain is bounded, and
its output nodes recover through diodes.

25 Proportional drive rang while engaged
========================================

With 180 uS to 250 uS beyond the window and a few ns of delay, the drive rang
at 14 MHz to 25 MHz on the release ramp, and a 2 mA, 200 ns load pulse at
1 mA left a sustained 0.28 V peak-to-peak at tt (same kind of runs as
section 24). An AC run of FB against a current into GATE, loop closed, put
the allowed drive at 85 uS to 150 uS above 1 mA for 5 ns to 8 ns of delay.
Each direction alone was stable, and together they passed the error back and
forth. The directions now lock each other out for under a microsecond, the
pull-up sense goes through a lag-lead filter that takes the Cff lift back
out above 1.6 MHz, and the pull-down stays weak on the unfiltered FB.

26 Window lost to channel-length modulation
===========================================

With 1 um mirrors folded from one pair, the pull-down window was 2.8 mV at
ss, -40 C and 1.98 V against 7 mV at tt, because each copy worked at a drain
voltage far from its diode's. Each direction now has its own pair, each
comparison node sits one diode above VSS, and the mirrors are 6 um long.

27 Idle transconductance at 125 C
=================================

Long copies in strong inversion sat in triode and left the pull-up
comparison node at 0.14 V at ff_hot, where the subthreshold current of the
output diode, mirrored to GATE, rose steeply with FB. ``signoff sim`` of the
slewidle bench with 30 mismatch samples at ff_hot, on the working tree that
became commit 1447fb5, gave up to 2 uS in 4 samples whose FB stood 5 mV to
6 mV high. A 64 nA bleed now holds UPGATE at VIN, and a 50 nA one holds DOWN
at VSS, until the excess passes them.

28 Lockout held for 11 us
=========================

The first leak of LOCKUP, a 0.5 um by 12 um PMOS at VBP, carried 9 nA in a
DC run of the leak devices at tt, so a pull-down action would have blocked
the pull-up for about 11 us. The device is now 1 um long and carries 160 nA.

29 Pull-up overdrive after the release with 200 pF
==================================================

With the pull-up output at 64 times the excess, ``signoff sim`` of the
loadstep bench at tt on the working tree that became commit 1447fb5 gave a
release peak of 1.352 V with 200 pF against 1.285 V with 50 pF. The drive
rang at 8 MHz to 10 MHz on the release ramp, and the input filter then held
the pull-up on after FB had fallen, so VOUT dropped to 0.985 V. The output is
now 32 times the excess, and SIGN, a comparison of the unfiltered FB with
VREF, cuts the pull-up as soon as FB is below target.

30 Pull-down edge reached by mismatch
=====================================

The slewidle bench with 30 mismatch samples at tt on commit 1447fb5 gave
18.3 uS and 1.6 uS at rest in samples 9 and 22, both with the pull-down
comparison at its edge. Splitting the FB side for SIGN had left 4.5 um2
halves beside 9 um2 mirrors, and the 15 mV window did not cover their offset.
A variant with 24 um2 mirrors and a ratio of 1.25 (24 mV at tt) removed
both samples in the same run, but it was not drawn in time and is not part
of the committed drive, so the case stays open (signoff/pending).

31 Release peak at the crossings and the cold pull-up window
============================================================

The variant of section 30, run at the crossings (``signoff sim
crossings/crossings.toml loadstep``) on its own working tree, gave release peaks
of 1.311 V to 1.342 V at five of the six crossings, with the worst at ss,
125 C, 1.62 V and 50 pF, where the pull-up window is widest. Its slewidle
bench with 30 samples at ss_cold found one sample with 47 uS at rest, where
the pull-up window shrinks to 7.2 mV and the amplifier's offset put FB
4.6 mV high. A wider pull-up ratio rang with 200 pF, and a bleed that
flattens the window over temperature raised the release peak at ff_hot to
1.328 V. Neither was kept.

32 Negative Cgd in the model fit at ff_hot
==========================================

The first model bench read the pass Cgd from the drain current with the gate
driven, at 1 MHz. ``signoff sim signoff/cahoot_rail.toml model --corner
ff_hot`` on the working tree that became the model's first commit stopped
with cgd_strong of -0.43 pF, and at tt the same reading gave 0.16 pF at
10 mA against 0.45 pF at 0 mA. At 10 mA the pass gm of about 47 mS has a
phase lag of its own, and a lag of a few thousandths of a degree outweighs
the 3 uS of Cgd at 1 MHz. Cgd is now read from the gate current with the
drain driven, which holds no gm, and gave 0.41 pF to 0.46 pF at tt and
0.43 pF to 0.46 pF at ff_hot. The model's PSRR error at tt moved from
0.36 dB to 0.35 dB.


33 Model transient stopped in its first steps
=============================================

The long load-step deck of the model (longruns/longstep.sp, run by hand
with the model of commit 6d636b2) stopped at 12.5 ps with
"timestep too small" on the model's internal node
``ndut#implicit_equation_0`` at 50 pF, with the tt parameters of the model
bench and 20 pseudo-random steps. The same deck ran at 200 pF, and it ran
at 50 pF with vntol raised to 1 mV or reltol to 5e-4. The model bench
had only run the model in AC. Cgs and Cgd were written as C(bias) x
ddt(V), and OpenVAF turns each into an implicit equation whose unknown is
dV/dt in V/s. ngspice holds that unknown to vntol (1 uV), so at a 10 ps step
a rounding error of 1e-17 V in the gate voltage already breaks convergence.
Making Cgd alone constant let the deck run, which placed the fault on Cgd.

Each slope now sits on a node of its own in V/us
(V(SLOPE) = 1e-6 x dV/dt) and the capacitor current is C(bias) x V(SLOPE)
x 1e6, which is the same equation. ``signoff sim signoff/cahoot_rail.toml
model --corner tt,ss_cold,ff_hot -j 2`` gave the same figures as before to
the printed digits (PSRR at 100 kHz of 23.086 dB, 21.205 dB and 24.345 dB,
margins at 10 mA of 62.92, 78.36 and 59.92 degrees). The planted fault
model_cgd_removed was moved to the new Cgd line and, on a copy with it
applied, still left 25.4 degrees at tt.

34 Slew fit with FB driven against VREF
=======================================

The first slew drive deck of the model bench drove FB as VREF plus the swept
offset, so the current of the pull-up's input filter flowed through the
20 kOhm reference resistor and moved VREF with FB in the AC run. The test
of the fit on stand-in cells with a known 530 kHz filter (test_model_slew,
slew_decks_known) read the pole as 466 kHz. FB is now driven from the stiff
side of the reference resistor, and the same test reads it within 3 %.

35 Pull-up filter fit undecided at ff_hot
=========================================

The pull-up's filter was first solved exactly at 1 MHz and its output pole
from the magnitude at 10 MHz, repeated until the two agreed. ``signoff sim
signoff/cahoot_rail.toml model --corner tt,ss_cold,ff_hot -j 2``, on a
working tree between commits 14c27af and ead9f0e, stopped at ff_hot, where the
magnitude at 10 MHz came out 1.07 times that of the filter alone. The
drawn pull-up lags 113 degrees at 10 MHz, more than a filter and one pole
can give, so magnitude and phase cannot both be met. The filter is now
solved at 1 MHz for each output pole on a log grid, and the pole that best
predicts the complex response at 10 MHz is kept.

36 Pull-down still rising at the end of the sweep
=================================================

With FB swept to 0.36 V on either side of VREF and a 2 % limit on the
change over the last 20 mV, ``signoff sim signoff/cahoot_rail.toml model
--corner ff_hot -j 2`` on a working tree between commits 0fd2e58 and
14c27af stopped, because the
pull-down still rose from 10.80 uA to 11.04 uA. The sweep now reaches
0.4 V, and a rise of up to 5 % is taken as saturated.

37 Idle transconductance of the fitted drive at ss_cold
=======================================================

The first fitted drive (commit 0fd2e58) kept a 1 mV knee at each window
edge. The model bench at ss_cold fitted the pull-up's edge at 4.5 mV, and
the model's equation then puts about 4 uS from FB into GATE at rest,
against under 1 uS in the drawn drive (the slewidle row). The knee is now
0.25 mV, which by the same equation leaves under 0.01 uS at every corner
with the fitted edges.

38 Release peak under mismatch, second pass
===========================================

The starting point was the drive of section 30, with its 24 um2 pull-down
mirrors. Its pull-up window was set by a mirror ratio of 1.1 and moved with
n Ut. In a DC sweep of FB with ldo_bias attached (ngspice outside signoff,
with the corner models that signoff loads), the pull-up passed 20 nA at
FB - VREF of 7.1 mV at ss_cold, 9.5 mV at tt and 13.3 mV at ff_hot.
``signoff sim signoff/cahoot_rail.toml loadstep --corner ff_hot --schematic``
gave release peaks of 1.3180 V at 50 pF and 1.3098 V at 200 pF, and
slewidle with 30 samples at tt lost its operating point in sample 22 at
0 mA.

The attempts are given in the following table. The samples are those of
``signoff sim signoff/cahoot_rail.toml loadstep --corner tt --at
cload=200p --samples 30 --schematic``, and the windows are those of the
same DC sweep.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Change
     - Release peak
     - Result
   * - 1: pull-up pair of 36 um2, equal mirrors of 72 um2, and a 60 um sink
       on FILTERED that holds it 3 mV to 4 mV below FB through XRF1 (window
       of 7.7 mV at ss_cold, 9.0 mV at tt and 9.8 mV at ff_hot)
     - 1.369 V in sample 16, 11 of 30 samples above 1.32 V
     - SIGN cut the pull-up
   * - 2: the first with SIGN at 1.25 times half the reference side
     - 1.3153 V in sample 6, and 1.3255 V drawn at ff_hot with 50 pF
     - window narrower than the amplifier's offset
   * - 3: the second with a 40 um sink (window of 11.1 mV at ss_cold,
       12.7 mV at tt and 13.2 mV at ff_hot) and a 24 um pull-up output
     - 1.3572 V drawn at tt with 200 pF, samples not run
     - pull-up rang with 200 pF
   * - 4: the window of the third with the 16 um output of the second
     - 1.3376 V in sample 6, 2 of 30 samples above 1.32 V, and 1.3353 V
       drawn at ff_hot with 50 pF
     - idle rows met drawn, peak higher drawn

The peaks of the first attempt fell into two groups, 1.286 V to 1.318 V and
1.332 V to 1.369 V, and most of the second group took over 2 us to settle
after the release, against about 1.5 us. A rerun of sample 16 with the
inner nodes saved showed SIGN rising several times on the release ramp
while FB stood 12 mV to 30 mV above VREF, and each rise cut the pull-up, so
VOUT rang from 1.369 V down to 1.08 V. With SIGN at exactly half the
reference side, its own offset and the ripple on FB decided it near target.
At 1.25 times half it rises only when FB is a few mV below VREF, and the
same sample peaked at 1.2954 V.

The second attempt met release_peak on the schematic at every locked
corner, and slew_idle_gm_samples on the schematic at tt and ss_cold, but
not drawn. ``signoff sim signoff/cahoot_rail.toml slewidle --samples 30``
on the drawn blocks gave
42.1 uS at tt and 45.2 uS at ff_hot in sample 28 at 0 mA, where the
amplifier's offset put FB 8.1 mV and 8.9 mV above VREF, and 1.9 uS at
ff_hot in sample 7 (FB 6.8 mV high). The extracted netlists order their
devices differently, so the drawn samples are other draws than those of
the schematic, whose FB stood at most 4.9 mV high. Drawn, its release peak
was 1.3255 V at ff_hot with 50 pF. The third attempt widened the window to
clear the amplifier's offset and tried to win the peak back with a stronger
pull-up. On the schematic it gave 1.3151 V at ff_hot with 50 pF and
1.3128 V in sample 6 at tt (single runs of those decks), and a 36 um sink
raised the first to 1.3170 V. Drawn, slewidle with 30 samples met its row
at tt (at most 9.6e-5 uS) and at ff_hot (0.945 uS in sample 28), but the
release peak with 200 pF rose to 1.3572 V at tt and 1.3412 V at ff_hot,
settling 2.1 us to 2.5 us after the release as in the ringing group of the
first attempt. The fourth returns the output to 16 um, which lowers the
idle transconductance with the same window.

The fourth attempt was drawn and run with ``signoff sim
signoff/cahoot_rail.toml`` on its own working tree (commit 66854bd, not
merged), and the results are given in the following table, beside the
committed drive (sections 22 and 23).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Fourth attempt
     - Committed drive
   * - release peak at tt, 50 pF and 200 pF
     - 1.3201 V and 1.3255 V
     - 1.3092 V, worst of both
   * - release peak at ff_hot, 50 pF and 200 pF
     - 1.3353 V and 1.3250 V
     - 1.3275 V and 1.3243 V

Slewidle with 30 samples at 0 mA and 10 mA on the same drawn blocks gave
at most 6.1e-5 uS at tt and 0.509 uS at ff_hot (sample 28, FB 10.0 mV
high), against the 1 uS of slew_idle_gm_samples.

On the schematic, with ``signoff sim signoff/cahoot_rail.toml --samples 0
--schematic``, the fourth attempt gave a phase margin of 46.86 degrees at
ff_hot, 0 mA and 200 pF, 21.57 dB of PSRR at 100 kHz and 67.6 dB at DC at
ss_cold, 10 mA and 200 pF, and in loadrepeat at ss_cold and 1.98 V a
highest output of 1.3048 V, an undershoot of 164.6 mV and 0.17 mV of
ringing. Its release peak at tt with 200 pF was 1.2926 V, and 1.3376 V in
the worst of 30 samples. Slewidle with 30 samples at ss_cold gave at most
2.4e-5 uS. The loop at tt was run on the second attempt only (47.86 degrees
at 0 mA and 200 pF), since the drive is cut off at rest in both.

The fourth attempt met slew_idle_gm_samples drawn, but raised the drawn
release peak at tt and at ff_hot with 50 pF. The peak is the rail's limit
for the logic it feeds, so the committed drive was kept and both rows of
the trade stay open (signoff/pending). The pull-up window has to clear the
amplifier's offset, which reached 10 mV at FB in the drawn samples, and
each millivolt of window adds several millivolts to the release peak, so a
window referred to VREF cannot meet both the idle rows and the release
peak here. A window referred to the regulated level
of FB rather than to VREF would not depend on the amplifier's offset, but
it comes close to the rate-sensing path of case 16 of the design review
(cahoot-rail: design review), and it was not tried.

In the second attempt, slewidle with 30 samples on the schematic at
ff_hot gave no figure in samples 10 and 18 at 10 mA, because ngspice's
transient fallback stopped with timestep too small. In sample 10 the first
operating point passed by source stepping and the one before the AC
analysis failed. The same sample converged with the sink removed or with
SIGN at exactly half, and a SIGN ratio of 1.5 converged sample 18 but not
sample 10, so no single device was found to cause it.

39 Pull-up fit undecided at two crossings
=========================================

``make crossings`` on commit b282ab5 gave no model figure at ss, 125 C,
1.62 V and at one other crossing, because the model bench's pull-up fit
missed the drive's response at 10 MHz by 63 % and 66 %, above the 60 % at
which the bench stops. A lag-lead filter with one output pole gives at most
90 degrees of lag from the pole, while the drawn pull-up passes two mirrors
and lags more there. The model's pull-up now has two equal output poles, and
the fit solves the filter for each pair. ``signoff sim
crossings/crossings.toml model --samples 0`` at the three corners and the
six crossings then decided every fit, with model_psrr errors of 0.31 dB to
0.55 dB.

40 Phase margin below 45 degrees where transistors and passives cross
======================================================================

No run before put typical transistors at 125 C, or slow transistors beside
bcs passives, so the zero-load margin there was never measured.
``signoff run signoff/cahoot_rail_margin.toml`` on the cells of commit
ac18cfa gave 41.84 degrees with slow transistors and bcs passives at
125 C and 1.62 V, 42.07 degrees at 1.98 V, and 44.90 degrees and 44.98
degrees with typical transistors at 125 C and 1.62 V and 1.80 V, all at
0 mA and 200 pF, and 44.92 degrees at 10 uA with slow transistors and bcs
passives.

At zero load the pass device runs in weak inversion on the divider
current, so its gm is Idiv / (n Ut) and falls as 1/T, while the
constant-gm amplifier holds its own. Cc splits the poles, and the output
pole gm_pass Cc / (Cgate CL) lies below the crossover. The crossover then
goes as the square root of gm_amp gm_pass / (Cgate CL), and the ratio of the
output pole to the crossover goes as Cc times the square root of
gm_pass / (gm_amp Cgate CL). It falls when hot, and with bcs MIM, which
lowers Cc while bcs rppd raises both gm values together. The Cff pair
cannot make up the difference alone.

Single changes were first tried on the schematic with ``signoff sim
--schematic`` of the loop and psrr benches (a scratch configuration with the
crossed corners, on working trees over ac18cfa), as were the schematic
figures of the attempts below. The margin is at slow transistors, bcs passives,
125 C, 1.62 V, 0 mA and 200 pF, and PSRR at 100 kHz is at ss, 125 C,
1.62 V, 10 mA and 200 pF. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Change
     - Margin (deg)
     - PSRR (dB)
     - Cost
   * - none (ac18cfa)
     - 42.35
     - 20.29
     -
   * - Rz 24, 30 and 40 kOhm
     - 42.66, 43.11 and 43.83
     - not run
     - 10 mA margin at ff_hot 54.3, 45.4 and 37.1 degrees
   * - Cc 2.0 pF
     - 45.56
     - 18.86
     -
   * - Cff of 11 units (14 pF)
     - 44.03
     - not run
     -
   * - pass device of 2.0 mm
     - 43.10
     - 20.19
     - PSRR at DC 40.8 dB with slow transistors and bcs passives

Cc buys margin at zero load and costs PSRR at 10 mA, so three attempts
paid for a larger Cc with more boost, which adds gm only under load. Each
was drawn and run whole with ``signoff run signoff/cahoot_rail.toml`` on its
own working tree over ac18cfa (not committed).

1. Tail of three units at rest, boost cap of four units, fold sinks of
   4.5 units (so that ea_gain, which fell to 52.2 dB at tt, stayed above
   53 dB), Cc of 1.7 pF and Cff of 15.2 pF in twelve units. The crossed
   margin was 47.07 degrees on the schematic and PSRR 20.61 dB. The drawn
   run failed repeat_peak (1.3237 V at ss_cold and 200 pF) and
   phase_margin_samples (-36.1 degrees and 30.4 degrees in samples 28 and
   17 at tt), and slew_idle_gm_samples rose to 20.1 uS.
2. Tail as committed, boost cap of three units, Cc of 1.86 pF and Cff of
   15.2 pF. The crossed margin was 46.74 degrees on the schematic and PSRR
   20.30 dB. Drawn, every locked row was met with a least phase margin of
   49.8 degrees, but phase_margin_samples failed (30.2 degrees and 33.2
   degrees in samples 9 and 17 at tt), and slew_idle_gm_samples rose to
   43.1 uS in sample 9, where FB stood only 2.7 mV above VREF.
3. The amplifier's device count kept, with the two boost cap devices at
   1.75 units each, Cc of 1.92 pF, Cff of 12.2 pF in nine units of 30 um,
   and the pass device at 0.45 um (184 nA of leakage at ff_hot against
   151 nA in the passleak bench). Drawn, the crossed configuration was met
   (46.11 degrees, PSRR at DC 52.31 dB), PSRR at 100 kHz at the ss, 125 C,
   1.62 V crossing was 20.33 dB against 20.18 dB, and every locked row was
   met. startup_samples_time failed with 59.8 us in sample 20 at ss_cold,
   and slew_idle_gm_samples rose to 43.4 uS in sample 20 at tt, where FB
   stood 7.7 mV above VREF.

Each attempt changed the drawn blocks, and in each the 30 samples were
other draws than those of ac18cfa. The offsets at FB of the samples of
attempt 3 at tt and 0 mA bore no relation to those of ac18cfa, sample by
sample, although their spread was about the same (3.2 mV and 2.9 mV at one
sigma). In the new draws the slew drive conducted at rest in one to three
samples, and the loop or start-up of that sample failed with it. ``signoff
sim signoff/cahoot_rail.toml slewidle --corner tt --at iload=0 --samples
100`` gave one sample above 1 uS on ac18cfa (1.58 uS) and three on attempt
3 (43.4 uS, 18.2 uS and 2.7 uS), so the committed drive also conducts at
rest in some parts, and its 30 fixed samples happen to hold. The met
mismatch rows also held on samples 31 to 60 of the committed cells
(``signoff sim signoff/cahoot_rail.toml --samples 60`` of loop at tt and
ff_hot, psrr at ss_cold, startup at tt and ss_cold and trim at tt, on a
clean copy of commit 38ca08a, whose cells are those of ac18cfa): the least
margin was 45.84 degrees, PSRR at 100 kHz 20.73 dB, start-up 11.97 us and
1.217 V, and the trimmed error 5.23 mV. Every attempt made
slew_idle_gm_samples worse by far more than a tenth and failed a row that
ac18cfa meets, so none was kept. The cells stay as at ac18cfa, and
phase_margin_crossed stands in signoff/pending. The third attempt is the
repair to take up once the slew drive no longer acts on a window referred
to VREF.

41 Smaller failures met with section 40
=======================================

The Cc units of 17.75 um in the third attempt failed KLayout's M5.b
(0.21 um metal5 space) once in ``signoff run signoff/ldo_miller.toml``,
because the metal5 pad of the via stack above Rz's upper head came within
0.07 um of the bottom plate once the plate grew past about 17.5 um units.
The layout script of that attempt raised the stack to 0.21 um above the
plate. The attempt was not kept, so the committed script is unchanged and
serves the committed 15.8 um units.

``make datasheet`` took every corner whose name begins with tt as
typical, so the crossed corners tt_hot and tt_hot_low gave the margin table
a typical figure of 60.35 degrees. The generator now takes the corner tt
alone, and tests/test_datasheet_rows.tcl holds a case with tt_hot.

The whole CI run on a clean clone of 502d5cd took 173 core-min of user time,
over the project's budget of 150. Every bench that starts from DC spends
most of its time in operating points (about 7 s each, in failed gmin
stepping and then source stepping), and slewidle solved three per run. It
now takes both of its frequencies from one AC run. A first try with
``ac lin 2 1k 1meg`` stopped with "indexing a scalar", because ngspice gives
a single point for lin 2, so the run takes three points. Skipping gmin
stepping (``gminsteps=0``) halved one loop run but sent it to the transient
fallback and moved its margin by 0.002 degrees, so it was not taken.

42 Phase margin and PSRR away from code 0000
=============================================

The multiplexer of ldo_divider takes FB from the tap of the code, while Cff
is wired to the code-0000 tap (FFN). Away from code 0000 the zero and pole
that Cff sets at FB therefore sit elsewhere than the loop was sized for,
and the phase margin falls at downward codes and PSRR at 100 kHz at upward
codes. PSRR at DC, where Cff plays no part, falls at upward codes too.
There the divider feeds back a smaller fraction of a higher output, so the
loop gain and the headroom across the pass device at 1.62 V are both
smaller, and which of the two takes the DC figure below its limit was not
run apart. The runs, the codes that miss and every figure are given in the
datasheet (cahoot-rail: datasheet, section 7).

The circuit is not mended. The repair to try is a Cff that follows the
code, through a switch beside each tap of the multiplexer, and loop and
PSRR rows at the far codes come with it. Until then the miss stands in
signoff/pending as trim_code_rows.
