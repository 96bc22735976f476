* ripple_sine.sp  sine ripple on VIN of the behavioural model

* ---- conditions -------------------------------------------------------------
.temp @TEMP@
.option method=gear reltol=1e-4
.include @CARD@

* ---- sources ----------------------------------------------------------------
VIN    VIN    0      SIN(@VDD@ 10m @FREQUENCY@)
VREF0  VREF0  0      0.4
RREF   VREF0  VREF   20k
IBIAS  VIN    IBIAS  2u
RBIAS  VIN    IBIAS  10Meg
RT3    TRIM3  0      1k
RT2    TRIM2  0      1k
RT1    TRIM1  0      1k
RT0    TRIM0  0      1k

* ---- one model for each load ------------------------------------------------
NZERO  VIN 0 VOUT0  VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 rail
NONE   VIN 0 VOUT1  VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 rail
NFULL  VIN 0 VOUT10 VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 rail
BLOAD0  VOUT0  0     I=0
BLOAD1  VOUT1  0     I=1m*tanh(max(v(VOUT1), 0)/0.1)
BLOAD10 VOUT10 0     I=10m*tanh(max(v(VOUT10), 0)/0.1)
CLOAD0  VOUT0  0     @CLOAD@
CLOAD1  VOUT1  0     @CLOAD@
CLOAD10 VOUT10 0     @CLOAD@

.control
pre_osdi @OSDI@
pre_set num_threads=1
save v(VIN) v(VOUT0) v(VOUT1) v(VOUT10)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set numdgt=15
wrdata wave.txt v(VIN) v(VOUT0) v(VOUT1) v(VOUT10)
echo "ripple_sine done"
.endc
.end
