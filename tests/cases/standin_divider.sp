* ---------------------------------------------------------------------------
* standin_divider.sp  known tap error, code read back from the pins
* ---------------------------------------------------------------------------

.subckt ldo_divider VIN VSS VOUT VBP TRIM3 TRIM2 TRIM1 TRIM0 FB FFN

* ---- code from the pins, two's complement ----------------------------------
BCODE CODE VSS V = -8*u(v(TRIM3) - 0.6) + 4*u(v(TRIM2) - 0.6)
+ + 2*u(v(TRIM1) - 0.6) + u(v(TRIM0) - 0.6)
RCODE CODE VSS 1Meg

* ---- tap ---------------------------------------------------------------------
* FB puts the loop's output at 1.200 V + 8 mV x code + ERROR
BFB FB VSS V = v(VOUT)*0.4/(1.2 + 0.008*v(CODE) + {error})

* ---- pin, bias and rail loads ------------------------------------------------
RT3 TRIM3 VSS 1Meg
RT2 TRIM2 VSS 1Meg
RT1 TRIM1 VSS 1Meg
RT0 TRIM0 VSS 1Meg
RVBP VBP VSS 10Meg
RVOUT VOUT VSS {rstring}
RFFN FFN VSS 1Meg
RVIN VIN VSS 1Meg
.ends ldo_divider

* The bench's own PMOS bias and load, as plain resistors
.subckt sg13_hv_pmos D G S B w=1u l=1u ng=1
RDS D S 100k
RG G S 1G
.ends sg13_hv_pmos
