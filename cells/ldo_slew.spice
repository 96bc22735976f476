* ---------------------------------------------------------------------------
* ldo_slew.spice  GATE slew drive outside a window around target
* ---------------------------------------------------------------------------

.subckt ldo_slew VIN VSS FB VREF GATE VBP VBN HOLD

* ---- lag-lead input filter --------------------------------------------------
* Cff lifts FB to the full VOUT swing above 1.4 MHz. The filter takes the
* pull-up sense back to about a third of it there (pole 530 kHz, zero
* 1.6 MHz), so the pull-up can have three times the gain at the slewing time
* scale without closing a second loop around the amplifier's crossover.
* The series leg is rhigh and the shunt leg rppd on purpose. rhigh falls by
* 20 % at 125 C, which lifts the high-frequency share to 0.39 where the
* window is widest, and drops it to 0.30 at -40 C where the gain is highest.
* 200 kOhm series, gate load only
XRF1 FB FILTERED VSS rhigh w=0.5u l=68u b=0
* 100 kOhm shunt leg, with 1 pF for the zero at 1.6 MHz
XRF3 FILTERED FILTERCAP VSS rppd w=0.5u l=192u b=0
XCF FILTERCAP VSS cap_cmim w=26u l=26u

* ---- pull-up comparison -----------------------------------------------------
* 2 uA tail, four fifths of a reference unit
XMTU UPTAIL VBP VIN VIN sg13_hv_pmos w=8u l=1u ng=1
* weak inversion, 16 um2 each for 1.6 mV of pair offset at one sigma
XMFU UPSENSE FILTERED UPTAIL UPTAIL sg13_hv_pmos w=8u l=2u ng=1
XMRU UPCOMPARE VREF UPTAIL UPTAIL sg13_hv_pmos w=8u l=2u ng=1
* 36 um2 each, so the window edge moves by about 1 mV at one sigma
XMFD UPSENSE UPSENSE VSS VSS sg13_hv_nmos w=6u l=6u ng=1
* 1.1 times the sense diode sets the window, 7 mV at ss_cold, 10 mV at tt
* and 14 mV at ff_hot with the bleed below, since it scales with n Ut
XMFC UPCOMPARE UPSENSE VSS VSS sg13_hv_nmos w=6.6u l=6u ng=1
* takes the excess of the reference side, zero until FB leaves the window
XMED UPCOMPARE UPCOMPARE VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
* twice the excess into the PMOS diode
XMEC UPGATE UPCOMPARE VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* ---- pull-up output ---------------------------------------------------------
* short, so UPGATE turns on and off within a few ns
XMPD UPGATE UPGATE VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
* 16 times the diode, 32 times the excess, about 380 uS from FB at low
* frequency and at most 30 uA. Twice this rang at 8 MHz to 10 MHz with 200 pF
* while engaged on the release ramp.
XMPO GATE UPGATE VIN VIN sg13_hv_pmos w=16u l=0.5u ng=1
* 64 nA at tt holds UPGATE at VIN until the excess passes it, so the
* mirrored subthreshold current of XMED cannot reach GATE at 125 C
XMPB UPGATE VBP VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1

* ---- pull-down comparison ---------------------------------------------------
* FB unfiltered, since the undershoot forms within 70 ns of the step
* 2 uA tail, four fifths of a reference unit
XMTD DOWNTAIL VBP VIN VIN sg13_hv_pmos w=8u l=1u ng=1
* 9 um2 a side, small on FB so the mux pole stays above 80 MHz. The FB side
* is split in two halves, one for the pull-down and one for the sign below.
XMFB DOWN FB DOWNTAIL DOWNTAIL sg13_hv_pmos w=3u l=1.5u ng=1
XMFS SIGN FB DOWNTAIL DOWNTAIL sg13_hv_pmos w=3u l=1.5u ng=1
XMRB DOWNREF VREF DOWNTAIL DOWNTAIL sg13_hv_pmos w=6u l=1.5u ng=1
* 9 um2, moderate inversion
XMRD DOWNREF DOWNREF VSS VSS sg13_hv_nmos w=3u l=3u ng=1
* 1.1 times half the reference side, 12 mV at ss_cold, 15 mV at tt and 20 mV
* at ff_hot with the bleed below
XMRC DOWN DOWNREF VSS VSS sg13_hv_nmos w=1.65u l=3u ng=1
* takes the excess of the FB side
XMDD DOWN DOWN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
* 50 nA at tt holds DOWN low until the excess passes it
XMDB DOWN VBN VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1

* ---- pull-down output -------------------------------------------------------
* six times the excess, at most 3 uA
XMDO GATE DOWN VSS VSS sg13_hv_nmos w=3u l=1u ng=1

* ---- sign of the error ------------------------------------------------------
* The input filter holds the pull-up sense high for a few hundred ns after FB
* has fallen. SIGN rises as soon as the unfiltered FB is below VREF and
* shorts the pull-up excess, so the pull-up never acts below target.
* exactly half the reference side against half the FB side
XMSC SIGN DOWNREF VSS VSS sg13_hv_nmos w=1.5u l=3u ng=1
* minimum clamp on UPCOMPARE
XMCX UPCOMPARE SIGN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* ---- start-up hold ----------------------------------------------------------
* HOLD is at VIN while asserted, so both minimum devices short the excess
XMHU UPCOMPARE HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMHD DOWN HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* ---- lockout ----------------------------------------------------------------
* Each direction blocks the other for under a microsecond after it acts.
* The two paths together otherwise pass the error back and forth as a relay
* and ring at 10 MHz to 20 MHz after a large load edge.
* a copy of the pull-up diode charges LOCKDOWN once the pull-up passes 3 uA
XMSU LOCKDOWN UPGATE VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
* 170 nA of leak at tt, 0.7 us from VIN to the clamp threshold
XMKD LOCKDOWN VBN VSS VSS sg13_hv_nmos w=0.5u l=12u ng=1
* 100 fF sets the hold time with the leak
XCKD LOCKDOWN VSS cap_cmim w=8u l=8u
* minimum clamp on DOWN
XMLD DOWN LOCKDOWN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* a copy of the pull-down diode discharges LOCKUP once the pull-down passes
* about 1 uA
XMSD LOCKUP DOWN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
* 160 nA of leak back to VIN at tt, under a microsecond to release
XMKU LOCKUP VBP VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
XCKU LOCKUP VIN cap_cmim w=8u l=8u
* minimum clamp on UPGATE
XMLU UPGATE LOCKUP VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
.ends ldo_slew
