* ---------------------------------------------------------------------------
* ldo_miller.spice  Miller compensation, Cc with series Rz
* ---------------------------------------------------------------------------

.subckt ldo_miller GATE VOUT VSS
* Rz 20 kOhm; 24 kOhm left 52 degrees at 10 mA with the 6 uA boost
XRZ GATE MID VSS rppd w=0.5u l=38u b=0
* Cc 1.5 pF, bottom plate on VOUT; the pass Cgd adds about 0.9 pF
XCC MID VOUT cap_cmim w=31.6u l=31.6u
* estimated wire load between Rz and Cc
XCW1 MID VSS cparasitic c=10f
.ends ldo_miller
