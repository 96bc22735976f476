* slew.sp  window edges of the slew drive alone

* ---- bias ------------------------------------------------------------------
* ldo_bias's diodes at their sizes and nominal branch currents, so the row
* judges the slew drive and not the reference
VIN VIN 0 {vdd}
XVBP VBP VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
IVBP VBP 0 2.5u
XVBN1 VBN VBN 0 0 sg13_hv_nmos w=1u l=4u ng=1
XVBN2 VBN VBN 0 0 sg13_hv_nmos w=1u l=4u ng=1
IVBN VIN VBN 2.5u
* start-up hold released
RHOLD HOLD 0 1k

* ---- inputs and output ------------------------------------------------------
* FB is swept about VREF, and GATE is held 0.6 V below VIN, a typical pass
* gate level. Current into VGATE is the pull-up's, current out of it the
* pull-down's.
VREF VREF 0 0.4
VFB FB VREF DC 0
VGATE GATE 0 {vdd - 0.6}
XDUT VIN 0 FB VREF GATE VBP VBN HOLD ldo_slew

.control
save v(FB) v(VREF) i(VGATE)
dc VFB -0.1 0.1 0.0001
let offset_mv = 1e3*(v(FB) - v(VREF))
let drive_ua = 1e6*i(VGATE)
meas dc idle_ua find drive_ua at=0
meas dc up_end_ua find drive_ua at=0.1
meas dc down_end_ua find drive_ua at=-0.1

* No edge unless the drive is idle at target and pushes each way beyond it,
* so a swapped input or a dead side fails the rows
if abs(idle_ua) >= 1
  echo "slew: the drive is not idle at FB = VREF"
else
  if up_end_ua <= 1
    echo "slew: no pull-up above VREF"
  else
    meas dc up_edge_mv find offset_mv when drive_ua=1 cross=last
  end
  if down_end_ua >= -1
    echo "slew: no pull-down below VREF"
  else
    meas dc down_edge_mv find offset_mv when drive_ua=-1 cross=1
  end
end
.endc
.end
