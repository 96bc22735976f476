================================
cahoot-rail: behavioural model
================================

The Verilog-A model ``model/cahoot_rail.va`` stands for the regulator in runs
that are too long for transistors, such as long load-step sequences and ripple
spectra. It has the ports of the top cell cahoot_rail and is compiled by
OpenVAF into ``build/model/cahoot_rail.osdi`` by ``make build``. Decks load it
with ``pre_osdi`` and give its parameters on a ``.model`` card. Every
parameter that sets the small-signal behaviour is fitted at each corner by
the model bench ``benches/model.tcl`` from block runs on the same netlists
that the other benches simulate, so the drawn blocks enter as their extracted
layouts.

1 Model
=======

The model is written as the equations of the blocks. The pass device carries
an EKV-style current, is q^2 (1 + lambda VSD) tanh(VSD / vdsat), where q is
the inversion level ln(1 + exp((VSG - VT) / (2 n Ut))). Its gm and gds follow
from this current, so the output pole moves with the load. Cgs (to VIN) and
Cgd (to VOUT) move from their weak to their strong inversion values with
sigma = 1 - exp(-q), and Cdb sits between VOUT and VIN, since the bulk is at
VIN.

The error amplifier is a transconductance with one inner pole, limited to
i_slew and to the swing that the folded cascode allows. Its output
conductance is split into a part to VIN and a part to VSS, which carries the
amplifier's share of the supply path. The load-tracking boost adds gm_boost,
g_up_boost and g_down_boost in proportion to tanh(I_pass / i_boost). The slew
drive is cut off inside its window and proportional beyond it. Each direction
gives i_max tanh(g x / i_max), where x is the error beyond the window edge,
smoothed over window_soft, so small signal sees almost none of it. The
pull-up senses FB through a lag-lead filter (pole f_filter, share
filter_share above its zero), as the drawn block does. The pull-up has two
equal output poles, one for each mirror it passes, and the pull-down one. The Miller block is Rz in series with Cc from GATE to
VOUT. The divider is a resistor of r_divider with its code 0000 tap at ratio,
Cff across the upper leg, c_tap on the tap and r_mux to FB. The trim code
scales the tap by 1 / (1 + trim_step x code).

The parameters are given in the following table. Those marked fitted are
measured at each corner, and the others keep the design values of the cells.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Meaning
     - Source
   * - is_pass, vt_pass, n_pass
     - pass current scale, threshold and slope factor
     - fitted, gm/I at 0 mA and 10 mA, VSG at 10 mA
   * - lambda_pass
     - pass output conductance
     - fitted, gds/I at 10 mA
   * - vdsat_pass
     - knee of the pass current in VSD, 0.1 V
     - design value
   * - cgs_weak, cgs_strong, cgd_weak, cgd_strong
     - pass Cgs and Cgd at both ends of sigma
     - fitted, at 0 mA and 10 mA
   * - cdb_pass, c_wire
     - pass drain to VIN, gate wire load to VSS
     - fitted, at 10 mA
   * - gm_amp, g_up, g_down and their boost terms
     - amplifier gm, output conductance to VIN and to VSS
     - fitted, at the loop's GATE level at 0 mA and 10 mA
   * - c_up, c_down, c_in, f_amp
     - amplifier output capacitance to VIN and to VSS, input capacitance,
       inner pole
     - fitted, at 10 mA
   * - i_boost
     - pass current where the boost saturates, 2 mA
     - design value
   * - i_slew, head_up, head_down
     - amplifier's slew current, and the distances from VIN and VSS where it
       falls to half
     - fitted, input overdriven by 0.3 V
   * - i_pull_up, g_pull_up, window_up, i_pull_down, g_pull_down, window_down
     - saturated current, transconductance and window edge of each direction
     - fitted, at the GATE levels of 0 mA and 10 mA
   * - f_filter, filter_share, f_pull_up, f_pull_down
     - pull-up filter, the pull-up's two equal output poles and the
       pull-down's output pole
     - fitted, at 40 mV beyond VREF
   * - window_soft
     - knee of the window, 0.25 mV
     - design value
   * - rz, cc, c_miller_gate, c_miller_out
     - Miller block and its shunts to VSS
     - fitted
   * - cff, c_ff_out
     - feedforward capacitor and its shunt on VOUT
     - fitted
   * - r_divider, ratio, r_mux, c_tap
     - divider, code 0000 tap, mux and tap capacitance
     - fitted
   * - i_quiescent
     - current from VIN of the bias, amplifier, slew drive and level shifters
     - fitted, at 0 mA

