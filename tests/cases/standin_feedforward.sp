* ---------------------------------------------------------------------------
* standin_feedforward.sp  feedforward block and kit MIM of known value
* ---------------------------------------------------------------------------

.subckt ldo_feedforward VOUT FFN
CFF FFN VOUT {cff}
CFFN FFN 0 {cffn}
COUT VOUT 0 70f
.ends ldo_feedforward

* ---- kit device -------------------------------------------------------------
* 1.5 fF/um2, so the reference is 11.3535 pF
.subckt cap_cmim PLUS MINUS w=1u l=1u
CPLATE PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
