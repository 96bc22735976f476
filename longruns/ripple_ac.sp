* ripple_ac.sp  supply rejection of the behavioural model against frequency

* ---- conditions -------------------------------------------------------------
.temp @TEMP@
.include @CARD@

* ---- sources ----------------------------------------------------------------
VIN    VIN    0      DC @VDD@ AC 1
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
set numdgt=15
op
let vout_0ma_v = v(vout0)
let vout_1ma_v = v(vout1)
let vout_10ma_v = v(vout10)
print vout_0ma_v vout_1ma_v vout_10ma_v

ac dec 20 1k 10meg
let psrr_0ma = -db(v(vout0))
let psrr_1ma = -db(v(vout1))
let psrr_10ma = -db(v(vout10))
set wr_singlescale
wrdata psrr.txt psrr_0ma psrr_1ma psrr_10ma
echo "ripple_ac done"
.endc
.end
