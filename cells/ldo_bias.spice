* ---------------------------------------------------------------------------
* ldo_bias.spice  constant-gm reference, cascode bias, start-up hold
* ---------------------------------------------------------------------------

.subckt ldo_bias VIN VSS IBIAS VREF VBP VBN VCN VCP HOLD

* ---- constant-gm core -------------------------------------------------------
* PMOS beta multiplier, K = 4, 2.5 uA a branch
* unit density matches the input pair, so pair gm tracks 1/R
XMPA VBP VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMPB1 VBN VBP SRC VIN sg13_hv_pmos w=10u l=1u ng=1
XMPB2 VBN VBP SRC VIN sg13_hv_pmos w=10u l=1u ng=1
XMPB3 VBN VBP SRC VIN sg13_hv_pmos w=10u l=1u ng=1
XMPB4 VBN VBP SRC VIN sg13_hv_pmos w=10u l=1u ng=1
* gm-setting resistor
XRS VIN SRC VSS rppd w=1u l=100u b=0

* NMOS mirror, long so that VBN sits above the start-up gate
XMNA VBP VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMNB VBN VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* ---- start-up from IBIAS ----------------------------------------------------
* IBIAS diode, wide so that IBN stays low
XMIB IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
* pulls VBP down until VBN rises past IBN
XMST VBP IBIAS VBN VSS sg13_hv_nmos w=2u l=1u ng=1

* ---- cascode bias -----------------------------------------------------------
* VCN diode, 1 uA from the reference
XMPC VCN VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XMNC VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
* VCP diode, 1 uA from IBIAS
XMNP VCP IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1
XMPP VCP VCP VIN VIN sg13_hv_pmos w=2u l=2u ng=1

* ---- start-up hold ----------------------------------------------------------
* tail and input replica at a quarter of the tail, input at VREF
XMRT RS VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMRI RD VREF RS RS sg13_hv_pmos w=10u l=1u ng=1
* sink of half the replica current, from IBIAS so it works while the core is off
XMRS RD IBIAS VSS VSS sg13_hv_nmos w=6u l=1u ng=1
* HOLD high while the replica is starved
XMHP HOLD RD VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMHN HOLD RD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends ldo_bias
