* regulation.sp  output, pass gate and amplifier headroom at code 0000

* ---- conditions -------------------------------------------------------------
.param iload=0 cload=50p

* ---- sources ----------------------------------------------------------------
VIN VIN 0 {vdd}
VREF0 VREF0 0 DC 0.4 AC 1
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
CLOAD VOUT 0 {cload}

* run temperature in degrees C, for the thermal voltage
BTEMP TEMPC 0 V=temper
RTEMP TEMPC 0 1Meg

.control
save v(VIN) v(VOUT) v(VREF) v(TEMPC) v(xdut.gate) v(xdut.fb) v(xdut.xea.pa) v(xdut.xea.pb)
op
let vout_v = v(VOUT)
let vin_gate_v = v(VIN) - v(xdut.gate)

* A failed operating point falls back to a transient one, which can land in
* the bias core's zero-current state. Print no figure then, so the rows fail.
if vout_v < 1.0 or vout_v > 1.4 or vin_gate_v < 0.1
  echo "regulation: the operating point does not regulate"
  print v(VOUT) v(xdut.gate)
else
  print vout_v vin_gate_v

  * lower load devices XM9 and XM10
  let ut_v = 8.617333e-5*(v(TEMPC) + 273.15)
  let vsd_a = v(VIN) - v(xdut.xea.pa)
  let vsd_b = v(VIN) - v(xdut.xea.pb)
  let vsd_min = vsd_a
  if vsd_b < vsd_a
    let vsd_min = vsd_b
  end
  let load_margin_mv = (vsd_min - 4*ut_v)*1e3
  print load_margin_mv

  * amplifier gain inside the loop, GATE over the input difference
  ac dec 10 10 1k
  let ea_gain = mag(v(xdut.gate))/mag(v(xdut.fb) - v(VREF))
  let ea_gain_db_all = db(ea_gain)
  meas ac ea_gain_db find ea_gain_db_all at=10
end
.endc
.end
