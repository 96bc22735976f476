* slewidle_known.sp  slew drive of known transconductance, for the idle bench

* ---- regulated output and its tap -------------------------------------------
VIN VIN 0 1.8
VREF VREF 0 0.4
VOUT VOUT 0 {vout}
RUP VOUT FB 20k
RDOWN FB 0 10k

* ---- probe, as in the bench -------------------------------------------------
VTEST FB SLEWIN DC 0 AC 1
VSENSE GATE SLEWOUT DC 0
VGATE GATE 0 1.4

* ---- slew drive -------------------------------------------------------------
* GM from SLEWIN against VREF into SLEWOUT, and CFEED across, so the 1 MHz
* figure is the magnitude of GM + j w CFEED
GSLEW SLEWOUT 0 SLEWIN VREF {gm}
CFEED SLEWIN SLEWOUT {cfeed}
