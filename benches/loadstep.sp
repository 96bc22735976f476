* loadstep.sp  0.1 mA to 10 mA load step and back, 1 us edges

* ---- conditions -------------------------------------------------------------
.param cload=50p
* curves=1 writes the waveform for the datasheet plots
.param curves=0
.csparam curves_on={curves}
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
* load current in amperes is the voltage of LOADSET
* rising edge at 20 us, falling edge at 40 us
VLOAD LOADSET 0 PWL(0 100u 20u 100u 21u 10m 40u 10m 41u 100u 60u 100u)
* The sink lets go below about 0.2 V. An ideal sink pulls VOUT far below VSS during
* the transient that stands in for a failed operating point, which then fails.
BLOAD VOUT 0 I=v(LOADSET)*tanh(max(v(VOUT), 0)/0.1)
CLOAD VOUT 0 {cload}

* ---- amplifier pull-down, side copy -----------------------------------------
* GATE held near its full-load level, INP 300 mV below INN, input pair fully steered
IBIASS VIN IBIASS 2u
RBIASS VIN IBIASS 10Meg
RREFS VREF0 VREFS 20k
VINPS INPS 0 0.1
XBIASS VIN 0 IBIASS VREFS VBPS VBNS VCNS VCPS HOLDS ldo_bias
XEAS VIN 0 INPS VREFS GATES VBPS VBNS VCNS VCPS HOLDS ldo_ea
VGATES VIN GATES 0.9

.control
save v(VOUT) i(VGATES) v(LOADSET)
tran 5n 60u 0 10n

if curves_on > 0
  wrdata curve_loadstep.txt v(VOUT) v(LOADSET)
end

* side copy, settled
meas tran gate_sink_a find i(VGATES) at=19u
let gate_pulldown_ua = gate_sink_a*1e6
print gate_pulldown_ua

* rising edge
meas tran vout_light_v find v(VOUT) at=20u
meas tran vout_min_v min v(VOUT) from=20u to=40u
let undershoot_mv = (vout_light_v - vout_min_v)*1e3
meas tran vout_heavy_v find v(VOUT) at=40u
let outside = abs(v(VOUT) - vout_heavy_v) gt 0.012
let late = time*outside*(time ge 20u)*(time le 40u)
let settle_rise_us = (vecmax(late) - 20u)*1e6

* falling edge
meas tran vout_max_v max v(VOUT) from=40u to=60u
meas tran vout_final_v find v(VOUT) at=60u
let overshoot_mv = (vout_max_v - vout_final_v)*1e3
let vout_release_peak_v = vout_max_v
let outside = abs(v(VOUT) - vout_final_v) gt 0.012
let late = time*outside*(time ge 40u)
let settle_fall_us = (vecmax(late) - 40u)*1e6

* slower edge, zero if the output never leaves the band
let settling_us = settle_rise_us
if settle_fall_us > settle_rise_us
  let settling_us = settle_fall_us
end
if settling_us < 0
  let settling_us = 0
end

* no step figures unless the output regulated before the step
if vout_light_v < 1.0 or vout_light_v > 1.4
  echo "loadstep: the output does not regulate before the step"
else
  print undershoot_mv overshoot_mv vout_release_peak_v
  print settle_rise_us settle_fall_us settling_us
end
.endc
.end
