* loadstep_model.sp  the specified load step on the behavioural model

* ---- conditions -------------------------------------------------------------
.temp @TEMP@
.option method=gear reltol=1e-4
.include @CARD@

* ---- sources ----------------------------------------------------------------
VIN    VIN    0      @VDD@
VREF0  VREF0  0      0.4
RREF   VREF0  VREF   20k
IBIAS  VIN    IBIAS  2u
RBIAS  VIN    IBIAS  10Meg
RT3    TRIM3  0      1k
RT2    TRIM2  0      1k
RT1    TRIM1  0      1k
RT0    TRIM0  0      1k

* ---- model and stepped load, as in the loadstep bench -----------------------
NDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 rail
VLOAD  LOADSET 0     PWL(0 100u 20u 100u 21u 10m 40u 10m 41u 100u 60u 100u)
BLOAD  VOUT   0      I=v(LOADSET)*tanh(max(v(VOUT), 0)/0.1)
CLOAD  VOUT   0      @CLOAD@

.control
pre_osdi @OSDI@
pre_set num_threads=1
save v(VOUT)
tran 5n 60u 0 10n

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

if vout_light_v < 1.0 or vout_light_v > 1.4
  echo "loadstep_model: the output does not regulate before the step"
else
  print undershoot_mv vout_release_peak_v
  print settle_rise_us settle_fall_us settling_us
end
echo "loadstep_model done"
.endc
.end
