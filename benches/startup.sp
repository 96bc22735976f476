* startup.sp  start-up from a VIN ramp, hold release and overshoot

* ---- conditions -------------------------------------------------------------
.param iload=0 cload=50p ramp=10u
* curves=1 writes the waveform for the datasheet plots
.param curves=0
.csparam curves_on={curves}
* chip bias and reference, and how long IBIAS arrives after the ramp's end
* (0: IBIAS rises with VIN)
.param ibias=2u vref=0.4 bias_delay=0
.param bias_start={bias_delay > 0 ? ramp + bias_delay : 0}
.param bias_rise={bias_delay > 0 ? 1u : ramp}
* trim bits, all 0 (code 0000) unless a crossing run sets them
.param trim3=0 trim2=0 trim1=0 trim0=0
.csparam start_s={bias_start} vref_v={vref}
.csparam code={trim2*4 + trim1*2 + trim0 - trim3*8}

* ---- sources ----------------------------------------------------------------
VRAMP VRAMP 0 PWL(0 0 {ramp} {vdd})
RSRC VRAMP VIN 0.1
VREF0 VREF0 0 {vref}
RREF VREF0 VREF 20k
IBIAS VIN IBIAS PWL(0 0 {bias_start} 0 {bias_start + bias_rise} {ibias})
RBIAS VIN IBIAS 10Meg
VT3 DRIVE3 0 {trim3*vlogic}
VT2 DRIVE2 0 {trim2*vlogic}
VT1 DRIVE1 0 {trim1*vlogic}
VT0 DRIVE0 0 {trim0*vlogic}
RT3 DRIVE3 TRIM3 1k
RT2 DRIVE2 TRIM2 1k
RT1 DRIVE1 TRIM1 1k
RT0 DRIVE0 TRIM0 1k

* ---- regulator and load -----------------------------------------------------
.include $ROOT/cells/cahoot_rail.spice
XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail
* resistive load, 120 Ohm at 10 mA and 1.2 GOhm at zero load
RLOAD VOUT 0 {1.2/max(iload, 1.2e-9)}
CLOAD VOUT 0 {cload}

.options method=gear
* The step bounds ngspice's largest time step too. 20 ns gave the same peak
* and release within 0.2 mV as 5 ns, in under half the time.
.tran 20n {bias_start + ramp + 50u}

.control
save v(VIN) v(VOUT) v(xdut.hold)
run

if curves_on > 0
  wrdata curve_startup.txt v(VIN) v(VOUT) v(xdut.hold)
end

* ---- peak and settling ------------------------------------------------------
let vout_peak_v = vecmax(v(VOUT))
print vout_peak_v
let last = length(time) - 1
let final = v(VOUT)[last]
* VOUT must first pass 1.0 V, so a regulator that never starts can't read as settled
meas tran rise_s when v(VOUT)=1.0 rise=1
let outside = (abs(v(VOUT) - final) gt 0.01*final) or (time lt rise_s)
let settle_us = (vecmax(time*outside) - start_s)*1e6
print settle_us

* ---- final output against 3 x VREF -----------------------------------------
* two's complement code, each step scales the output by 8 mV in 1.2 V
let target = 3*vref_v*(1 + code*0.008/1.2)
let vout_ratio = final/target
print vout_ratio

* ---- hold release -----------------------------------------------------------
let mid = v(VIN)/2
meas tran release_s when v(xdut.hold)=mid fall=last
meas tran hold_release_vin_v find v(VIN) at=release_s
.endc
.end
