===========================
cahoot-rail: design review
===========================

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. Each finding holds a failing case
worked through by hand or with small linear models. The tables keep, for each
case, its severity, the fix and the run that now covers it, with the figure
that run gave on the transistor schematic.

Unless a row says otherwise, the figures come from ``signoff run
crossings/crossings.toml`` on a clean clone of commit 7059a48 (2026-12-25),
which runs every row at the three locked corners and at six crossings. Other
figures come from ``signoff sim`` of one bench at the same commit, with the
conditions given.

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
     - Constant-gm bias (K = 4, 26 kOhm rppd). Divider of 45 units, 26.6 uA
       at tt (DC run of the divider at ffbe671). Cc 1.5 pF plus Cgd, Rz 20 kOhm, W 2.5 mm. The PSRR lever was
       needed as well (a load-tracking tail boost, see finding 6).
     - loop at ss_cold and ff_hot, psrr at ff_hot, 10 mA
     - ss_cold, 200 pF and 50 pF: 56.1 and 71.2 degrees at 0.1 mA, 65.4 and
       83.7 at 1 mA, 72.0 and 104.4 at 10 mA. ff_hot, 0 mA, 200 pF:
       47.3 degrees. PSRR at 100 kHz at ff_hot: 24.3 dB (ss_cold 21.9 dB,
       and 20.0 dB at the ss, 125 C, 1.62 V crossing).
   * - 2
     - Four 1 um mux switches put an 18 MHz pole at FB, which a loop break
       that drives INP directly hides.
     - high
     - Switches 5 um wide. Tian's method at FB, with the mux on the divider
       side and the amplifier input on the other. The probe arithmetic has a
       known-answer test against a three-pole loop (tests/test_loop_bench.tcl,
       within 0.5 degree and 0.3 dB).
     - loop at ss_cold, and the ringing of a 2 uA load step (benches/ringing.sp)
     - ss_cold, 1 mA, 200 pF: 65.4 degrees. Ringing at 0 mA and 200 pF:
       the overshoot decays by 7.0 per half period at tt and 7.7 at ff_hot,
       which a second-order fit reads as 53.9 and 55.2 degrees against the
       loop bench's 47.9 and 47.3, so the bench errs low. The ring period
       gives 585 kHz against a 681 kHz crossover at tt. ss_cold shows no
       overshoot (loop bench 51.1 degrees).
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
     - Peak at most 1.231 V (ff_hot, 0 mA, 200 pF), settled within 12.6 us,
       hold released at 1.543 V to 1.555 V. Crossing at ss, -40 C, 1.98 V:
       peak 1.206 V, release at 1.562 V. 100 us ramp: release at 1.504 V to
       1.512 V, peak 1.211 V. Codes 0111 and 1000 from the start: peaks
       1.287 V and 1.167 V at ff_hot.
   * - 4
     - A model without the pass Cgs and Cgd reads PSRR at 100 kHz 3.4 dB
       high at ff_hot.
     - high
     - The model will hold Cgs and Cgd against load current.
     - model at every corner, and a test that removing Cgd moves the model's
       PSRR by more than 2 dB (tests/test_model_cgd.tcl)
     - Model against transistors within 0.25 dB to 0.41 dB at the three
       corners (cahoot-rail: behavioural model, section 3). Removing Cgd
       moves the model's PSRR by only 1.6 dB to 1.8 dB, so the test is a
       listed miss, and the planted fault is caught by the model's margin
       at 10 mA instead (section 5 there).
   * - 5
     - At ff_hot, 50 pF, the 0.1 to 10 mA step with W 4 mm and an 8 uA tail
       slews GATE too slowly, 304 mV of undershoot.
     - medium
     - W 2.5 mm and at least 10 uA of GATE pull-down at ff_hot. The
       differentiator stays held back.
     - loadstep at ff_hot, 50 pF, printing the pull-down current with the
       input pair fully steered; crossing at ff, 125 C, 1.62 V
     - 216.0 mV with 13.4 uA of pull-down. Crossing: 218.3 mV (50 pF) and
       224.7 mV (200 pF) with 13.3 uA.
   * - 6
     - A replica tail boost barely helps the undershoot, and a 1.36 times
       boost cuts the ss_cold, 10 mA margin to 41 degrees while raising iq.
     - medium
     - The boost serves PSRR only. A 1.5 um copy of the pass device adds
       about 6 uA to the 10 uA tail at 10 mA, capped at three quarters of the
       tail by three tail units, with no change to the fold sinks. The plan's
       1.3 times did not reach 20 dB at the ss, 125 C, 1.62 V crossing (see
       section 3), so the boost is larger and the loop bench decides.
     - loadstep at ff_hot, 50 pF; loop at ss_cold, 10 mA, 200 pF; iq at tt
     - 216.0 mV; 72.0 degrees (63.1 at tt); 61.3 uA.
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
       kick add 2.2 uA at tt (iq bench on the working tree that became
       129268f).
     - startup at every corner (rows startup_peak and hold_release), and
       10 mismatch samples at ss_cold
     - With the replica alone the hold released at 1.24 V (ss_cold) and
       0.89 V (ff_hot). The ff_hot peak was 1.299 V, while the predicted
       ss_cold overshoot did not appear (1.209 V). Now release at
       1.543 V to 1.555 V, peak 1.231 V. Mismatch: release at 1.525 V to
       1.561 V, sigma 12.6 mV, run by ``signoff sim --samples 10`` before
       commit d7e3301.

