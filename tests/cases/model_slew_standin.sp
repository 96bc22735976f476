* ---------------------------------------------------------------------------
* model_slew_standin.sp  slew drive and amplifier of known large signal
* ---------------------------------------------------------------------------

.subckt ldo_bias VIN VSS IBIAS VREF VBP VBN VCN VCP HOLD
RIB  IBIAS VSS   100k
RBP  VBP   VIN   1Meg
RBN  VBN   VSS   1Meg
RCN  VCN   VSS   1Meg
RCP  VCP   VIN   1Meg
RHD  HOLD  VSS   1Meg
.ends ldo_bias

* ---- slew drive -------------------------------------------------------------
* lag-lead filter of 300 kOhm and 1 pF on the pull-up sense, with a share of
* one third above its zero, then a tanh-limited drive beyond each window,
* two equal output poles for the pull-up and one for the pull-down
.subckt ldo_slew VIN VSS FB VREF GATE VBP VBN HOLD
RF1  FB    FILT  200k
RF2  FILT  FCAP  100k
CF   FCAP  VSS   1p
BUP  UPN   VSS   V={up_sign*up_max*tanh(up_gain*max(v(FILT)-v(VREF)-up_window, 0)/up_max)}
RUP  UPN   UPM   1k
CUM  UPM   VSS   {1/(2*3.141592653589793*1k*up_pole)}
EUP  UPB   VSS   UPM   VSS   1
RUB  UPB   UPP   1k
CUP  UPP   VSS   {1/(2*3.141592653589793*1k*up_pole)}
GUP  VIN   GATE  UPP   VSS   1
BDN  DNN   VSS   V={down_max*tanh(down_gain*max(v(VREF)-v(FB)-down_window, 0)/down_max)}
RDN  DNN   DNP   1k
CDN  DNP   VSS   {1/(2*3.141592653589793*1k*down_pole)}
GDN  GATE  VSS   DNP   VSS   1
.ends ldo_slew

* ---- amplifier --------------------------------------------------------------
* slew current i_slew, which falls to half at head_up from VIN and at
* head_down from VSS
.subckt ldo_ea VIN VSS INP INN OUT VBP VBN VCN VCP HOLD
BOUT VSS   OUT   I={i_slew*tanh(600u*v(INP,INN)/i_slew)*(v(INP,INN) > 0 ?
+    0.5*(1 + tanh((v(VIN,OUT) - head_up)/0.02)) : 0.5*(1 + tanh((v(OUT,VSS) - head_down)/0.02)))}
.ends ldo_ea
