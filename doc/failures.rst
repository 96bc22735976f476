======================
cahoot-rail: failures
======================

Each design failure met while building the regulator is kept here with its
cause and fix. Figures name the run that gave them.

1 Bias current four times too high
==================================

The first constant-gm reference used a 10 kOhm rppd resistor and gave about
10 uA a branch at tt, four times the intended 2.5 uA, so the amplifier alone
would have used most of the quiescent budget. In a beta multiplier the branch
current goes as 1/R squared, so the resistor was lengthened to 100 um at 1 um
width (about 26 kOhm), which brought the branch to 2.5 uA. Seen in scratch
operating points at tt with a stub divider.

2 PSRR at 100 kHz below 20 dB at ss_cold
========================================

With a fixed amplifier current the first cut gave 19.6 dB at 100 kHz and
10 mA at ss_cold (21.6 dB at tt, 23.0 dB at ff_hot), in `signoff sim` of the
psrr bench. At 100 kHz the amplifier must drive the Miller capacitance so that
GATE follows VIN, so the rejection goes as gm1 / (2 pi f (Cc + Cgd)), and at
ss_cold the wcs rppd lowers gm while the wcs MIM raises Cc. Trading Cc or the
pair's gm against phase margin was tried first: Cc of 1.25 pF with Rz of
30 kOhm reached 21.2 dB but cut the margin to 41 degrees, and a pair twice as
wide cut it to 37 degrees.

The fix is the load-tracking boost held back in the plan. A 0.75 um copy of
the pass device adds up to 3 uA to the tail at 10 mA and nothing at zero load,
where the margin is tightest. The psrr bench then gave 21.2 dB at ss_cold,
22.8 dB at tt and 23.9 dB at ff_hot.

3 Unlimited boost lost the operating point
==========================================

The first boost device had no current limit. While ngspice searched for the
operating point with GATE near 0 V it drew over 100 uA into the tail, which
swamped both fold sinks and left the mirror load without current, and the
operating point failed at tt ("timestep too small" in the transient
fallback). In silicon the same state can appear during a load transient. Two
tail units in series now cap the boost at half the tail current.

4 Phase margin thin at zero load with 200 pF
============================================

With Cff at 15 pF and Rz at 20 kOhm the loop bench gave 46.8 degrees at tt,
0 mA and 200 pF, against the 50 degree design target. A sweep of Cff at
8.4, 11.4, 15, 19.8 and 25 pF showed the worst case moving between 0 mA and
0.1 mA with 200 pF, with its best at 11.4 pF. Rz at 24 kOhm then gave a
minimum of 48.3 degrees over all corners and loads (ff_hot, 0 mA, 200 pF),
while 30 kOhm left only 51 degrees at 10 mA with a 13 MHz crossover.