2 Model bench
=============

The model bench is a command bench of signoff/cahoot_rail.toml. At each corner
it runs five decks in its own run folder.

1. The regulator on transistors at the row's load and capacitance (10 mA,
   200 pF) gives PSRR at 100 kHz, as the psrr bench measures it, and the
   levels of VOUT, GATE and FB. A second operating point at 0 mA gives the
   levels at zero load.
2. Each block runs alone at the levels that it has in the loop. The pass
   device and the amplifier run at both loads. The amplifier runs with its own
   ldo_bias and ldo_slew, and a servo on INP that is closed only at DC holds
   its output at the loop's GATE level, so the boost sees the right gate
   voltage. Three AC runs drive VIN, then each block's first port, then its
   second port, and the currents at the ports give gm, the conductances at
   1 kHz, the capacitances at 1 MHz and the amplifier's inner pole from its
   phase lag at 10 MHz.
3. Two large-signal decks run with their own ldo_bias. The slew drive runs at
   the GATE levels of both loads with FB swept from 0.4 V below to 0.4 V above
   VREF, and with an AC run at 40 mV to each side. One ldo_ea runs with its
   input overdriven by 0.3 V each way, at both GATE levels and with GATE swept
   over the 0.5 V next to each rail.
4. The fitted model runs in the PSRR deck and in two loop decks at 0 mA and at
   the row's load. The loop gain is read at the amplifier's input: with VREF
   driven, FB / VREF is T / (1 + T).

The bench exits with an error when ngspice reports an error, a value is
missing, printed twice or not a number, VOUT does not regulate, the servo
misses the GATE level by more than 20 mV, or a fit is undecided. The slew
fit also stops when a direction pushes the wrong way or not at all, when
its current still rises by more than 5 % over the last 20 mV of the sweep,
when the current at 40 mV lies outside 2 % to 90 % of the saturated one, when
the fitted window edge is not above zero, when the drive draws more than 5 %
of that current at rest, or when the overdriven amplifier's current never
falls to half next to a rail. A fit is
undecided when gm/I does not fall between the two loads as an EKV device
allows, when two points of a straight-line fit lie closer than 0.05 apart,
when a transconductance is not positive, or when a capacitance or resistance
comes out negative by more than a hundredth of its scale. The fitted
parameters are kept in the run folder as parameters.txt.

The slew fit works on each direction and GATE level alone and averages the
two levels. The saturated current is the current at the end of the sweep.
The transconductance and the window edge follow from the current and the
AC slope at 40 mV, solved for the tanh shape. The pull-down's output pole
comes from its magnitude at 10 MHz. For the pull-up, the filter is solved
exactly at 1 MHz for each pair of output poles on a log grid, and the pair
that best predicts the complex response at 10 MHz is kept. The drive has
more poles than these, so that prediction is not exact, and a miss above
60 % stops the bench. FB is driven from the stiff side of the 20 kOhm reference resistor,
because the filter's current would otherwise move VREF with FB.

The bench prints the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - psrr_100k_error_db
     - model minus transistors, PSRR at 100 kHz, absolute, in dB
   * - psrr_100k_db
     - the model's PSRR at 100 kHz
   * - transistor_psrr_100k_db
     - the transistors' PSRR at 100 kHz
   * - phase_margin_zero_deg, phase_margin_full_deg
     - the model's phase margin at 0 mA and at the row's load
   * - crossover_zero_hz, crossover_full_hz
     - the model's crossover at 0 mA and at the row's load

