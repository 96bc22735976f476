===========================
cahoot-rail: design review
===========================

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. Each finding holds a failing case
worked through by hand or with small linear models. The tables keep, for each
case, its severity, the fix and the run that now covers it, with the figure
that run gave on the transistor schematic.

Unless a row says otherwise, the figures come from ``signoff run
signoff/cahoot_rail.toml`` on a clean clone of commit ae69b96 (2026-12-25).
Figures at crossings, which are not CI corners, come from ``signoff sim`` of
the same bench with ``--at vdd=...``.

1 Plan review
=============

The findings of the plan review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 1
     - With a fixed bias no starting point meets both phase margin and PSRR
       at 100 kHz at every corner, because gm spreads 1.7 times over
       temperature and the pass Cgd adds to Cc.
     - high
     - Constant-gm bias (K = 4, 26 kOhm rppd). Divider of 45 units, 26 uA
       at tt. Cc 1.5 pF plus Cgd, Rz 24 kOhm, W 2.5 mm. The PSRR lever was
       needed as well (a load-tracking tail boost, see finding 6).
     - loop at ss_cold and ff_hot, psrr at ff_hot, 10 mA
     - ss_cold, 200 pF and 50 pF: 56.5 and 67.2 degrees at 0.1 mA, 61.3 and
       67.6 at 1 mA, 70.9 and 103.7 at 10 mA. ff_hot, 0 mA, 200 pF:
       47.9 degrees. PSRR at 100 kHz at ff_hot: 23.8 dB (lowest corner
       ss_cold, 21.1 dB).
   * - 2
     - Four 1 um mux switches put an 18 MHz pole at FB, which a loop break
       that drives INP directly hides.
     - high
     - Switches 5 um wide. Tian's method at FB, with the mux on the divider
       side and the amplifier input on the other. The probe arithmetic has a
       known-answer test against a three-pole loop (tests/test_loop_bench.tcl,
       within 0.5 degree and 0.3 dB).
     - loop at ss_cold, and the ringing of a 2 uA load step (benches/ringing.sp)
     - ss_cold, 1 mA, 200 pF: 61.3 degrees. Ringing at 0 mA and 200 pF:
       the overshoot decays by 7.3 per half period at tt and 8.2 at ff_hot,
       which a second-order fit reads as 54.5 and 56.2 degrees against the
       loop bench's 48.6 and 47.9. The ring period gives 584 kHz against a
       689 kHz crossover at tt. ss_cold shows no overshoot (loop bench
       51.9 degrees). Ringing runs by ``signoff sim`` at commit 7ebc682.
   * - 3
     - Start-up at ss_cold, 0 mA, 10 us ramp. The tail and mux have no
       headroom, GATE sits at its floor and VOUT follows VIN to 1.37 V to
       1.50 V.
     - high
     - GATE held at VIN by a PMOS until a tail replica conducts, and until
       VIN passes 1.50 V (second review, case 1). The bias core starts from
       a kick device (cahoot-rail failures, section 5).
     - startup at every corner, 0 and 10 mA, 50 and 200 pF; crossings at
       ss, -40 C, 1.98 V and with a 100 us ramp
     - Peak at most 1.230 V (ff_hot, 0 mA, 200 pF), settled within 12.7 us,
       hold released at 1.543 V to 1.555 V. Crossing at ss, -40 C, 1.98 V:
       peak 1.205 V, release at 1.562 V. 100 us ramp: release at 1.504 V to
       1.512 V, peak 1.212 V. The crossing runs used the bias cell before the
       VCP diode was narrowed in commit d7e3301.
   * - 4
     - A model without the pass Cgs and Cgd reads PSRR at 100 kHz 3.4 dB
       high at ff_hot.
     - high
     - The model will hold Cgs and Cgd against load current.
     - model at every corner, and a test that removing Cgd moves the model's
       PSRR by more than 2 dB
     - Not built yet, listed in signoff/pending (model, model_fault).
   * - 5
     - At ff_hot, 50 pF, the 0.1 to 10 mA step with W 4 mm and an 8 uA tail
       slews GATE too slowly, 304 mV of undershoot.
     - medium
     - W 2.5 mm and at least 10 uA of GATE pull-down at ff_hot. The
       differentiator stays held back.
     - loadstep at ff_hot, 50 pF, printing the pull-down current with the
       input pair fully steered; crossing at ff, 125 C, 1.62 V
     - 216.7 mV with 15.0 uA of pull-down. Crossing: 220.0 mV (50 pF) and
       223.8 mV (200 pF) with 14.6 uA.
   * - 6
     - A replica tail boost barely helps the undershoot, and a 1.36 times
       boost cuts the ss_cold, 10 mA margin to 41 degrees while raising iq.
     - medium
     - The boost serves PSRR only. A 0.75 um copy of the pass device adds
       about 3 uA to the 10 uA tail at 10 mA (1.3 times), capped at 5 uA by
       two tail units, with no change to the fold sinks.
     - loadstep at ff_hot, 50 pF; loop at ss_cold, 10 mA, 200 pF; iq at tt
     - 216.7 mV; 70.9 degrees; 61.3 uA.
   * - 7
     - At ff_hot, 0 mA, the pass device needs only 0.21 V to 0.24 V of
       source-gate voltage, the lower load device falls into triode and the
       amplifier loses 20 dB to 30 dB.
     - low
     - W 2.5 mm, divider 26 uA, load devices in weak inversion, and the VCP
       diode narrowed (1 um by 2 um) so that the lower load devices keep
       4 Ut at 125 C. One-transistor pass sweep at ff_hot (benches/passleak.sp).
     - regulation at ff_hot, 0 mA; passleak at ff_hot
     - VIN - GATE 0.291 V, lower load devices 32.6 mV above 4 Ut. The case
       still holds in part: the upper cascode is at its edge, the amplifier
       gain is 32.0 dB against 57 dB at tt, and VOUT is 1.2050 V, inside
       the vout_corners row. Pass sweep: 0.282 V source-gate at 25 uA and
       151 nA of leakage at 0 V, against 26 uA of divider current.
   * - 8
     - The trim formula wraps at VOUT0 of 1.139 V and 1.272 V, and a fixed
       8 mV divisor ignores that a step scales the output.
     - low
     - k = round((1.44 V / VOUT0 - 1.200 V) / 8 mV), and a part outside
       -8 to +7 is rejected.
     - tests/test_trim.tcl
     - 1.139 V rejected, 1.144 V gives +7, 1.260 V gives -7, 1.264 V and
       1.272 V give -8, 1.273 V rejected.

2 Second review
===============

A second reading of the plan gave the case below, again without simulation.
The ``hold_release`` row of signoff/cahoot_rail.toml keeps it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 1
     - At zero load and a 10 us ramp, the hold releases once the tail
       conducts against FB at 0 V, near 1 V of VIN. The tail then starves
       until VIN reaches about 1.4 V while VOUT follows VIN, and at ff_hot
       GATE cannot rise fast enough to stop VOUT near 1.4 V.
     - high
     - The hold also waits for VIN to pass 1.50 V, sensed by an rppd divider
       against VREF with 45 mV of hysteresis. The comparator, divider and
       kick add 2.2 uA at tt.
     - startup at every corner (rows startup_peak and hold_release), and
       10 mismatch samples at ss_cold
     - With the replica alone the hold released at 1.24 V (ss_cold) and
       0.89 V (ff_hot). The ff_hot peak was 1.299 V, while the predicted
       ss_cold overshoot did not appear (1.209 V). Now release at
       1.543 V to 1.555 V, peak 1.230 V. Mismatch: release at 1.525 V to
       1.561 V, sigma 12.6 mV, run by ``signoff sim --samples 10`` before
       commit d7e3301.
