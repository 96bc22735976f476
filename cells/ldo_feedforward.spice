* ---------------------------------------------------------------------------
* ldo_feedforward.spice  feedforward capacitor across the upper leg
* ---------------------------------------------------------------------------

.subckt ldo_feedforward VOUT FFN
* Cff 15 pF, zero near the zero-load crossover, bottom plate on VOUT
XCF FFN VOUT cap_cmim w=100u l=100u
.ends ldo_feedforward