3 Review of the changes
=======================

The start-up hold, the bias kick, the load-tracking boost and the new
compensation values were reviewed again by a reviewer who saw only the
specification, the plan and a list of the changes. The cases are given in
the following table.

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
     - A divider of 45 units of 1 kOhm in series can only place taps a whole
       unit apart, 75 mV to 86 mV of output, not 8 mV.
     - high
     - None needed. The case does not hold, because the string is 45 units
       of resistance built from 202 unit resistors. Each trim step is a
       group of 9 to 11 units in parallel, placed so that the error of each
       tap is carried into the next.
     - A scratch DC run of the divider alone at every code (``signoff sim``
       at commit ffbe671), and the startup runs at codes 0111 and 1000
     - Every code within 0.6 mV of 1.200 V + 8 mV x k at tt. Start-up at
       ss_cold peaks at 1.257 V with code 0111 and 1.137 V with code 1000.
   * - 2
     - The boost is fixed by the pass current while the constant-gm tail
       grows with temperature, so the boost's share falls when hot. At ss,
       125 C, 1.62 V and 10 mA the PSRR at 100 kHz lands near 20 dB.
     - medium
     - Boost doubled to about 6 uA at 10 mA and capped at three quarters of
       the tail, which scales with temperature. Rz lowered to 20 kOhm to
       give back the margin at 10 mA. The attempts are in the failure notes,
       section 11.
     - psrr and loop at the crossings, loop at ss_cold, 10 mA, 200 pF
     - Before: 19.19 dB. After: 20.02 dB at the crossing, 21.9 dB at
       ss_cold. Loop at 10 mA and 200 pF: 72.0 degrees at ss_cold, 63.1 at
       tt. The crossing holds its row by 0.02 dB on the schematic, so
       extraction must be watched there.

The reviewer also noted that the soft current sink of the benches lets go
below about 0.2 V rather than 0.5 V, and the bench comments were corrected.

4 Review of the first circuit
=============================

