* ---------------------------------------------------------------------------
* standin_ea.sp  amplifier of known transconductance and output resistance
* ---------------------------------------------------------------------------

.subckt ldo_ea VIN VSS INP INN OUT VBP VBN VCN VCP HOLD
* output current into OUT rises with INP, as in the folded cascode
GM VSS OUT INP INN {gm}
ROUT OUT VSS {rout}
COUT OUT VSS {cout}

* ---- bias and hold pin loads ------------------------------------------------
RVBP VBP VIN 10Meg
RVBN VBN VSS 10Meg
RVCN VCN VSS 10Meg
RVCP VCP VIN 10Meg
RHOLD HOLD VIN 10Meg
.ends ldo_ea

* ---- kit devices ------------------------------------------------------------
* The bench's bias diodes and pass device as plain resistors. The gate is
* left open, so the pass device adds no load to OUT.
.subckt sg13_hv_pmos D G S B w=1u l=1u ng=1
RDS D S 100k
.ends sg13_hv_pmos

.subckt sg13_hv_nmos D G S B w=1u l=1u ng=1
RDS D S 100k
.ends sg13_hv_nmos
