* ---------------------------------------------------------------------------
* standin_nobias.sp  known output with the bias current absent
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* ---- output -----------------------------------------------------------------
VDRIVE VOUT VSS PWL(0 0 {peak_time} {peak} {end_time} {final} 200u {final})

RIBIAS IBIAS VSS 100k
.ends cahoot_rail
