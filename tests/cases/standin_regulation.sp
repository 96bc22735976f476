* ---------------------------------------------------------------------------
* standin_regulation.sp  known operating point and amplifier gain
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* ---- output and divider -----------------------------------------------------
VDRIVE VOUT VSS DC {vout}
* FB equals VREF in DC and carries SHARE of the AC at VREF
EFB  FB  FBX VREF VSS {share}
VFBX FBX VSS DC {0.4*(1 - {share})}

* ---- amplifier output -------------------------------------------------------
* GATE sits VSG below VIN in DC and follows GAIN*(FB - VREF) through one pole
VSG   VIN GX   DC {vsg}
EGATE GA  GX   FB VREF {gain}
RPOLE GA  GATE 1Meg
CPOLE GATE GX  {cpole}

* ---- load devices -----------------------------------------------------------
XEA VIN VSS headroom

RIBIAS IBIAS VSS 100k
.ends cahoot_rail

.subckt headroom VIN VSS
VPA VIN PA DC {vsd_a}
VPB VIN PB DC {vsd_b}
RPA PA VSS 1Meg
RPB PB VSS 1Meg
.ends headroom
