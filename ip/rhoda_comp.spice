*==============================================================================
* rhoda_comp.spice   PMOS-input StrongARM calibration comparator
*==============================================================================

*---- hv inverters at VDDA ----------------------------------------------------
.subckt rhoda_comp_invh A Y VDDA VSS params: wn=1u wp=2u
XMN Y A VSS  VSS  sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDA VDDA sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rhoda_comp_invh

.subckt rhoda_comp_invd A Y VDDA VSS params: wn=1u wp=2u ld=2u
XMN Y A VSS  VSS  sg13_hv_nmos w={wn} l={ld} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDA VDDA sg13_hv_pmos w={wp} l={ld}  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rhoda_comp_invd

*---- up-shifter VDDD to VDDA -------------------------------------------------
* The pull-downs see only VDDD on their gates, so the loads are long and narrow to be overpowered
* at slow_cold (1.08 V, -40 C).
.subckt rhoda_comp_ups IN OUT OUTB VDDA VDDD VSS
XNI INB  IN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XPI INB  IN   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XN1 OUTB IN   VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ 21 uA/um at VGS 1.0 V: 84 uA
XN2 OUT  INB  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XP1 OUTB OUT  VDDA VDDA sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 31 uA/um at 3.3 V: 10 uA, ratio 8
XP2 OUT  OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rhoda_comp_ups

*==============================================================================
* Comparator
*==============================================================================
.subckt rhoda_comp OUTP OUTN VREF CKC DONE SLEEP VBPC CMP VDDA VDDD VSS

*---- clock and DONE in -------------------------------------------------------
XUCK  CKC  CKH  CKHB VDDA VDDD VSS rhoda_comp_ups
XICK1 CKHB CK1  VDDA VSS rhoda_comp_invh wn=1u wp=2u
XICK2 CK1  CKB  VDDA VSS rhoda_comp_invh wn=2u wp=4u

*---- late reset release ------------------------------------------------------
* The reset switches open 2.5 ns (tt) to 2.9 ns (fast_hot) after the tail starts. The pair's
* channels (960 um2 each) draw their charge from DP and DN as the tail turns on. Released
* together, the drains fell to -0.6 V, forward-biased the reset drains and upset the first phase.
XICK3 CKB  CKD1 VDDA VSS rhoda_comp_invd wn=0.5u wp=1u ld=2u  $ L 2u: about 0.8 ns a stage
XICK4 CKD1 CKD2 VDDA VSS rhoda_comp_invd wn=0.5u wp=1u ld=2u
XICK5 CKD2 CKD3 VDDA VSS rhoda_comp_invd wn=0.5u wp=1u ld=2u
XICK6 CKD3 CKR  VDDA VSS rhoda_comp_invh wn=2u wp=4u   $ four 4u reset switches

*---- DONE --------------------------------------------------------------------
XUDN  DONE DNH  DNHB VDDA VDDD VSS rhoda_comp_ups
XIDN1 DNH  DN1  VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIDN2 DN1  ISO  VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIDN3 ISO  CON  VDDA VSS rhoda_comp_invh wn=1u wp=2u

*---- sleep -------------------------------------------------------------------
* VBPC goes to VDDA, so MT is off whatever the clock does. The bias's VBPC leg is off in sleep.
XUSL  SLEEP SLH SLL VDDA VDDD VSS rhoda_comp_ups
XSBP  VBPC  SLL VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*==============================================================================
* Input networks
*==============================================================================

*---- OUTP --------------------------------------------------------------------
* The pair's gates follow TAIL by some 0.1 V while it decides. The switch and the inner MIM keep
* that kick inside, and the switches are large because their on-resistance mismatch turns the
* kick's relaxation into offset (0.6 mV sigma with 0.6u/0.45u switches, 0.1 mV with 4u/4u).
XSP  OUTP CON INP VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ 3.4 kohm at tt, sigma(dVth) 2.5 mV: 0.1 % of R
XCIP INP  VSS     cap_cmim w=50u l=50u                                                        $ 3.75 pF against the pair's 3 pF
XHP  INP  ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ holds INP at VSS while isolated

*---- VREF, a copy of OUTP's source impedance ---------------------------------
XRR  VREF VRN VSS rppd w=22u l=21u b=0                                                         $ the load's size, 251 ohm typ
XCR  VRN  VSS     cap_cmim w=36.5u l=36.5u                                                     $ as the array's 2 pF load
XSR  VRN  CON INN VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCIN INN  VSS     cap_cmim w=50u l=50u
XHN  INN  ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*---- OUTN dummy --------------------------------------------------------------
* A gate of the pair's size with source, drain and well at VSS loads OUTN as OUTP is loaded in
* both states of DONE, without oxide stress.
XSD  OUTN CON DUM VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCID DUM  VSS     cap_cmim w=50u l=50u
XHD  DUM  ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDL VSS  DUM VSS VSS sg13_hv_pmos w=320u l=3u ng=16 as=61.2p ad=54.4p ps=366.1u pd=325.4u

