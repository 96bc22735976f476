* ---------------------------------------------------------------------------
* standin_loadstep.sp  known load-step output and gate pull-down
* ---------------------------------------------------------------------------

* ---- regulator --------------------------------------------------------------
.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0
VDRIVE VOUT VSS PWL(0 {light} 20u {light} 21u {low} {rise_end} {heavy} 40u {heavy}
+ 41u {high} {fall_end} {light} 60u {light})
RIBIAS IBIAS VSS 100k
.ends cahoot_rail

* ---- side copy --------------------------------------------------------------
.subckt ldo_bias VIN VSS IBIAS VREF VBP VBN VCN VCP HOLD
RIBIAS IBIAS VSS 100k
RVBP   VBP   VSS 1Meg
RVBN   VBN   VSS 1Meg
RVCN   VCN   VSS 1Meg
RVCP   VCP   VSS 1Meg
RHOLD  HOLD  VSS 1Meg
.ends ldo_bias

* The pull-down flows only while INP is below INN, so a side copy driven
* with the wrong polarity reads near zero.
.subckt ldo_ea VIN VSS INP INN OUT VBP VBN VCN VCP HOLD
BPULL OUT VSS I={pulldown}*0.5*(1 + tanh((v(INN) - v(INP))/0.01))
.ends ldo_ea
