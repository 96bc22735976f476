* miller.sp  Cc and Rz of the Miller block at 1 MHz

* ---- sources ----------------------------------------------------------------
* GATE sits about 0.9 V below VIN in use, and VOUT is an AC ground. The
* drive's 1 kOhm does not enter, because v(GATE) is taken at the block.
VGATE DRIVE 0 DC {vdd - 0.9} AC 1
RGATE DRIVE GATE 1k
VSENSE VOUT 0 DC 1.2
VSENSEREF REFOUT 0 DC 1.2

* ---- block ------------------------------------------------------------------
XDUT GATE VOUT 0 ldo_miller

* ---- reference --------------------------------------------------------------
* The kit's devices at the schematic's sizes, at the same corner
XRZ GATE REFMID 0 rppd w=0.5u l=38u b=0
XCC1 REFMID REFOUT cap_cmim w=15.8u l=15.8u
XCC2 REFMID REFOUT cap_cmim w=15.8u l=15.8u
XCC3 REFMID REFOUT cap_cmim w=15.8u l=15.8u
XCC4 REFMID REFOUT cap_cmim w=15.8u l=15.8u

.control
ac lin 1 1meg 1meg

* Z = Rz + 1/(j w Cc) from GATE to VOUT. The current is taken at the VOUT
* end, so GATE's own capacitance to VSS does not enter.
let omega = 2*pi*real(frequency)
let z = v(GATE)/i(VSENSE)
let zref = v(GATE)/i(VSENSEREF)
let rz_kohm = real(z)/1e3
let cc_pf = -1e12/(omega*imag(z))
let rz_error_pct = 100*(real(z)/real(zref) - 1)
let cc_error_pct = 100*(imag(zref)/imag(z) - 1)
print rz_kohm cc_pf rz_error_pct cc_error_pct
.endc
.end
