* ---------------------------------------------------------------------------
* ldo_miller.spice  Miller compensation, Cc with series Rz
* ---------------------------------------------------------------------------

.subckt ldo_miller GATE VOUT VSS
* Rz 20 kOhm; 24 kOhm left 52 degrees at 10 mA with the 6 uA boost
XRZ GATE MID VSS rppd w=0.5u l=38u b=0

* Cc 1.5 pF, bottom plates on VOUT; the pass Cgd adds about 0.9 pF.
* Four equal units of 15.8 um make the 31.6 um square, because the kit's
* Magic generator draws no MIM side above 30 um.
XCC1 MID VOUT cap_cmim w=15.8u l=15.8u
XCC2 MID VOUT cap_cmim w=15.8u l=15.8u
XCC3 MID VOUT cap_cmim w=15.8u l=15.8u
XCC4 MID VOUT cap_cmim w=15.8u l=15.8u
.ends ldo_miller
