* ---------------------------------------------------------------------------
* ldo_pass.spice  PMOS pass device with its gate routing
* ---------------------------------------------------------------------------

.subckt ldo_pass VIN VSS GATE VOUT
* pass device, 250 fingers of 10 um
* 2.5 mm carries 12 mA at ss_cold with 1.1 V source-gate and 0.4 V source-drain
* L of 0.5 um keeps ff_hot leakage far below the divider current
XM1 VOUT GATE VIN VIN sg13_hv_pmos w=2500u l=0.5u ng=250

* estimated wire load, gate bus over the finger array
XCW1 GATE VSS cparasitic c=0.5p
.ends ldo_pass
