* feedforward.sp  Cff of the feedforward block at 1 MHz

* ---- sources ----------------------------------------------------------------
* FFN sits at the 0.40 V tap and VOUT is an AC ground. The drive's 1 kOhm
* does not enter, because v(FFN) is taken at the block. The block has no
* supply pin, and VIN is kept because every deck takes the corner's supply.
VIN VIN 0 {vdd}
VFFN DRIVE 0 DC 0.4 AC 1
RFFN DRIVE FFN 1k
VSENSE VOUT 0 DC 1.2
VSENSEREF REFOUT 0 DC 1.2

* ---- block ------------------------------------------------------------------
XDUT VOUT FFN ldo_feedforward

* ---- reference --------------------------------------------------------------
* The kit's devices at the schematic's sizes, at the same corner
XCF1 FFN REFOUT cap_cmim w=29u l=29u
XCF2 FFN REFOUT cap_cmim w=29u l=29u
XCF3 FFN REFOUT cap_cmim w=29u l=29u
XCF4 FFN REFOUT cap_cmim w=29u l=29u
XCF5 FFN REFOUT cap_cmim w=29u l=29u
XCF6 FFN REFOUT cap_cmim w=29u l=29u
XCF7 FFN REFOUT cap_cmim w=29u l=29u
XCF8 FFN REFOUT cap_cmim w=29u l=29u
XCF9 FFN REFOUT cap_cmim w=29u l=29u

.control
ac lin 1 1meg 1meg

* The current is taken at the VOUT end, so FFN's own capacitance to the
* substrate does not enter.
let omega = 2*pi*real(frequency)
let cff_pf = 1e12*imag(i(VSENSE)/v(FFN))/omega
let cff_error_pct = 100*(imag(i(VSENSE))/imag(i(VSENSEREF)) - 1)
print cff_pf cff_error_pct
.endc
.end
