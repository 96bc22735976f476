* ---------------------------------------------------------------------------
* standin_psrr.sp  known divider from VIN to VOUT
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* ---- supply path ------------------------------------------------------------
* RUP with CUP over RDN, buffered so that the bench's load and rail
* capacitance leave the transfer alone
RUP  VIN  N1   {rup}
CUP  VIN  N1   {cup}
RDN  N1   VSS  {rdn}
EOUT VOUT VOFF N1 VSS 1
VOFF VOFF VSS  DC {offset}

RIBIAS IBIAS VSS 100k
.ends cahoot_rail
