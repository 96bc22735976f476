* loop.sp  loop gain by Tian's method at FB

* ---- conditions -------------------------------------------------------------
.param iload=0 cload=50p
* curves=1 writes the waveform for the datasheet plots
.param curves=0
.csparam curves_on={curves}
* trim bits, all 0 (code 0000) unless a run sets them
.param trim3=0 trim2=0 trim1=0 trim0=0

* ---- sources ----------------------------------------------------------------
VIN VIN 0 {vdd}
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

* ---- leaves wired as in cahoot_rail, probe at FB ----------------------------
XBIAS VIN 0 IBIAS VREF VBP VBN VCN VCP HOLD ldo_bias
XEA VIN 0 INP VREF GATE VBP VBN VCN VCP HOLD ldo_ea
XPASS VIN 0 GATE VOUT ldo_pass
XMILLER GATE VOUT 0 ldo_miller
XFF VOUT FFN ldo_feedforward
XDIV VIN 0 VOUT VBP TRIM3 TRIM2 TRIM1 TRIM0 FB FFN ldo_divider
XSLEW VIN 0 INP VREF GATE VBP VBN HOLD ldo_slew

* divider side is FB, amplifier side is INP
VPROBE FB INP DC 0 AC 1
IPROBE 0 INP DC 0 AC 0

* ---- load -------------------------------------------------------------------
* The sink lets go below about 0.2 V. An ideal sink pulls VOUT far below VSS during
* the transient that stands in for a failed operating point, which then fails.
BLOAD VOUT 0 I={iload}*tanh(max(v(VOUT), 0)/0.1)
CLOAD VOUT 0 {cload}

.control
save v(FB) v(INP) i(VPROBE) v(VOUT)
op
let vout_v = v(VOUT)
print vout_v

* voltage injection
ac dec 40 10 1g
let tv = -v(FB)/v(INP)

* current injection
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 10 1g
let io = i(VPROBE)
let ti = -io/(io+1)

* Tian's combination
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(t)
let loop_deg = 180/pi*cph(t)
if curves_on > 0
  wrdata curve_loop.txt loop_db loop_deg
end
meas ac crossover_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg when loop_db=0 fall=last
let phase_margin_deg = 180 + phase_deg
print phase_margin_deg
meas ac dc_gain_db find loop_db at=10
meas ac gain_margin_hz when loop_deg=-180 fall=1
meas ac gain_at_180_db find loop_db at=gain_margin_hz
let gain_margin_db = -gain_at_180_db
print gain_margin_db

* ---- peak of |1/(1+T)| ------------------------------------------------------
let sens_db = -db(1 + t)
let sens_peak_db = vecmax(sens_db)
let at_peak = sens_db ge (sens_peak_db - 1e-9)
let sens_peak_hz = vecmax(real(frequency)*at_peak)
print sens_peak_db sens_peak_hz
.endc
.end
