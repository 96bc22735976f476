=======================
cahoot-rail: mismatch
=======================

Each bench was run once with 30 mismatch samples at its worst load and
capacitance, at tt and at its worst locked corner, by ``make mismatch`` on
commit 3322ad0 (every block but the pass device drawn and extracted). The
samples are drawn by ``signoff sim --samples 30`` with its fixed seeds, and
``scripts/mismatch_table.tcl`` reduces the figures that each run's log
prints. Sigma is the population standard deviation of the 30 samples.

1 Results
=========

The figures that rows judge are given in the following table. A row that
keeps samples = 30 in signoff/cahoot_rail.toml is named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 12 9 16 17 8 8 8 8 14

   * - Bench
     - Corner
     - Conditions
     - Figure
     - Min
     - Mean
     - Sigma
     - Max
     - Own row with samples
   * - loop
     - tt
     - 0 mA, 200 pF
     - phase margin (deg)
     - 46.58
     - 47.45
     - 0.44
     - 48.38
     - phase_margin_samples
   * - loop
     - ff_hot
     - 0 mA, 200 pF
     - phase margin (deg)
     - 45.88
     - 46.42
     - 0.30
     - 47.05
     - phase_margin_samples
   * - loop
     - tt
     - 0 mA, 200 pF
     - gain margin (dB)
     - 38.83
     - 39.60
     - 0.31
     - 40.13
     -
   * - loop
     - ff_hot
     - 0 mA, 200 pF
     - peak of 1/(1+T) (dB)
     - 3.09
     - 3.16
     - 0.03
     - 3.21
     -
   * - psrr
     - tt
     - 10 mA, 200 pF
     - PSRR at 100 kHz (dB)
     - 22.73
     - 23.41
     - 0.38
     - 24.23
     -
   * - psrr
     - ss_cold
     - 10 mA, 200 pF
     - PSRR at 100 kHz (dB)
     - 20.50
     - 21.63
     - 1.04
     - 26.02
     - psrr_100k_samples
   * - psrr
     - ss_cold
     - 10 mA, 200 pF
     - PSRR at DC (dB)
     - 52.45
     - 59.88
     - 4.02
     - 71.96
     -
   * - loadstep
     - tt
     - 200 pF
     - undershoot (mV)
     - 167.2
     - 185.8
     - 7.1
     - 197.4
     -
   * - loadstep
     - ff_hot
     - 200 pF
     - undershoot (mV)
     - 195.6
     - 211.5
     - 6.8
     - 223.2
     -
   * - loadstep
     - tt
     - 200 pF
     - settling (us)
     - 1.49
     - 1.96
     - 0.33
     - 2.54
     -
   * - loadstep
     - tt
     - 200 pF
     - release peak (V)
     - 1.275
     - 1.305
     - 0.021
     - 1.351
     - release_peak_samples (not met)
   * - loadstep
     - ff_hot
     - 200 pF
     - release peak (V)
     - 1.289
     - 1.315
     - 0.015
     - 1.337
     -
   * - dropout
     - ss_cold
     - 1.62 V, 10 mA against 1.80 V, 1 mA
     - drop (mV)
     - -0.48
     - 1.30
     - 1.04
     - 4.30
     -
   * - iq
     - tt
     - 0 mA
     - quiescent current (uA)
     - 63.63
     - 66.13
     - 1.50
     - 68.80
     -
   * - iq
     - ff_hot
     - 0 mA
     - quiescent current (uA), no row
     - 83.63
     - 86.43
     - 1.64
     - 89.16
     -
   * - regulation
     - tt
     - 1.62 V, 10 mA
     - untrimmed output (V)
     - 1.189
     - 1.201
     - 0.007
     - 1.216
     -
   * - regulation
     - ff_hot
     - 1.62 V, 10 mA
     - untrimmed output (V)
     - 1.189
     - 1.201
     - 0.007
     - 1.217
     -
   * - regulation
     - ff_hot
     - 1.62 V, 10 mA
     - amplifier gain (dB)
     - 53.24
     - 58.30
     - 2.37
     - 63.52
     -
   * - startup
     - tt
     - 0 mA, 50 pF
     - start-up time (us)
     - 9.96
     - 10.12
     - 0.15
     - 10.39
     - startup_samples_time
   * - startup
     - tt
     - 0 mA, 50 pF
     - start-up peak (V)
     - 1.189
     - 1.203
     - 0.009
     - 1.225
     - startup_samples_peak
   * - startup
     - tt
     - 0 mA, 50 pF
     - VIN at the hold's release (V)
     - 1.547
     - 1.561
     - 0.008
     - 1.575
     -

The trim rows run 30 samples at tt in every signoff run, and their figures
are in the README's results table. The start-up rows at ss_cold and the
idle transconductance of the slew drive keep their samples in every signoff
run. In the CI run on a clean clone of commit 7047425, start-up at ss_cold
took at most 12.10 us over 30 samples, and the idle transconductance reached
0.547 uS at ff_hot. ``signoff sim signoff/cahoot_rail.toml slewidle
--corner tt --samples 30`` on the same cells gave 1.585 uS in sample 17 at
0 mA, above the 1 uS of the row, so that row now also runs at tt and stands
in signoff/pending.

2 Rows kept with samples
========================

A row keeps samples = 30 where a sample failed or where the spread between
the mean and the worst sample took more than a third of the margin between
the mean and the limit. The phase margin at zero load and 200 pF (0.9 degree
of a 2.5 degree margin at tt), PSRR at 100 kHz at ss_cold (1.1 dB of
1.6 dB), the release peak (failed at tt, whose samples run in CI) and the
idle transconductance of the slew drive (failed at tt) meet that test, and
start-up keeps its samples from design review case 9. The untrimmed output moves by up to 16 mV,
which the trim rows already cover with samples.

3 Not run
=========

The nobias and loadrepeat benches were not run with mismatch samples, and
start-up at ss_cold and the idle slew transconductance at ff_hot were taken
from their own rows rather than from ``make mismatch``, whose run was stopped
after start-up at tt to leave the machine to CI.
