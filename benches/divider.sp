* divider.sp  tap error of the trimmed divider at one code

* ---- conditions -------------------------------------------------------------
* code is the two's complement trim code, -8 to 7
.param code=0
.param ucode={code < 0 ? code + 16 : code}
.param bit3={floor(ucode/8)}
.param bit2={floor(ucode/4) - 2*floor(ucode/8)}
.param bit1={floor(ucode/2) - 2*floor(ucode/4)}
.param bit0={ucode - 2*floor(ucode/2)}

* ---- sources ----------------------------------------------------------------
VIN VIN 0 {vdd}
VRAIL RAIL 0 1.2
RRAIL RAIL VOUT 10
VT3 DRIVE3 0 {vlogic*bit3}
VT2 DRIVE2 0 {vlogic*bit2}
VT1 DRIVE1 0 {vlogic*bit1}
VT0 DRIVE0 0 {vlogic*bit0}
RT3 DRIVE3 TRIM3 1k
RT2 DRIVE2 TRIM2 1k
RT1 DRIVE1 TRIM1 1k
RT0 DRIVE0 TRIM0 1k

* VBP as ldo_bias makes it: a 10 um diode at 2.5 uA, so each 2 um pull-up
* carries 0.5 uA
XBIAS VBP VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
IBIAS VBP 0 2.5u

* ---- divider and its load ---------------------------------------------------
XDUT VIN 0 VOUT VBP TRIM3 TRIM2 TRIM1 TRIM0 FB FFN ldo_divider
* FB drives the gate of one input device of ldo_ea. FFN carries only Cff,
* which is open at DC, so it is left unloaded.
XLOAD TAIL FB TAIL VIN sg13_hv_pmos w=20u l=1u ng=2
VTAIL TAIL 0 1.2

* the code as a node, for the control block
VCODE CODE 0 {code}

.control
op
let ratio = v(FB)/v(VOUT)

* Codes 0111 to 1000 span ratios of 0.318 to 0.352. Outside a wider window
* FB is not on the string, so no figure is printed and the row fails.
if ratio < 0.30 or ratio > 0.37
  echo "divider: FB/VOUT is off the string"
  print v(FB) v(VOUT)
else
  let vout_loop_mv = 400/ratio
  let tap_error_mv = vout_loop_mv - (1200 + 8*v(CODE))
  print ratio tap_error_mv
end
.endc
.end
