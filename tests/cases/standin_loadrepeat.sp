* ---------------------------------------------------------------------------
* standin_loadrepeat.sp  known output over repeated load edges
* ---------------------------------------------------------------------------

.subckt cahoot_rail VIN VSS VOUT VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* ---- output -----------------------------------------------------------------
* A dip after each rising edge and a peak after each falling edge, flat at
* HEAVY and LIGHT between them
VWAVE WAVE VSS PWL(0 {light} 10u {light} 10.5u {dip1} 12u {heavy} 15u {heavy}
+ 15.5u {peak1} 17u {light} 20u {light} 20.5u {dip2} 22u {heavy} 23u {heavy}
+ 23.5u {peak2} 25u {light} 26u {light} 26.5u {dip3} 28u {heavy} 28.5u {heavy}
+ 29u {peak3} 31u {light} 40u {light})

* Sines of whole periods ride on the flat stretches the bench reads for
* ringing, 2 MHz from 13.5 us to 15 us and 1 MHz from 34.5 us on.
BOUT VOUT VSS V=v(WAVE)
+ + {ring_heavy}*sin(2*pi*2e6*time)*(time > 13.5e-6)*(time < 15e-6)
+ + {ring_light}*sin(2*pi*1e6*time)*(time > 34.5e-6)

RIBIAS IBIAS VSS 100k
.ends cahoot_rail
