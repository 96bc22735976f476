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

* NMOS mirror, same length as the fold sinks
* each device in two halves, drawn A B B A between dummies
XMNA1 VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMNA2 VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMNB1 VBN VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMNB2 VBN VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* ---- IBIAS diode and core start-up ------------------------------------------
* IBIAS diode
XMIB IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
* XMST pulls VBP to VSS while KICK is high. The kick source is always on, so
* the core starts with or without IBIAS and the IBIAS check below can see a
* missing bias current.
* always on, a few hundred nA, far below XMKD's sink once the core runs
XMKU KICK VSS VIN VIN sg13_hv_pmos w=0.5u l=20u ng=1
* half of XMNB, so KICK falls once the core reaches a fifth of its current
XMKD KICK VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* while KICK is high, 3 uA to 60 uA at tt as VIN goes from 0.8 V to 1.8 V
XMST VBP KICK VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* ---- cascode bias -----------------------------------------------------------
* VCN diode, 1 uA from the reference
XMPC VCN VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XMNC VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
* VCP diode, 1 uA from IBIAS, narrow so the lower load devices keep 4 Ut at ff_hot
XMNP VCP IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1
XMPP VCP VCP VIN VIN sg13_hv_pmos w=1u l=2u ng=1

* ---- start-up hold ----------------------------------------------------------
* tail and input replica at a quarter of the tail, input at VREF
XMRT RS VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XMRI RD VREF RS RS sg13_hv_pmos w=10u l=1u ng=1
* Half a core unit from VBN. Source and sink share the reference, so RD rises
* once the replica tail carries half its current, at any IBIAS and corner.
XMRS RD VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* ---- IBIAS check ------------------------------------------------------------
* A quarter of IBIAS against 1/16 of a core unit, so IBS rises once IBIAS
* passes about 0.6 uA. The bench's 10 MOhm alone gives 0.1 uA to 0.2 uA.
XMIQ IQ IBIAS VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1
XMIP IQ IQ VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMIR IBS IQ VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMIS IBS VBN VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1

* ---- VIN sense --------------------------------------------------------------
* The replica alone releases before the tail can serve FB at 0.40 V, so the
* hold also waits for VIN to pass 1.50 V (falling threshold 1.46 V).
* 15 units of 127 kOhm, 0.9 uA at 1.80 V, tap at 4/15 of VIN
XRV1 VIN SV1 VSS rppd w=0.5u l=250u b=0
XRV2 SV1 SV2 VSS rppd w=0.5u l=250u b=0
XRV3 SV2 SV3 VSS rppd w=0.5u l=250u b=0
XRV4 SV3 SV4 VSS rppd w=0.5u l=250u b=0
XRV5 SV4 SV5 VSS rppd w=0.5u l=250u b=0
XRV6 SV5 SV6 VSS rppd w=0.5u l=250u b=0
XRV7 SV6 SV7 VSS rppd w=0.5u l=250u b=0
XRV8 SV7 SV8 VSS rppd w=0.5u l=250u b=0
XRV9 SV8 SV9 VSS rppd w=0.5u l=250u b=0
XRV10 SV9 SV10 VSS rppd w=0.5u l=250u b=0
XRV11 SV10 TAP VSS rppd w=0.5u l=250u b=0
XRV12 TAP SV12 VSS rppd w=0.5u l=250u b=0
XRV13 SV12 SV13 VSS rppd w=0.5u l=250u b=0
XRV14 SV13 SV14 VSS rppd w=0.5u l=250u b=0
XRV15 SV14 HYST VSS rppd w=0.5u l=250u b=0
* 0.19 unit, inserted once released, 45 mV of hysteresis
XRVH HYST VSS VSS rppd w=0.5u l=48u b=0
* shorts XRVH while held, a few kOhm against 24.5 kOhm
XMHY HYST OKB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* ---- VIN comparator ---------------------------------------------------------
* tail of two fifths of a reference unit, 1 uA
* Release still lags the static threshold by 50 mV on a 10 us ramp at ss_cold.
XMCT CT VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
* pair in weak inversion, bulks at CT for headroom at ss_cold
* 16 um2 each, about 3 mV of offset at one sigma with the mirror
* each device in two halves, drawn A B B A between dummies
XMCA1 CA TAP CT CT sg13_hv_pmos w=4u l=2u ng=1
XMCA2 CA TAP CT CT sg13_hv_pmos w=4u l=2u ng=1
XMCB1 CMP VREF CT CT sg13_hv_pmos w=4u l=2u ng=1
XMCB2 CMP VREF CT CT sg13_hv_pmos w=4u l=2u ng=1
* mirror load, 16 um2 each for the same offset, also in halves
XMCM1 CA CA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCM2 CA CA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCN1 CMP CA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCN2 CMP CA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 12 nA from IBIAS, holds CMP low while the tail is off
XMCS CMP IBIAS VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1
* CMP rises only to CT, so a plain inverter would conduct at ff_hot.
* Second stage instead, OKB high while VIN is low.
* 12 nA load from VBP. A stronger one fails the operating point at ss_cold and
* 10 mA: gmin stepping pulls TAP low, OKB then asserts the hold and the current
* sink drives VOUT far below VSS.
XMKP OKB VBP VIN VIN sg13_hv_pmos w=0.5u l=10u ng=1
* short, so OKB falls within nanoseconds once CMP passes its threshold
XMKN OKB CMP VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* minimum inverter, OK high once VIN is good
XMOP OK OKB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMON OK OKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* ---- hold output ------------------------------------------------------------
* NAND, HOLD high while the replica is starved, IBIAS is missing or VIN is low
* minimum pull-ups
XMHP HOLD RD VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMHQ HOLD OK VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMHR HOLD IBS VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
* series pull-down, three times the width of a lone inverter's
XMHN HOLD RD HN VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
XMHM HN OK HM VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
XMHI HM IBS VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
.ends ldo_bias
