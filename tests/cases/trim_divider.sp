* trim_divider.sp  divider with a known temperature coefficient
VIN  VIN  0    2.4
RTOP VIN  VOUT 1k tc1=1e-3
RBOT VOUT 0    1k
.end
