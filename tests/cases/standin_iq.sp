* ---------------------------------------------------------------------------
* standin_iq.sp  known supply current after a start-up draw
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* ---- output -----------------------------------------------------------------
VDRIVE VOUT VSS PWL(0 0 10u 0 12u {vout} 60u {vout})

* ---- supply current ---------------------------------------------------------
* 1 mA until 30 us, then RQ and a square wave of half duty, so a bench that
* reads one point or starts too early gets a wrong answer
RQ     VIN VSS {rq}
ISTART VIN VSS PWL(0 1m 30u 1m 30.01u 0)
IPULSE VIN VSS PULSE(0 {ripple} 0 1n 1n 5u 10u)

* IBIAS current returns through VIN's own source
VIBIAS IBIAS VSS DC 0
.ends cahoot_rail