3 Results
=========

The figures below come from ``signoff sim signoff/cahoot_rail.toml model
--corner tt,ss_cold,ff_hot -j 2`` at 10 mA and 200 pF, on the working tree
that became the commit adding the slew fit to this note. The three corners
took 45 s with two jobs, and the two large-signal decks took 0.9 s and 1.9 s
of ngspice at tt on one thread.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - PSRR 100 kHz, transistors (dB)
     - PSRR 100 kHz, model (dB)
     - Error (dB)
     - Margin at 0 mA, model (deg)
     - Margin at 10 mA, model (deg)
     - Crossover at 10 mA, model (MHz)
   * - tt
     - 23.43
     - 22.98
     - 0.45
     - 47.5
     - 63.9
     - 8.32
   * - ss_cold
     - 21.45
     - 21.10
     - 0.35
     - 50.8
     - 79.5
     - 7.04
   * - ff_hot
     - 24.76
     - 24.23
     - 0.52
     - 47.0
     - 60.8
     - 7.92

``signoff sim crossings/crossings.toml model --samples 0`` at each corner,
on the working tree that became commit afee043 (the pull-up with two output
poles), gave the same figures at the three corners and the following ones
at the six crossings.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Transistors (dB)
     - Model (dB)
     - Error (dB)
     - Model margin at 0 mA (deg)
   * - ss, 125 C, 1.62 V
     - 20.18
     - 19.86
     - 0.31
     - 47.0
   * - ss, -40 C, 1.98 V
     - 22.52
     - 22.11
     - 0.40
     - 50.1
   * - ff, 125 C, 1.62 V
     - 23.08
     - 22.65
     - 0.43
     - 47.1
   * - ff, -40 C, 1.98 V
     - 25.55
     - 25.00
     - 0.55
     - 47.5
   * - ss, -40 C, 1.62 V, bcs passives
     - 24.12
     - 23.68
     - 0.44
     - 48.1
   * - ff, 125 C, 1.98 V, wcs passives
     - 22.12
     - 21.69
     - 0.43
     - 49.0

Before the slew fit, the same runs gave 23.09 dB, 21.21 dB and 24.35 dB
with margins at 10 mA of 62.9, 78.4 and 59.9 degrees. The design values of
the slew drive had a 2 mV knee at a 10 mV edge, which put about 1 uS from FB
into GATE at rest on top of the amplifier's fitted gm, which already holds
the drawn drive's own idle share. The model of commit 10bada8 with
i_pull_up and i_pull_down set to 0, run by hand at tt with the parameters
of this fit, gave 22.98 dB and 63.9 degrees, the figures of the fitted
model, so the fitted drive adds nothing in small signal.

The loop bench on transistors at tt and 200 pF (``signoff sim
signoff/cahoot_rail.toml loop --corner tt --at iload=0,10m --at cload=200p
--samples 0``, same working tree) gave 47.4 degrees at 662 kHz at 0 mA and
65.0 degrees at 8.10 MHz at 10 mA. The loop was not compared at the other
corners.

4 Limits
========

Cgs, Cgd and the amplifier's capacitances are written as C(bias) x dV/dt.
They are exact in small signal but do not conserve charge, so a transient
that swings VSG far from one operating point moves charge slightly wrong.
The slopes of Cgs and Cgd are carried on internal nodes in V/us, because
OpenVAF's own form of C(bias) x ddt(V) stopped transients (cahoot-rail:
failures, section 33).
The model has no start-up hold, so GATE is not held at VIN while VIN rises.
The slew drive has no lockout between its directions and no SIGN cut of the
pull-up, and it fits one tanh shape to each direction, two equal output
poles to the pull-up and one to the pull-down. The trim code scales the
code 0000 tap, which ignores the small
change of the Cff pair when the tap moves. The resistive part of the slew
drive's input filter at FB is left out, because it loads FB by less than
3 uS at 1 MHz.

