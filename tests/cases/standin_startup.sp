* ---------------------------------------------------------------------------
* standin_startup.sp  known start-up output and hold release
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* ---- output -----------------------------------------------------------------
VDRIVE VOUT VSS PWL(0 0 {start} 0 {cross} {cross_level} {peak_time} {peak} {settle_end} {final} 80u {final})

* ---- hold -------------------------------------------------------------------
* HOLD follows VIN and lets go within a few mV of RELEASE, where it passes
* exactly VIN/2.
BHOLD HOLD VSS V=v(VIN)*0.5*(1 - tanh((v(VIN) - {release})/0.005))

RIBIAS IBIAS VSS 100k
.ends cahoot_rail
