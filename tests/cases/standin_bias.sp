* ---------------------------------------------------------------------------
* standin_bias.sp  known hold threshold and bias levels
* ---------------------------------------------------------------------------

.subckt ldo_bias VIN VSS IBIAS VREF VBP VBN VCN VCP HOLD

* ---- hold -------------------------------------------------------------------
* OK rises once VIN passes THRESHOLD and falls again HYSTERESIS lower. The
* steep tanh puts each edge within 1 mV of its level.
BOK OK VSS V = 0.5*(1 + tanh(1e4*(v(VIN) - {threshold} + {hysteresis}*v(OK))))
BHOLD HOLD VSS V = v(VIN)*(1 - v(OK))

* ---- bias lines -------------------------------------------------------------
VVBN VBN VSS {vbn}
VVCN VCN VSS {vcn}
VVBP VIN VBP {vsg}
VVCP VIN VCP 0.9

* ---- pin loads --------------------------------------------------------------
RIBIAS IBIAS VSS 100k
RVREF VREF VSS 1G
.ends ldo_bias

* ---- bench devices ----------------------------------------------------------
* Current of W/L x K per volt of gate drive, flat once the drain has 0.2 V,
* so the bench's sink and tail carry known currents
.subckt sg13_hv_nmos D G S B w=1u l=1u ng=1
BDS D S I = {{kn}*w/l}*max(v(G,S), 0)*tanh(v(D,S)/0.02)
.ends sg13_hv_nmos

.subckt sg13_hv_pmos D G S B w=1u l=1u ng=1
BSD S D I = {{kp}*w/l}*max(v(S,G), 0)*tanh(v(S,D)/0.02)
.ends sg13_hv_pmos
