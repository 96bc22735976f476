* ---------------------------------------------------------------------------
* layout_units.spice  devices for the layout scripts' schematic reader
* ---------------------------------------------------------------------------

.subckt units GATE VOUT VSS
XRZ GATE MID VSS rppd w=0.5u l=38u b=0
* a comment naming cap_cmim w=1u l=1u is no device
XC1 MID VOUT cap_cmim w=15.8u l=15.8u
XC2 MID VOUT cap_cmim w=15.8u l=15.8u
.ends units

.subckt uneven A B
XC1 A B cap_cmim w=15.8u l=15.8u
XC2 A B cap_cmim w=15.8u l=16u
.ends uneven

.subckt multiplied A B
XC1 A B cap_cmim w=15.8u l=15.8u m=2
.ends multiplied

.subckt garbled A B
XC1 A B cap_cmim w=15.8u l=fifteen
.ends garbled
