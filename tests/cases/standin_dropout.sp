* ---------------------------------------------------------------------------
* standin_dropout.sp  known output against supply and load
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* ---- output -----------------------------------------------------------------
* Both levels move from their low-VIN to their high-VIN value within a few mV
* of 1.705 V, so each point of the bench sees one value exactly.
BSTEP STEP VSS V=0.5*(1 + tanh((v(VIN) - 1.705)/0.005))
RSTEP STEP VSS 1Meg
BOUT  VX   VSS V={low_level} + ({high_level} - {low_level})*v(STEP)
ROUT  VX   VOUT {rout}

* ---- pass gate --------------------------------------------------------------
BGATE GATE VSS V=v(VIN) - {vsg_low} - ({vsg_high} - {vsg_low})*v(STEP)

RIBIAS IBIAS VSS 100k
.ends cahoot_rail
