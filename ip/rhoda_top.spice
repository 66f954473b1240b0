* rhoda_top: the RHODA IP, the core with its two output loads.
*
* Ports: as rhoda_core (D0..D7, CLK, CALCLK, RST_N, IREF, VREF, OUTP, OUTN, CAL_DONE, VDDA,
*   VDDD, VSS). OUTP and OUTN are the voltages across the two 250 ohm rppd loads (0 .. 250 mV);
*   the 2 pF per output of the specification is the user's load, outside the IP.
.include rhoda_core.spice
.include rhoda_load.spice

.subckt rhoda_top D0 D1 D2 D3 D4 D5 D6 D7 CLK CALCLK RST_N IREF VREF OUTP OUTN CAL_DONE VDDA VDDD VSS
xcore D0 D1 D2 D3 D4 D5 D6 D7 CLK CALCLK RST_N IREF VREF OUTP OUTN CAL_DONE VDDA VDDD VSS rhoda_core
xload OUTP OUTN VSS rhoda_load
.ends rhoda_top
