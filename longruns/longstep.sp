* longstep.sp  pseudo-random load steps on the behavioural model

* ---- conditions -------------------------------------------------------------
.temp @TEMP@
.option method=gear reltol=1e-4
.include @CARD@

* ---- sources ----------------------------------------------------------------
VIN    VIN    0      @VDD@
VREF0  VREF0  0      0.4
RREF   VREF0  VREF   20k
IBIAS  VIN    IBIAS  2u
RBIAS  VIN    IBIAS  10Meg
RT3    TRIM3  0      1k
RT2    TRIM2  0      1k
RT1    TRIM1  0      1k
RT0    TRIM0  0      1k

* ---- model and stepped load -------------------------------------------------
NDUT VIN 0 VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 rail
.include @LOAD@
BLOAD  VOUT   0      I=v(LOADSET)*tanh(max(v(VOUT), 0)/0.1)
CLOAD  VOUT   0      @CLOAD@

.control
pre_osdi @OSDI@
pre_set num_threads=1
save v(VOUT)
tran 5n @STOP@ 0 10n
set wr_singlescale
set numdgt=15
wrdata vout.txt v(VOUT)
echo "longstep done"
.endc
.end