5 Planted faults
================

The pass Cgd was expected to weigh more than it does. Design review case 4
found that a model without Cgs and Cgd read PSRR at 100 kHz 3.4 dB high at
ff_hot. Here, the fitted model without Cgd reads 24.69 dB at tt, 22.77 dB at
ss_cold and 26.10 dB at ff_hot, 1.6 dB to 1.8 dB above the fitted model, and
without both Cgs and Cgd 26.31 dB at ff_hot, which is 1.6 dB above the
transistors. The same runs dropped the margin at 10 mA to 25.4 degrees,
30.1 degrees and 27.6 degrees. The planted fault model_cgd_removed is
therefore caught by the model's own margin row and not by model_psrr, and
the test that removing Cgd moves PSRR by more than 2 dB is a listed miss.

The circuit fault gate_wire_slip types the pass gate's estimated wire load
as 5 pF instead of 0.5 pF. ``signoff sim signoff/cahoot_rail.toml model`` on
a copy with the patch applied gave the model's PSRR at 100 kHz as 12.69 dB
at ss_cold, 14.53 dB at tt and 15.93 dB at ff_hot, within 0.07 dB of the
transistors, so the model's own row (at least 20 dB) catches it at every
corner.

6 Long runs
===========

Three make targets run the model at tt beyond what CI runs. They are made by
hand, write into build/longruns/, and take the model's parameters from the
run folder of ``signoff sim signoff/cahoot_rail.toml model --corner tt``,
which they run first when it is missing. Each model deck uses the model
bench's sources (VREF through 20 kOhm, IBIAS with 10 MOhm, TRIM at 0000),
and each transient uses gear integration with reltol of 1e-4. The figures
below were made by ``make longstep``, ``make ripple`` and ``make
modeltime`` at commit afee043, whose pull-up has two output poles, with the
model bench and the loadstep bench run afresh by the targets.

6.1 Load-step sequence
----------------------

``make longstep`` draws 1001 load levels log-uniformly between 0.1 mA and
10 mA with a fixed seed (12345) in longruns/loadpwl.tcl, so every decade of
load is stepped about equally often. The load holds each level for 10 us and
moves to the next over a 1 us edge, after 20 us at the first level, which
makes 1000 steps in 11.02 ms. The sequence runs at 200 pF and at 50 pF with
a 10 ns maximum step. A rising load gives an undershoot (VOUT at the edge's
start less the lowest VOUT before the next edge), a falling load gives a
release peak (the highest VOUT before the next edge), and both give a
settling time, timed from the edge's start to the last sample more than
12 mV from VOUT just before the next edge. The percentile is the
nearest-rank value.

The distributions are given in the following table. No step exceeded
300 mV of undershoot, 1.32 V or 5 us.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 12 20

   * - Figure
     - Steps
     - Min
     - Median
     - 99th percentile
     - Max
     - Worst step
   * - undershoot, 200 pF (mV)
     - 515
     - 0.1
     - 25.8
     - 127.8
     - 140.7
     - 220 (0.13 to 8.69 mA)
   * - release peak, 200 pF (V)
     - 485
     - 1.1981
     - 1.2302
     - 1.2751
     - 1.2838
     - 311 (9.63 to 0.12 mA)
   * - settling, 200 pF (us)
     - 1000
     - 0
     - 1.150
     - 1.479
     - 1.508
     - 175 (0.17 to 9.69 mA)
   * - undershoot, 50 pF (mV)
     - 515
     - 0.1
     - 24.7
     - 126.4
     - 143.2
     - 220
   * - release peak, 50 pF (V)
     - 485
     - 1.1981
     - 1.2302
     - 1.2867
     - 1.2987
     - 311
   * - settling, 50 pF (us)
     - 1000
     - 0
     - 1.211
     - 1.480
     - 1.514
     - 175

