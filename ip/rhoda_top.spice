*==============================================================================
* rhoda_top.spice   RHODA IP, the core with its output loads
*==============================================================================
.include rhoda_core.spice
.include rhoda_load.spice

.subckt rhoda_top D0 D1 D2 D3 D4 D5 D6 D7 CLK CALCLK RST_N SLEEP IREF VREF OUTP OUTN CAL_DONE VDDA VDDD VSS
xcore D0 D1 D2 D3 D4 D5 D6 D7 CLK CALCLK RST_N SLEEP IREF VREF OUTP OUTN CAL_DONE VDDA VDDD VSS rhoda_core
xload OUTP OUTN VSS rhoda_load
.ends rhoda_top
