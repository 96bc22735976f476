* bias.sp  hold release on a slow VIN sweep, and the amplifier's bias

* ---- conditions -------------------------------------------------------------
.param vstart=1.30
.csparam vdd_v={vdd} vstart_v={vstart}

* ---- sources ----------------------------------------------------------------
VIN VIN 0 {vdd}
VREF0 VREF0 0 0.4
RREF VREF0 VREF 20k
IBIAS VIN IBIAS 2u
RBIAS VIN IBIAS 10Meg

* ---- block ------------------------------------------------------------------
XDUT VIN 0 IBIAS VREF VBP VBN VCN VCP HOLD ldo_bias

* ---- next stage -------------------------------------------------------------
* one fold of ldo_ea, its sink of five reference units under its cascode,
* into a 1.0 V drain
XSINK FOLD VBN 0 0 sg13_hv_nmos w=10u l=4u ng=5
XCASC DRAIN VCN FOLD 0 sg13_hv_nmos w=10u l=1u ng=2
VSINK SINK0 0 1.0
RSINK SINK0 DRAIN 1k
* tail of four reference units into the input pair's sources at 1.2 V
XTAIL1 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XTAIL2 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XTAIL3 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XTAIL4 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
VTAIL TAIL0 0 1.2
RTAIL TAIL TAIL0 1k
* ldo_ea's inverter on HOLD
XHOLDP HOLDB HOLD VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XHOLDN HOLDB HOLD 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1

.control
* ---- hold threshold, up and down --------------------------------------------
* HOLD sits at VIN while asserted, so 0.6 V lies between both states at
* every VIN of the sweep. Each sweep makes a new plot, so the two crossings
* are kept as variables.
dc VIN $&vstart_v $&vdd_v 1m
meas dc hold_release_vin_v when v(HOLD)=0.6 fall=1
set release_v = "$&hold_release_vin_v"
dc VIN $&vdd_v $&vstart_v -1m
meas dc hold_assert_vin_v when v(HOLD)=0.6 rise=1
set assert_v = "$&hold_assert_vin_v"

* ---- bias at the corner's supply --------------------------------------------
op
let hysteresis_mv = ($release_v - $assert_v)*1000
let sink_ua = -i(VSINK)*1e6
let tail_ua = i(VTAIL)*1e6
let hold_v = v(HOLD)
print hysteresis_mv sink_ua tail_ua hold_v
.endc
.end
