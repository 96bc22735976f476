* ---------------------------------------------------------------------------
* ldo_feedforward.spice  feedforward capacitor across the upper leg
* ---------------------------------------------------------------------------

.subckt ldo_feedforward VOUT FFN
* Cff 11.4 pF with the 30 kOhm upper leg puts the zero at 470 kHz and the
* pole at 1.4 MHz, around the 0.6 to 1.6 MHz crossover at zero load.
* Bottom plate on VOUT, the low-impedance node.
XCF FFN VOUT cap_cmim w=87u l=87u
.ends ldo_feedforward