The first circuit (commit 60e9aed) was read as netlists and run beyond its
rows, with mismatch samples, more loads, and load, supply, bias and
reference events. Every locked row held on the schematic, but the cases in
the following table failed. Unless a cell names another run, the figures
come from the CI run (``.ci/run``) on a clean clone of commit 7047425, with
every block but the pass device drawn and simulated from its extracted
layout, and the samples from ``make mismatch`` on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 9
     - Start-up hangs in 2 of 30 mismatch samples at ss_cold, zero load,
       and with IBIAS doubled or VREF 10 % high. The replica's sink was a
       mirror of IBIAS and its source a unit of the constant-gm core, so
       their ratio followed neither.
     - high
     - The replica's sink is half a core unit from VBN, the same reference
       as its source, so RD rises once the replica tail carries half its
       current at any IBIAS and corner. The core starts from an always-on
       kick, not from IBIAS.
     - own rows startup_samples_time and startup_samples_peak (30 samples
       at tt and ss_cold) and startup_bias_time, startup_bias_peak and
       startup_bias_target (IBIAS 1 uA and 3 uA, VREF 0.38 V and 0.42 V,
       every corner)
     - Every sample starts: at most 12.10 us and 1.225 V over 30 samples at tt and ss_cold. Bias and reference rows: at most 12.39 us and 1.287 V, output 1.001 to 1.006 times 3 x VREF.
   * - 10
     - With IBIAS absent VOUT settled at 1.49 V to 1.90 V, and with IBIAS
       40 us late it peaked at 1.49 V to 1.97 V.
     - high
     - A third input of the hold's NAND checks IBIAS: a quarter of IBIAS
       against 1/16 of a core unit, so the hold stays asserted below about
       0.6 uA and GATE stays at VIN.
     - own rows startup_late_time, startup_late_peak and nobias_vout at
       every corner
     - IBIAS 40 us late: settled 2.98 us after it arrives at worst, peak 1.208 V. IBIAS absent: VOUT at most 0.066 V (ff_hot, pin open).
   * - 11
     - The 10 mA to 0.1 mA edge of the load step drove VOUT to 1.397 V to
       1.455 V at every corner.
     - high
     - A new leaf, ldo_slew, pulls GATE up above a window around VREF and down
       below it, with drive proportional to the error beyond the window, off
       at rest and while HOLD is asserted.
     - own rows release_peak (every corner, 50 pF and 200 pF) and release_peak_samples (30 samples at tt); loadrepeat rows
     - Release peak 1.283 V to 1.328 V: met at tt and ss_cold, missed at ff_hot (1.3275 V at 50 pF), and 1.351 V in the worst of 30 samples at tt. Both rows stand in signoff/pending. Undershoot 174.7 mV to 215.3 mV, so the 150 mV stretch row is still missed.
   * - 12
     - Margins too thin to survive extraction: 47.1 degrees at zero load
       and 200 pF, 20.02 dB at 100 kHz at ss, 125 C, 1.62 V, and 9.3 dB of
       gain margin at ss, -40 C, 1.98 V, 10 mA, 50 pF.
     - medium
     - The loop bench prints the gain margin and the peak of 1/(1+T) with
       its frequency. A sweep of Cc, Rz, Cff and the boost (cahoot-rail:
       failures, section 17) found that PSRR at 100 kHz and the gain margin
       trade through every lever, and that the boost's gm went as 1/T. The
       boost is now capped at two tail units, which scale with temperature.
       The aims of 48 degrees, 21 dB and 10 dB are not reached.
     - loop and psrr at the locked corners and crossings
     - Phase margin 46.43 degrees at ff_hot, 0 mA, 200 pF (45.88 in the worst of 30 samples); PSRR at 100 kHz 21.45 dB at ss_cold (20.50 in the worst sample). The crossings were not rerun with the slew drive attached.
   * - 13
     - Newton fails and ngspice falls back to a transient operating point
       in about 40 % of the runs.
     - medium
     - Not mended. The boost's copy device was found to be the cause: with
       it removed every operating point converged. Three changes to the
       boost that converge all cost PSRR at the hot crossing (cahoot-rail:
       failures, sections 8 and 15). Every bench prints no figure unless
       VOUT regulates.
     - pending item operating_point
     - Scratch operating points of the psrr deck at 10 mA, e622ff0: 0 of 9
       converged with the boost, 9 of 9 without it.
   * - 14
     - PSRR at 100 kHz falls to 19.2 dB at 0 mA and 1 mA at the cold and
       hot corners and turns negative above 3 MHz to 5 MHz. iq reaches
       78.6 uA at ff_hot and 81.4 uA with every trim bit high. The 0 to
       10 mA step gives 347 mV of undershoot at ff_hot.
     - low
     - None needed for the rows, which hold at 10 mA, at tt and for the
       0.1 mA to 10 mA step. The datasheet is to give these curves and
       figures with their conditions.
     - datasheet (pending item datasheet)
     - Not rerun.

5 Review of the planned slew path
=================================

The slew path that case 11 calls for was read as a plan, by hand numbers
and without simulation, before it was built. The three cases below each
gave a rule of the leaf ldo_slew. Figures come from the same runs as in
section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 15
     - A slew path fed from VOUT into GATE gets none of the Cff lead, so
       each 1 uS of idle transconductance costs about a degree of phase
       margin at zero load.
     - high
     - The output devices of ldo_slew are cut off inside the window. Their
       gates sit at the rails until FB leaves the window, set by a mirror
       ratio of 1.15 to 1.2 in each comparator.
     - own rows slew_idle_gm (every corner, 0 and 10 mA) and
       slew_idle_gm_samples (30 samples at ff_hot); loop and psrr with the
       leaf attached
     - At most 0.041 uS at the three corners. 30 samples: 0.547 uS at ff_hot, and 1.585 uS at tt in sample 17, which stands in signoff/pending.
   * - 16
     - A path that senses only the rate of VOUT opposes every intended
       rise, in start-up and in recovery.
     - high
     - Each direction compares FB with VREF, so the pull-up acts only above
       the window and the pull-down only below it. HOLD shorts both
       comparators' outputs while asserted.
     - startup, loadstep and release_peak at every corner
     - Start-up rows met at every corner with the leaf attached (at most 12.15 us and 1.232 V).
   * - 17
     - A path sized for 25 uA at 100 mV at 125 C is about 46 times stronger
       at -40 C and rings while engaged, where the gain margin is 9.3 dB.
     - medium
     - Each output copies the excess current of a comparator whose tail
       is four fifths of a reference unit, so its drive follows nUt/R and is
       limited by the tail. Each direction also locks the other out for
       about half a microsecond after it acts.
     - own rows repeat_peak, repeat_undershoot, repeat_ringing_heavy and
       repeat_ringing_light (loadrepeat at ss, -40 C, 1.98 V)
     - Peak 1.305 V, undershoot 173.1 mV, ringing 0.153 mV at 10 mA and 0.001 mV at 0.1 mA.

