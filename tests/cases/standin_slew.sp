* ---------------------------------------------------------------------------
* standin_slew.sp  slew drive of known window and transconductance
* ---------------------------------------------------------------------------

.subckt ldo_slew VIN VSS FB VREF GATE VBP VBN HOLD
* pull-up into GATE above VREF + {up}, pull-down below VREF - {down}
BUP VIN GATE I={gup}*max(V(FB) - V(VREF) - {up}, 0)
BDOWN GATE VSS I={gdown}*max(V(VREF) - V(FB) - {down}, 0)

* ---- pin loads --------------------------------------------------------------
RFB FB VSS 10Meg
RVREF VREF VSS 10Meg
RVBP VBP VIN 10Meg
RVBN VBN VSS 10Meg
RHOLD HOLD VSS 10Meg
.ends ldo_slew

* ---- kit devices ------------------------------------------------------------
* The bench's bias diodes as plain resistors
.subckt sg13_hv_pmos D G S B w=1u l=1u ng=1
RDS D S 100k
.ends sg13_hv_pmos

.subckt sg13_hv_nmos D G S B w=1u l=1u ng=1
RDS D S 100k
.ends sg13_hv_nmos
