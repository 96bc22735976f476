* loadrepeat.sp  repeated 0.1 mA to 10 mA load edges, peak and ringing

* ---- conditions -------------------------------------------------------------
.param cload=50p
.option method=gear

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

* ---- regulator and stepped load ---------------------------------------------
.include $ROOT/cells/cahoot_rail.spice
XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail
* load current in amperes is the voltage of LOADSET, 1 us edges
* Heavy plateaus of 4, 2 and 1.5 us and light ones of 4 and 2 us, so each
* edge meets the output and the slew lockout still moving from the one before.
VLOAD LOADSET 0 PWL(0 100u 10u 100u 11u 10m 15u 10m 16u 100u 20u 100u
+ 21u 10m 23u 10m 24u 100u 26u 100u 27u 10m 28.5u 10m 29.5u 100u 40u 100u)
* The sink lets go below about 0.2 V. An ideal sink pulls VOUT far below VSS during
* the transient that stands in for a failed operating point, which then fails.
BLOAD VOUT 0 I=v(LOADSET)*tanh(max(v(VOUT), 0)/0.1)
CLOAD VOUT 0 {cload}

.control
save v(VOUT)
tran 5n 40u 0 10n

* ---- extremes over every edge -----------------------------------------------
meas tran vout_light_v find v(VOUT) at=10u
meas tran repeat_max_v max v(VOUT) from=10u to=40u
meas tran repeat_min_v min v(VOUT) from=10u to=40u
let repeat_peak_v = repeat_max_v
let repeat_undershoot_mv = (vout_light_v - repeat_min_v)*1e3

* ---- ringing once settled ---------------------------------------------------
* 2.5 us into the first heavy plateau, and from 5 us after the last edge
meas tran heavy_pp_v pp v(VOUT) from=13.5u to=15u
meas tran light_pp_v pp v(VOUT) from=34.5u to=40u
let ringing_heavy_mv = heavy_pp_v*1e3
let ringing_light_mv = light_pp_v*1e3

* no figures unless the output regulated before the first edge
if vout_light_v < 1.0 or vout_light_v > 1.4
  echo "loadrepeat: the output does not regulate before the first edge"
else
  print repeat_peak_v repeat_undershoot_mv
  print ringing_heavy_mv ringing_light_mv
end
.endc
.end
