* ---------------------------------------------------------------------------
* ldo_ea.spice  PMOS-input folded-cascode error amplifier
* ---------------------------------------------------------------------------

.subckt ldo_ea VIN VSS INP INN OUT VBP VBN VCN VCP HOLD

* ---- tail and input pair ----------------------------------------------------
* 10 uA tail, four reference units
XMT1 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMT2 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMT3 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMT4 TAIL VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
* pair, two units each at the reference density, bulks at the sources
XM1 FOLDA INP TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2
XM2 FOLDB INN TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2

* ---- load-tracking boost ----------------------------------------------------
* The copy of the pass device at 1/417 would carry 24 uA at 10 mA, so from
* about 2 mA the boost sits at its cap of two tail units. The cap scales with
* temperature as the tail does, so the boost adds the same gm at every
* temperature. A boost fixed by the load current had too much gm cold, where
* the gain margin is thinnest, and too little hot, where PSRR is.
XMBL BOOST VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMBL2 BOOST VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMB TAIL OUT BOOST VIN sg13_hv_pmos w=6u l=0.5u ng=1

* ---- fold sinks and NMOS cascodes -------------------------------------------
* 12.5 uA sinks, five reference units each
XM3 FOLDA VBN VSS VSS sg13_hv_nmos w=10u l=4u ng=5
XM4 FOLDB VBN VSS VSS sg13_hv_nmos w=10u l=4u ng=5
XM5 DA VCN FOLDA VSS sg13_hv_nmos w=10u l=1u ng=2
XM6 OUT VCN FOLDB VSS sg13_hv_nmos w=10u l=1u ng=2

* ---- wide-swing PMOS load ---------------------------------------------------
* weak inversion so GATE can rise to within 0.28 V of VIN
XM7 DA VCP PA VIN sg13_hv_pmos w=20u l=1u ng=2
XM8 OUT VCP PB VIN sg13_hv_pmos w=20u l=1u ng=2
XM9 PA DA VIN VIN sg13_hv_pmos w=40u l=1u ng=4
XM10 PB DA VIN VIN sg13_hv_pmos w=40u l=1u ng=4

* ---- start-up pull-up -------------------------------------------------------
XMHP HOLDB HOLD VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMHN HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* holds GATE at VIN until the bias can regulate
XMPU OUT HOLDB VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1

.ends ldo_ea
