*==============================================================================
* rhoda_load.spice   Output loads, two 250 ohm rppd resistors
*==============================================================================
.subckt rhoda_load OUTP OUTN VSS
* rppd 260 ohm/sq: one square of 22 x 20.89 um, 250.0 ohm at tt and 27 C with the heads;
* 460 um2 keeps rsh mismatch far below the 0.3 % match budget
xrp OUTP VSS VSS rppd w=22u l=20.89u b=0 m=1
xrn OUTN VSS VSS rppd w=22u l=20.89u b=0 m=1
.ends rhoda_load
