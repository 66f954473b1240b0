*==============================================================================
* rhoda_lsl.spice   Level-shifting latch and switch driver, one cell
*==============================================================================
* ss-40: sizing/gmid.py at ss and -40 C, |VDS| 1 V

.subckt rhoda_lsl D DB CKH FRC FRCB SP SN VDDA VSS params: k=1

*---- up-shift, A = not D, AB = D ---------------------------------------------
XMN1 A  D  VSS  VSS  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u $ 66 uA ss-40 at 1.08 V, 3.8 x the PMOS
XMN2 AB DB VSS  VSS  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
XMP1 A  AB VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 17 uA ss-40, long to limit crowbar
XMP2 AB A  VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

*---- sense-amplifier flip-flop -----------------------------------------------
* Precharged while CKH is low. At the rising edge SB falls for D = 1 and RB for D = 0.
XMT  T  CKH VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 mA ss-40, SB or RB falls in 100 ps at tt
XMI1 X1 AB  T    VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ full-swing inputs, sized for speed only
XMI2 X2 A   T    VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN3 SB RB  X1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 RB SB  X2   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 SB RB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 RB SB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1 SB CKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small clock load
XMC2 RB CKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*---- static set-reset latch, Q = 1 steers the cell to OUTP -------------------
* SB and RB return high in every precharge, Q and QB move only when the data does. FRC sets Q
* and blocks the reset, so a flip-flop frozen on data 0 by a clock stopped high is overridden.
* Q = not (SB and FRCB and QB)
XQP1 Q  SB   VDDA VDDA sg13_hv_pmos w=3u   l=0.4u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 124 uA/um ss-40, 17 unit inputs in 130 ps
XQP2 Q  FRCB VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static set
XQP3 Q  QB   VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold
XQN1 Q  QB   Q1   VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of 3 as one 0.5u, the late edge
XQN2 Q1 SB   Q2   VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XQN3 Q2 FRCB VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* QB = not ((RB or FRC) and Q)
XBP1 B1 FRC  VDDA VDDA sg13_hv_pmos w=6u   l=0.4u  ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ pair in series matches XQP1
XBP2 QB RB   B1   VDDA sg13_hv_pmos w=6u   l=0.4u  ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBP3 QB Q    VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ hold
XBN1 QB Q    B2   VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XBN2 B2 RB   VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XBN3 B2 FRC  VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u $ forced reset-off
* SB carries 3 um of PMOS gate less than RB
XSBD VDDA SB VDDA VDDA sg13_hv_pmos w=3u   l=0.4u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

*---- driver x k, SP = not (Q or SND), SN = not (QB or SPD) -------------------
* one driver unit for each unit switch (0.5u/0.4u)
XDPN1 SP Q   VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 160 uA ss-40 into 5 fF, the switch-on edge
XDPN2 SP SND VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDPP1 P1 Q   VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow late rise
XDPP2 SP SND P1   VDDA sg13_hv_pmos w=0.4u l=0.4u  ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDNN1 SN QB  VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDNN2 SN SPD VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNP1 N1 QB  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNP2 SN SPD N1   VDDA sg13_hv_pmos w=0.4u l=0.4u  ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u

*---- interlock, unit x k -----------------------------------------------------
* A gate rises only two inverter delays after the other has crossed mid-rail, when it is
* below 0.2 V. The switch turns on only below about 0.35 V, so mid-rail alone is too early.
XEP1N SPB SP  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP1P SPB SP  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP2N SPD SPB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP2P SPD SPB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN1N SNB SN  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN1P SNB SN  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2N SND SNB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2P SND SNB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u

*---- load equaliser, 17 - k dummy unit inputs on Q and QB --------------------
XQDN VSS  Q  VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={17-k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XQDP VDDA Q  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={17-k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBDN VSS  QB VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={17-k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XBDP VDDA QB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={17-k} as=0.102p ad=0.102p ps=1.28u pd=1.28u

*---- gate lines to the switch row, 1 fF + 1 fF per unit ----------------------
CWP SP VSS {1f+1f*k}
CWN SN VSS {1f+1f*k}
.ends rhoda_lsl