6 Review of the start-up hold and the slew path
===============================================

The start-up hold with three conditions and the level-triggered slew path
were described in a page and read by one more reviewer, who saw only the
specification and the plan and had no part in either. The reviewer worked
by hand numbers, with device constants assumed where the plan gives none.
The cases, and what was done with each, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 18
     - A fixed slew current with no proportional region turns the pass
       device fully off on a release at 0.1 mA, so the output would hunt
       between the window's edges.
     - high
     - The output current is the comparator's excess current times a
       mirror ratio, so it grows with the error beyond the window. Each
       direction locks the other out for about half a microsecond, and the
       pull-up senses FB through a lag-lead filter.
     - repeat_ringing_light (output at 0.1 mA from 5 us after the last of
       several edges) and release_peak
     - 0.001 mV peak-to-peak at 0.1 mA after the last edge. The release peak is still above 1.32 V at ff_hot.
   * - 19
     - Comparator offset can close the window at rest and leave one output
       on.
     - medium
     - Input pairs of 16 um2 and mirrors of 36 um2 each. The pull-up edge
       sits 10 mV to 16 mV above VREF and the pull-down edge 39 mV to
       50 mV below it.
     - the window rows of signoff/ldo_slew.toml at every corner, and
       slew_idle_gm_samples
     - Window edges from ``signoff run signoff/ldo_slew.toml``: +12.08 and
       -41.81 mV at tt, +9.82 and -39.36 mV at ss_cold, +15.53 and
       -50.47 mV at ff_hot. Idle transconductance 1.585 uS in one of 30 samples at tt (pending).
   * - 20
     - HOLD is combinational, so a glitch on RD during a load edge could
       re-assert it and turn the pass device off at 10 mA.
     - medium
     - None in the circuit. The slew outputs are driven from their own
       comparator tails, so no gate switches on a core bias line. A latch
       was not added because it gives the operating point two states.
       A re-asserted hold would show as a collapse of VOUT in the load-step
       benches.
     - loadstep and loadrepeat undershoot rows at every corner
     - No collapse seen: undershoot at most 215.3 mV on the step and 173.1 mV on repeated edges.
   * - 21
     - The VIN comparator has no hysteresis and little margin below
       1.62 V.
     - medium
     - None needed. The comparator has an rppd unit inserted on release,
       40 mV to 45 mV of hysteresis, and its static threshold is 1.50 V.
     - hold_threshold of signoff/ldo_bias.toml, hold_release
     - Release at 1.4966 V to 1.5026 V and return at 1.4566 V to
       1.4576 V (bias bench at the three corners, ``signoff run
       signoff/ldo_bias.toml``).
   * - 22
     - The hold's new branches and the slew comparators push the
       quiescent current toward 80 uA.
     - medium
     - The IBIAS check sinks 1/16 of a core unit and each slew comparator
       has a tail of four fifths of a unit.
     - iq at tt, and iq at ff_hot with mismatch samples
     - 66.15 uA at tt against 80 uA; 83.6 uA to 89.2 uA over 30 samples at ff_hot, where no row applies.
   * - 23
     - Above the Cff pole FB follows VOUT one to one, so the window is
       three times narrower at the output for fast events.
     - low
     - The pull-up senses FB through a lag-lead filter (pole 530 kHz, zero
       1.6 MHz) that takes the fast part back to a third. The pull-down
       stays unfiltered, since the undershoot forms within 70 ns.
     - release_peak, loadrepeat
     - as for case 18
   * - 24
     - The replica shows only that the core runs, not that the tail has
       headroom to serve FB at 0.40 V.
     - low
     - None needed. The replica's input device has its gate at VREF
       between the tail copy and the sink, so its tail sees the
       amplifier's headroom, and the hold also waits for VIN to pass
       1.50 V.
     - startup rows at ss_cold, with samples
     - see case 9
   * - 25
     - An always-on kick device adds a VIN-dependent current to the core.
     - low
     - None needed. The kick source feeds only the KICK node, which the
       core's sink pulls below the start-up device's threshold once the
       core runs, so no kick current reaches the core.
     - loop and psrr at every corner
     - KICK at 0.06 V at tt (scratch operating point of ldo_bias at
       e622ff0).
   * - 26
     - The IBIAS check passes 0.6 uA, while the PMOS cascode gate VCP is
       still set by IBIAS, which leaves the load devices short of
       saturation margin at ff_hot.
     - low
     - Not mended. IBIAS is specified at 2 uA, and the rows cover 1 uA to
       3 uA. Regulation below 1 uA is not claimed.
     - startup_bias_target at 1 uA and 3 uA at every corner
     - 1.001 to 1.006 at every corner, and start-up at IBIAS of 1 uA within 12.39 us.

