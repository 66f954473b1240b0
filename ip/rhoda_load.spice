*==============================================================================
* rhoda_load.spice   Output loads, two 250 ohm rppd resistors
*==============================================================================
.subckt rhoda_load OUTP OUTN VSS
xrp OUTP VSS VSS rppd w=22u l=20.89u b=0 m=1  $ 260 ohm/sq, 250.0 ohm with the heads at tt, 27 C
xrn OUTN VSS VSS rppd w=22u l=20.89u b=0 m=1  $ 460 um2 keeps rsh mismatch far below 0.3 %
.ends rhoda_load
