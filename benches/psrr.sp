* psrr.sp  supply rejection at full load

* ---- conditions -------------------------------------------------------------
.param iload=10m cload=200p
* curves=1 writes the waveform for the datasheet plots
.param curves=0
.csparam curves_on={curves}
* trim bits, all 0 (code 0000) unless a run sets them
.param trim3=0 trim2=0 trim1=0 trim0=0

* ---- sources ----------------------------------------------------------------
VIN VIN 0 DC {vdd} AC 1
VREF0 VREF0 0 0.4
RREF VREF0 VREF 20k
IBIAS VIN IBIAS 2u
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
* The sink lets go below about 0.2 V. An ideal sink pulls VOUT far below VSS during
* the transient that stands in for a failed operating point, which then fails.
BLOAD VOUT 0 I={iload}*tanh(max(v(VOUT), 0)/0.1)
CLOAD VOUT 0 {cload}

.control
save v(VOUT)
op
let vout_v = v(VOUT)

* no figures unless the operating point regulates, so the rows fail
if vout_v < 1.0 or vout_v > 1.4
  echo "psrr: the operating point does not regulate"
  print v(VOUT)
else
  ac dec 20 10 10meg
  let psrr_db = -db(v(VOUT))
  if curves_on > 0
    wrdata curve_psrr.txt psrr_db
  end
  meas ac psrr_dc_db find psrr_db at=10
  meas ac psrr_100k_db find psrr_db at=100k
  meas ac psrr_1meg_db find psrr_db at=1meg
end
.endc
.end
