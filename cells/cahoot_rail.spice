* ---------------------------------------------------------------------------
* cahoot_rail.spice  regulator top level, wiring only
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0
XBIAS VIN VSS IBIAS VREF VBP VBN VCN VCP HOLD ldo_bias
XEA VIN VSS FB VREF GATE VBP VBN VCN VCP HOLD ldo_ea
XPASS VIN VSS GATE VOUT ldo_pass
XMILLER GATE VOUT VSS ldo_miller
XFF VOUT FFN ldo_feedforward
XDIV VIN VSS VOUT VBP TRIM3 TRIM2 TRIM1 TRIM0 FB FFN ldo_divider
XSLEW VIN VSS FB VREF GATE VBP VBN HOLD ldo_slew
.ends cahoot_rail
