* ea.sp  gain and transconductance of the error amplifier alone

* ---- bias ------------------------------------------------------------------
* ldo_bias's diodes at their sizes and nominal branch currents, so the row
* judges the amplifier and not the reference
VIN VIN 0 {vdd}
XVBP VBP VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
IVBP VBP 0 2.5u
XVBN1 VBN VBN 0 0 sg13_hv_nmos w=1u l=4u ng=1
XVBN2 VBN VBN 0 0 sg13_hv_nmos w=1u l=4u ng=1
IVBN VIN VBN 2.5u
XVCN VCN VCN 0 0 sg13_hv_nmos w=0.5u l=4u ng=1
IVCN VIN VCN 1u
XVCP VCP VCP VIN VIN sg13_hv_pmos w=1u l=2u ng=1
IVCP VCP 0 1u
* start-up hold released
RHOLD HOLD 0 1k

* ---- inputs and feedback ---------------------------------------------------
* INP from the reference through the bench's 20 kOhm. INN follows OUT
* shifted down by VIN - 1.0 V, so the loop holds OUT at VIN - 0.6 V, a
* typical pass gate level.
VREF0 VREF0 0 DC 0.4 AC 1
RREF VREF0 INP 20k
VSHIFT OUT INN DC {vdd - 1.0}

* ---- amplifier and load -----------------------------------------------------
XDUT VIN 0 INP INN OUT VBP VBN VCN VCP HOLD ldo_ea
* the pass device of ldo_pass, whose gate is the load
XPASS RAIL OUT VIN VIN sg13_hv_pmos w=2500u l=0.5u ng=250
VRAIL RAIL 0 1.2
* AC short of OUT for the transconductance run, open at first
VSHORT OUT SHORT DC 0
CSHORT SHORT 0 1e-18

.control
save v(VIN) v(OUT) v(INP) v(INN) i(VSHORT)
op
let vin_gate_v = v(VIN) - v(OUT)

* No figure unless the loop holds OUT, so a dead amplifier fails the row
if abs(vin_gate_v - 0.6) > 0.05
  echo "ea: the output is not held at VIN - 0.6 V"
  print v(VIN) v(OUT) v(INP) v(INN)
else
  print vin_gate_v

  * open-loop gain from the input difference inside the loop
  ac dec 20 1 1g
  let gain = v(OUT)/(v(INP) - v(INN))
  let gain_db_all = db(gain)
  let gain_deg_all = 180/pi*cph(gain)
  meas ac dc_phase_deg find gain_deg_all at=10

  * An inverted amplifier can still hold OUT here, so its sign is checked
  if abs(dc_phase_deg) > 90
    echo "ea: OUT falls as INP rises"
  else
    meas ac dc_gain_db find gain_db_all at=10
    meas ac unity_hz when gain_db_all=0 fall=1

    * output current with OUT shorted for AC
    alter CSHORT = 1
    ac lin 1 10 10
    let gm_us = 1e6*real(i(VSHORT)/(v(INP) - v(INN)))
    let rout_mohm = 10^(ac1.dc_gain_db/20)/gm_us
    print gm_us rout_mohm
  end
end
.endc
.end
