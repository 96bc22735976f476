* ---------------------------------------------------------------------------
* model_standin_cells.sp  blocks of known small-signal values
* ---------------------------------------------------------------------------

* ---- pass device ------------------------------------------------------------
.subckt ldo_pass VIN VSS GATE VOUT
GM   VIN   VOUT  VIN  GATE  {gm_pass}
RDS  VIN   VOUT  {1/gds_pass}
CGS  VIN   GATE  {cgs}
CGD  GATE  VOUT  {cgd}
CDB  VOUT  VIN   {cdb}
CW   GATE  VSS   {c_wire}
.ends ldo_pass

* ---- error amplifier ----------------------------------------------------------
* one pole at f_amp between the input and the output current
.subckt ldo_ea VIN VSS INP INN OUT VBP VBN VCN VCP HOLD
GIN  VSS   POLE  INP  INN  1
RPOLE POLE VSS   1
CPOLE POLE VSS   {1/(2*3.141592653589793*f_amp)}
GOUT VSS   OUT   POLE VSS  {gm_amp}
RUP  OUT   VIN   {1/g_up}
RDN  OUT   VSS   {1/g_down}
CUP  OUT   VIN   {c_up}
CDN  OUT   VSS   {c_down}
CIN  INP   VSS   {c_in}
.ends ldo_ea

.subckt ldo_bias VIN VSS IBIAS VREF VBP VBN VCN VCP HOLD
RIB  IBIAS VSS   100k
RBP  VBP   VIN   1Meg
RBN  VBN   VSS   1Meg
RCN  VCN   VSS   1Meg
RCP  VCP   VIN   1Meg
RHD  HOLD  VSS   1Meg
RQ   VIN   VSS   {r_supply}
.ends ldo_bias

.subckt ldo_slew VIN VSS FB VREF GATE VBP VBN HOLD
ROFF FB    VSS   1e15
.ends ldo_slew

* ---- passives -----------------------------------------------------------------
.subckt ldo_miller GATE VOUT VSS
RZ   GATE  MID   {rz}
CC   MID   VOUT  {cc}
CMG  GATE  VSS   {c_miller_gate}
CMO  VOUT  VSS   {c_miller_out}
.ends ldo_miller

.subckt ldo_feedforward VOUT FFN
CFF  VOUT  FFN   {cff}
CFO  VOUT  0     {c_ff_out}
.ends ldo_feedforward

.subckt ldo_divider VIN VSS VOUT VBP TRIM3 TRIM2 TRIM1 TRIM0 FB FFN
RUP  VOUT  FFN   {r_upper}
RLO  FFN   VSS   {r_lower}
RMUX FFN   FB    {r_mux}
CTAP FFN   VSS   {c_tap}
RLS  VIN   VSS   {r_shifter}
.ends ldo_divider

* input device that loads FB in the bench
.subckt sg13_hv_pmos D G S B w=1u l=1u ng=1
CG   G     S     1f
.ends sg13_hv_pmos
