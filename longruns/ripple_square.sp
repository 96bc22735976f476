* ripple_square.sp  square ripple on VIN of the behavioural model, 10 mA

* ---- conditions -------------------------------------------------------------
.temp @TEMP@
.option method=gear reltol=1e-4
.include @CARD@

* ---- sources ----------------------------------------------------------------
* 50 mV peak-to-peak about the supply, 100 kHz, 10 ns edges
VIN    VIN    0      PULSE(@LOW@ @HIGH@ 0 10n 10n 4.99u 10u)
VREF0  VREF0  0      0.4
RREF   VREF0  VREF   20k
IBIAS  VIN    IBIAS  2u
RBIAS  VIN    IBIAS  10Meg
RT3    TRIM3  0      1k
RT2    TRIM2  0      1k
RT1    TRIM1  0      1k
RT0    TRIM0  0      1k

* ---- one model for each capacitance -----------------------------------------
NSMALL VIN 0 VOUTS  VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 rail
NLARGE VIN 0 VOUTL  VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 rail
BLOADS VOUTS  0      I=10m*tanh(max(v(VOUTS), 0)/0.1)
BLOADL VOUTL  0      I=10m*tanh(max(v(VOUTL), 0)/0.1)
CLOADS VOUTS  0      50p
CLOADL VOUTL  0      200p

.control
pre_osdi @OSDI@
pre_set num_threads=1
save v(VIN) v(VOUTS) v(VOUTL)
tran 1n 50u 0 10n
set wr_singlescale
set numdgt=15
wrdata wave.txt v(VIN) v(VOUTS) v(VOUTL)
echo "ripple_square done"
.endc
.end
