* nobias.sp  output with the chip's bias current absent

* ---- conditions -------------------------------------------------------------
* rbias stands for the leakage into IBIAS, 1 TOhm for none at all
.param iload=0 cload=50p ramp=10u rbias=10Meg

* ---- sources ----------------------------------------------------------------
VRAMP VRAMP 0 PWL(0 0 {ramp} {vdd})
RSRC VRAMP VIN 0.1
VREF0 VREF0 0 0.4
RREF VREF0 VREF 20k
RBIAS VIN IBIAS {rbias}
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* ---- regulator and load -----------------------------------------------------
.include $ROOT/cells/cahoot_rail.spice
XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail
RLOAD VOUT 0 {1.2/max(iload, 1.2e-9)}
CLOAD VOUT 0 {cload}

.options method=gear
* The step bounds ngspice's largest time step too. 20 ns gave the same
* highest output within 0.1 mV as 5 ns.
.tran 20n {ramp + 90u}

.control
save v(VIN) v(VOUT)
run
let vout_max_v = vecmax(v(VOUT))
let last = length(time) - 1
let vout_end_v = v(VOUT)[last]
print vout_max_v vout_end_v
.endc
.end