7 Cases found in the model and the second slew pass
===================================================

These cases were found while the model was built and the slew drive was
worked a second time, by runs rather than by a reviewer. No block's role or
port changed, so no new review of the plan was held. The cases are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 27
     - A slew window referred to VREF must clear the amplifier's offset
       (up to 10 mV at FB in the drawn samples) to stay cut off at rest,
       and each millivolt of window adds several millivolts to the release
       peak.
     - medium
     - Not mended. The committed drive keeps the lower release peak, and
       both rows stand in signoff/pending (failures, section 38). A window
       referred to the regulated level of FB was not tried.
     - release_peak, release_peak_samples, slew_idle_gm_samples
     - committed drive, CI run on f0c3307: release peak 1.3275 V at ff_hot,
       1.585 uS idle in one of 30 samples at tt; the variant, drawn: 1.3255 V
       at tt and 1.3353 V at ff_hot with the idle rows met
   * - 28
     - The model's transient stopped in its first steps at 50 pF, because
       OpenVAF makes each C(bias) x dV/dt a hidden unknown that ngspice
       holds to 1 uV.
     - medium
     - The slopes of Cgs and Cgd sit on internal nodes in V/us (failures,
       section 33).
     - make longstep at 50 pF and 200 pF
     - 1000 steps at each capacitance without a stop
   * - 29
     - With design values for its slew drive, the model read the specified
       step's undershoot 65 mV low and its release peak 58 mV low, so the
       long runs were optimistic.
     - medium
     - The drive's windows, slopes, saturated currents and filter, and the
       amplifier's slew current and swing, are fitted from block runs of
       the drawn ldo_slew and ldo_ea at each corner (failures, sections 34
       to 37).
     - make modeltime at commit afee043, model bench at every corner
     - undershoot 164.4 mV against 185.2 mV, release peak 1.2873 V against
       1.2829 V, tt, 200 pF
   * - 30
     - Removing Cgd from the model moves its PSRR at 100 kHz by 1.6 dB to
       1.8 dB, not the 3.4 dB that case 4 found for the first circuit, so
       model_psrr cannot catch that slip.
     - low
     - The Cgd fault is caught by the model's own margin row at 10 mA, and
       the 2 dB test of case 4 is a listed miss.
     - fault model_cgd_removed, tests/test_model_cgd.tcl
     - margin at 10 mA of 25.4 to 30.1 degrees without Cgd, against
       at least 45

8 Case found at the crossed corners
===================================

This case was found by the crossed corners of the margin configuration,
and its figure comes from ``signoff run signoff/cahoot_rail_margin.toml`` on
the cells of commit ac18cfa. It is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 40
     - Zero-load margin below 45 degrees, slow transistors, bcs passives,
       125 C.
     - medium
     - Not mended. Three repairs redrew the mismatch samples, where the
       slew drive conducts at rest (failures, section 40).
     - phase_margin_crossed
     - 41.84 deg at 1.62 V

9 Case found away from code 0000
================================

This case concerns the trim codes that the trim procedure of the datasheet
accepts. Its figures come from ``signoff sim`` of the loop and psrr benches
with the trim bits set, on commit 42f7cc5 (cahoot-rail: datasheet, section
7). It is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - 41
     - Cff stays on the code-0000 tap while FB moves with the code.
       Phase margin falls at downward codes and PSRR at upward codes.
     - medium
     - Not mended. A Cff that follows the code is the repair to try
       (failures, section 42).
     - trim_code_rows in signoff/pending, signoff sim with the trim bits set
     - 44.53 deg at ff_hot, code 1000, and 18.87 dB at 100 kHz at ss, 125 C,
       1.62 V, code 0111