Each capacitance took 12.3 s (200 pF) and 10.0 s (50 pF) of ngspice on one
thread. Section 6.3 shows that the model reads the undershoot of the
specified step about 21 mV low and its release peak 5 mV high, so the
undershoot distribution is still somewhat optimistic.

6.2 Supply ripple
-----------------

``make ripple`` runs three copies of the model at 0 mA, 1 mA and 10 mA, each
with 200 pF, from one VIN at 1.80 V. The AC run gives PSRR from 1 kHz to
10 MHz, and a transient with a 10 mV sine on VIN at 10 kHz, 100 kHz and
1 MHz gives the ripple at the fundamental over four whole periods after at
least 20 us of settling. The AC PSRR is given in the following table.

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

The sine runs agree with AC to 0.04 dB, as the following table shows.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Load
     - 10 kHz, sine / AC (dB)
     - 100 kHz, sine / AC (dB)
     - 1 MHz, sine / AC (dB)
   * - 0 mA
     - 40.88 / 40.88
     - 20.90 / 20.90
     - 8.18 / 8.14
   * - 1 mA
     - 41.84 / 41.85
     - 22.09 / 22.09
     - 8.59 / 8.59
   * - 10 mA
     - 42.70 / 42.70
     - 22.98 / 22.98
     - 9.69 / 9.70

A square ripple of 50 mV peak-to-peak about 1.80 V, at 100 kHz with 10 ns
edges and 10 mA, gave 128.9 mV peak-to-peak on VOUT at 50 pF and 96.2 mV at
200 pF, against 65.2 mV and 50.2 mV with the design values of the slew
drive (commit 56940b0). The settled output moved by 0.031 mV between the
two VIN levels. The rise with the fitted drive was not traced further, and
the square ripple was not compared with the transistors. The tables above
come from ``tclsh longruns/ripple.tcl``, which ``make ripple`` runs before
it plots. The plot ``doc/model_ripple.png`` is drawn by
longruns/plot_ripple.py from the same run.

.. image:: model_ripple.png

6.3 Model against transistors
-----------------------------

``make modeltime`` runs the specified load step (0.1 mA to 10 mA and back,
1 us edges, tt, 200 pF) three times on the transistors and three times on
the model. The transistor deck is the run folder of ``signoff sim
signoff/cahoot_rail.toml loadstep --corner tt --at cload=200p --samples 0``
with its own start-up file, and the model deck longruns/loadstep_model.sp
has the same sources, load and measurements. The transistor deck also holds
the bench's side copy of ldo_bias and ldo_ea, which the model deck lacks.
The results are given in the following table, with the median wall time on
one thread.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Transistors
     - Model
     - Model less transistors
   * - undershoot (mV)
     - 185.23
     - 164.36
     - -20.87
   * - release peak (V)
     - 1.2829
     - 1.2873
     - 0.0043
   * - settling after the rising edge (us)
     - 1.495
     - 1.528
     - 0.033
   * - settling after the falling edge (us)
     - 1.558
     - 1.481
     - -0.077
   * - wall time for 60 us (s)
     - 29.54
     - 0.060
     - ratio 492

The model ran 11.02 ms of steps in 12.3 s, so the same sequence on
transistors would take about 1.5 h for each capacitance, scaled by simulated
time from the 60 us run.

With the fitted slew drive the model's undershoot is 0.89 of the
transistors' (164.4 mV against 185.2 mV), its release peak is 4.3 mV high,
and both settling times are within 0.08 us. With the design values of the
drive (commit 56940b0) the same target gave 120.4 mV, 1.2248 V, 1.374 us
and 1.076 us. The design values made the drive a switch that gave 30 uA
within a few millivolts of its edge, while the drawn drive is proportional
beyond its window (about 370 uS up and 33 uS down at tt) and its pull-up
sees only part of the fast rise of FB. The rest of the undershoot gap is
not traced. The model has neither the lockout between the directions nor
the SIGN cut of the pull-up, and its output poles are fitted at two
frequencies only.
