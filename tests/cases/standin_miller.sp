* ---------------------------------------------------------------------------
* standin_miller.sp  Miller block and kit devices of known value
* ---------------------------------------------------------------------------

.subckt ldo_miller GATE VOUT VSS
RZ GATE MID {rz}
CC MID VOUT {cc}
CMID MID VSS {cmid}
CGATE GATE VSS {cgate}
COUT VOUT VSS 50f
.ends ldo_miller

* ---- kit devices ------------------------------------------------------------
* 263.16 Ohm a square and 1.5 fF/um2, so the reference is 20 kOhm and 1.4977 pF
.subckt rppd PLUS MINUS BULK w=1u l=1u b=0
RBODY PLUS MINUS {263.1579*l/w}
.ends rppd

.subckt cap_cmim PLUS MINUS w=1u l=1u
CPLATE PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
