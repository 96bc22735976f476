* iq.sp  quiescent current at zero load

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

* ---- regulator, rail capacitance only --------------------------------------
.include $ROOT/cells/cahoot_rail.spice
XDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 cahoot_rail
CLOAD VOUT 0 {cload}

.control
save v(VOUT) i(VIN)
tran 10n 60u 0 50n

* IBIAS and RBIAS draw through VIN as well
meas tran vin_current_a avg i(VIN) from=40u to=60u
meas tran vout_v avg v(VOUT) from=40u to=60u

* a regulator that never started draws little, so it gets no figure
if vout_v < 1.0 or vout_v > 1.4
  echo "iq: the output does not regulate"
else
  let iq_ua = -vin_current_a*1e6
  print iq_ua
end
.endc
.end
