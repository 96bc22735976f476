* ---------------------------------------------------------------------------
* ldo_feedforward.spice  feedforward capacitor across the upper leg
* ---------------------------------------------------------------------------

.subckt ldo_feedforward VOUT FFN
* Cff 11.4 pF with the 30 kOhm upper leg puts the zero at 470 kHz and the
* pole at 1.4 MHz, around the 0.6 to 1.6 MHz crossover at zero load.
* Bottom plates on VOUT, the low-impedance node.
* Nine equal units of 29 um make the 87 um square, because the kit's Magic
* generator draws no MIM side above 30 um and the rules allow at most
* 5625 um2 in one MIM.
XCF1 FFN VOUT cap_cmim w=29u l=29u
XCF2 FFN VOUT cap_cmim w=29u l=29u
XCF3 FFN VOUT cap_cmim w=29u l=29u
XCF4 FFN VOUT cap_cmim w=29u l=29u
XCF5 FFN VOUT cap_cmim w=29u l=29u
XCF6 FFN VOUT cap_cmim w=29u l=29u
XCF7 FFN VOUT cap_cmim w=29u l=29u
XCF8 FFN VOUT cap_cmim w=29u l=29u
XCF9 FFN VOUT cap_cmim w=29u l=29u
.ends ldo_feedforward
