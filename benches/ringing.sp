* ringing.sp  small closed-loop load step, to check the loop margin

* ---- conditions -------------------------------------------------------------
.param iload=0 cload=200p step=2u

* ---- sources ----------------------------------------------------------------
VIN VIN 0 {vdd}
VREF0 VREF0 0 0.4
RREF VREF0 VREF 20k
IBIAS VIN IBIAS 2u
RBIAS VIN IBIAS 10Meg
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* ---- regulator and load -----------------------------------------------------
.include $ROOT/cells/cahoot_rail.spice
XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail
* The sink lets go below about 0.2 V. An ideal sink pulls VOUT far below VSS during
* the transient that stands in for a failed operating point, which then fails.
BLOAD VOUT 0 I={iload}*tanh(max(v(VOUT), 0)/0.1)
ISTEP VOUT 0 PULSE(0 {step} 20u 10n 10n 1 2)
CLOAD VOUT 0 {cload}

.control
save v(VOUT)
tran 2n 40u 0 2n
meas tran vfinal avg v(VOUT) from=36u to=40u
meas tran vdip min v(VOUT) from=20u to=40u
meas tran tdip min_at v(VOUT) from=20u to=40u
meas tran vpeak max v(VOUT) from=tdip to=40u
meas tran tpeak max_at v(VOUT) from=tdip to=40u
meas tran vdip2 min v(VOUT) from=tpeak to=40u
meas tran tdip2 min_at v(VOUT) from=tpeak to=40u
let ring_dip_uv = (vfinal - vdip)*1e6
let ring_overshoot_uv = (vpeak - vfinal)*1e6
let ring_second_dip_uv = (vfinal - vdip2)*1e6
let ring_half_period_ns = (tpeak - tdip)*1e9
print ring_dip_uv ring_overshoot_uv ring_second_dip_uv ring_half_period_ns
.endc
.end
