* slewidle.sp  idle transconductance of the slew drive into GATE

* ---- conditions -------------------------------------------------------------
.param iload=0 cload=50p

* ---- sources ----------------------------------------------------------------
VIN VIN 0 {vdd}
VREF0 VREF0 0 0.4
RREF VREF0 VREF 20k
IBIAS VIN IBIAS 2u
RBIAS VIN IBIAS 10Meg
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* ---- leaves wired as in cahoot_rail, slew drive probed ----------------------
XBIAS VIN 0 IBIAS VREF VBP VBN VCN VCP HOLD ldo_bias
XEA VIN 0 FB VREF GATE VBP VBN VCN VCP HOLD ldo_ea
XPASS VIN 0 GATE VOUT ldo_pass
XMILLER GATE VOUT 0 ldo_miller
XFF VOUT FFN ldo_feedforward
XDIV VIN 0 VOUT VBP TRIM3 TRIM2 TRIM1 TRIM0 FB FFN ldo_divider
* The test voltage reaches the slew drive alone, and its output current is
* read in VSENSE. The rest of the loop sees only that current, which is the
* quantity measured, so the closed loop sets the operating point as in use.
VTEST FB SLEWIN DC 0 AC 1
VSENSE GATE SLEWOUT DC 0
XSLEW VIN 0 SLEWIN VREF SLEWOUT VBP VBN HOLD ldo_slew

* ---- load -------------------------------------------------------------------
* The sink lets go below about 0.2 V. An ideal sink pulls VOUT far below VSS during
* the transient that stands in for a failed operating point, which then fails.
BLOAD VOUT 0 I={iload}*tanh(max(v(VOUT), 0)/0.1)
CLOAD VOUT 0 {cload}

.control
save v(VOUT) v(FB) v(VREF) i(VSENSE)
op
let vout_v = v(VOUT)
let fb_offset_mv = (v(FB) - v(VREF))*1e3

* no figures unless the operating point regulates
if vout_v < 1.0 or vout_v > 1.4
  echo "slewidle: the operating point does not regulate"
  print vout_v
else
  print vout_v fb_offset_mv
  * Both frequencies in one run, since each AC run solves the operating
  * point again. ngspice gives a single point for lin 2, so the run takes
  * 1 kHz, 500.5 kHz and 1 MHz.
  ac lin 3 1k 1meg
  let sense = abs(i(VSENSE))*1e6
  let idle_gm_us = sense[0]
  let idle_gm_1meg_us = sense[2]
  print idle_gm_us idle_gm_1meg_us
end
.endc
.end
