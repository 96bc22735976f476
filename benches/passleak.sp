* passleak.sp  pass device at the divider current and at full load
VIN VIN 0 {vdd}
VG GATE 0 {vdd}
VO VOUT 0 1.2
XP VIN 0 GATE VOUT ldo_pass
VIN2 VIN2 0 {vdd}
VG2 GATE2 0 {vdd-1.1}
VO2 VOUT2 0 {vdd-0.4}
XP2 VIN2 0 GATE2 VOUT2 ldo_pass
.control
op
let i_full_ma = i(VO2)*1e3
print i_full_ma
dc VG 1.98 0 -0.002
let ip = i(VO)
meas dc vg_25u find v(GATE) when ip=25e-6
let vsg_25u_v = v(VIN)[0] - vg_25u
print vsg_25u_v
meas dc ileak_a find ip at=1.98
let ileak_na = ileak_a*1e9
print ileak_na
.endc
.end