*==============================================================================
* StrongARM
*==============================================================================

*---- current-limited tail ----------------------------------------------------
* MT mirrors rhoda_bias's diode (4u/1u at 10 uA), so the pair runs near 0.28 V of overdrive
* instead of the 2 V a bare clock switch would give it. XCB takes the charge that NT pushes
* through MT's Cgd, so VBPC (a 10 uA diode node) moves little.
XCB  VBPC VDDA    cap_cmim w=18u l=18u                                                           $ 0.49 pF
XMT  NT   VBPC VDDA VDDA sg13_hv_pmos w=4u  l=1u   ng=1 m=25 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 250 uA: decision 12 ns at fast_hot, 18 ns at 150 uA
XMCK TAIL CKB  NT   VDDA sg13_hv_pmos w=16u l=0.4u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u        $ 0.2 V drop, NT 2.06 V at slow_cold
CWT  TAIL VSS 30f                                                                              $ well of M3/M4, ~400 um2 of NW

*---- input pair --------------------------------------------------------------
* Wells on VDDA: the body effect lifts TAIL from 1.2 to 1.8 V, so the pair stays saturated until
* the cross-coupled pair conducts (DP near 1.6 V). With wells on TAIL it ran in triode there and
* the offset of M3/M4 reached the input almost undivided.
XM1 DP INP TAIL VDDA sg13_hv_pmos w=320u l=3u ng=16 as=61.2p ad=54.4p ps=366.1u pd=325.4u  $ 0.39 uA/um, gm/ID 6.2, Vov 0.28 V
XM2 DN INN TAIL VDDA sg13_hv_pmos w=320u l=3u ng=16 as=61.2p ad=54.4p ps=366.1u pd=325.4u  $ sigma(dVth) 0.2 mV, L 3u against the 3 nm draw

*---- cross-coupled pair ------------------------------------------------------
* OUTP above VREF starves M1, so DN rises first and ON wins. The wells of M3/M4 sit on TAIL.
* On their own sources, the gate-to-well capacitance coupled DP into ON ahead of conduction and
* the latch decided against a 5 mV input.
XM3 OP ON DP  TAIL sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u  $ sigma(dVth) 1.0 mV, about 0.16 mV at the input
XM4 ON OP DN  TAIL sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XM5 OP ON VSS VSS  sg13_hv_nmos w=20u l=1u ng=2 as=6.8p  ad=3.4p ps=41.36u pd=20.68u  $ sigma(dVth) 2.2 mV; L 2u cost 1.5 ns at fast_hot
XM6 ON OP VSS VSS  sg13_hv_nmos w=20u l=1u ng=2 as=6.8p  ad=3.4p ps=41.36u pd=20.68u

*---- reset to VSS ------------------------------------------------------------
* Sized to sink the tail current (250 uA) during the late release with DP and DN near 0 V.
XR1 DP CKR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR2 DN CKR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR3 OP CKR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR4 ON CKR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*==============================================================================
* Decision hold and down-shift
*==============================================================================

*---- SR latch at VDDA --------------------------------------------------------
* Both outputs rest low in reset, so SB = RB = 1 and the NAND latch holds. Three inverters
* sharpen the slow, current-limited output edge. With one, the latch flipped on a 1 ns edge and
* 3 of 40 bench runs stopped with a too small timestep.
XIA1 ON  SA1 VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIA2 SA1 SA2 VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIA3 SA2 SB  VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIB1 OP  RA1 VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIB2 RA1 RA2 VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIB3 RA2 RB  VDDA VSS rhoda_comp_invh wn=1u wp=2u
* SB and RB, high while idle, drive the bottom of each stack, so the inner nodes rest at VSS.
* With them on top, an inner node floated while idle and slow_cold operating points failed.
XQN1 Q  QB QA  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQN2 QA SB VSS VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQP1 Q  SB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQP2 Q  QB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN1 QB Q  BA  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN2 BA RB VSS VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP1 QB RB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP2 QB Q  VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*---- down-shift to VDDD ------------------------------------------------------
* The hv pull-downs take VDDA on their gates and never see more than VDDD on their drains.
XD1  DL1  Q   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ ratio above 10 against XL1
XD2  DL2  QB  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XL1  DL1  DL2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2  DL2  DL1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XON  CMP  DL1 VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XOP  CMP  DL1 VDDD VDDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XONB CMPB DL2 VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ twin load on DL2
XOPB CMPB DL2 VDDD VDDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
.ends rhoda_comp
