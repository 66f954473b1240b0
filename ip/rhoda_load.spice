*==============================================================================
* rhoda_load.spice   Output loads, two 250 ohm rppd strings of four segments
*==============================================================================
* Each load is four equal segments in series (62.5 ohm each), drawn interleaved with the
* other load's. A string rather than parallel segments, so that a segment on the wrong output
* changes the netlist and LVS finds it.
.subckt rhoda_load OUTP OUTN VSS
xp1 OUTP p1  VSS rppd w=22.58u l=5.16u b=0 m=1  $ 260 ohm/sq, 62.5 ohm with its two heads at tt, 27 C
xp2 p1   p2  VSS rppd w=22.58u l=5.16u b=0 m=1  $ w widened from 22u for the heads: 466 um2 a load,
xp3 p2   p3  VSS rppd w=22.58u l=5.16u b=0 m=1  $ no less than the single 460 um2 device, so the
xp4 p3   VSS VSS rppd w=22.58u l=5.16u b=0 m=1  $ rsh mismatch stays far below 0.3 %
xn1 OUTN n1  VSS rppd w=22.58u l=5.16u b=0 m=1  $ same segments, so the ratio is 1 by construction
xn2 n1   n2  VSS rppd w=22.58u l=5.16u b=0 m=1
xn3 n2   n3  VSS rppd w=22.58u l=5.16u b=0 m=1
xn4 n3   VSS VSS rppd w=22.58u l=5.16u b=0 m=1
.ends rhoda_load
