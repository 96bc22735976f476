* dropout.sp  output at 1.62 V and 10 mA against 1.80 V and 1 mA

* ---- conditions -------------------------------------------------------------
.param cload=50p

* ---- sources ----------------------------------------------------------------
* supply and load are set per point in the control block, not from vdd
VIN VIN 0 1.62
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
* load current in amperes is the voltage of LOADSET
* The sink lets go below about 0.2 V. An ideal sink pulls VOUT far below VSS during
* the transient that stands in for a failed operating point, which then fails.
VLOAD LOADSET 0 10m
BLOAD VOUT 0 I=v(LOADSET)*tanh(max(v(VOUT), 0)/0.1)
CLOAD VOUT 0 {cload}

.control
save v(VIN) v(VOUT) v(xdut.gate)

* headroom point, 1.62 V and 10 mA
op
let vout_low_v = v(VOUT)
let vin_gate_low_v = v(VIN) - v(xdut.gate)
print vout_low_v vin_gate_low_v

* reference point, 1.80 V and 1 mA
* Reached by a supply sweep from the headroom point, because a fresh operating
* point at 1.80 V has fallen into the bias core's zero-current state at ss_cold.
alter VLOAD dc=1m
dc VIN 1.62 1.8 0.01
let vin_gate = v(VIN) - v(xdut.gate)
meas dc vout_ref_v find v(VOUT) at=1.8
meas dc vin_gate_ref_v find vin_gate at=1.8

* sanity of both points
let vout_lowest = op1.vout_low_v
if vout_ref_v < vout_lowest
  let vout_lowest = vout_ref_v
end
let vout_highest = op1.vout_low_v
if vout_ref_v > vout_highest
  let vout_highest = vout_ref_v
end

* no figure unless both points regulate, so the row fails rather than passes
if vout_lowest > 1.0 and vout_highest < 1.4
  let vout_drop_mv = (vout_ref_v - op1.vout_low_v)*1e3
  print vout_drop_mv
else
  echo "dropout: an operating point does not regulate"
end
.endc
.end
