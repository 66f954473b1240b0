*==============================================================================
* rhoda_latches.spice   Latch row: clock branches, 19 latches and drivers
*==============================================================================
* ss-40: sizing/gmid.py at ss and -40 C, |VDS| 1 V

*---- tree inverter -----------------------------------------------------------
.subckt rhoda_latches_inv A Y VDDA VSS params: wn=1u wp=2.5u
XMN Y A VSS  VSS  sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDA VDDA sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rhoda_latches_inv

*==============================================================================
* Row in the array's column order
*==============================================================================
.subckt rhoda_latches CKR FRC FRCB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18
+ VDDA VSS

*---- branches, one for every four columns ------------------------------------
XB0 CKR BR0 VDDA VSS rhoda_latches_inv wn=1u wp=2.5u  $ 4 leaves and the branch wire, about 30 fF
XB1 CKR BR1 VDDA VSS rhoda_latches_inv wn=1u wp=2.5u
XB2 CKR BR2 VDDA VSS rhoda_latches_inv wn=1u wp=2.5u
XB3 CKR BR3 VDDA VSS rhoda_latches_inv wn=1u wp=2.5u
XB4 CKR BR4 VDDA VSS rhoda_latches_inv wn=1u wp=2.5u

*---- leaves, one for each latch and one dummy --------------------------------
XL4  BR0 CKH4  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u  $ one latch clock, 7 fF, and its wire
XL5  BR0 CKH5  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL6  BR0 CKH6  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL7  BR0 CKH7  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL8  BR1 CKH8  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL9  BR1 CKH9  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL10 BR1 CKH10 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL11 BR1 CKH11 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL0  BR2 CKH0  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL1  BR2 CKH1  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL2  BR2 CKH2  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL3  BR2 CKH3  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL12 BR3 CKH12 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL13 BR3 CKH13 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL14 BR3 CKH14 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL15 BR3 CKH15 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL16 BR4 CKH16 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL17 BR4 CKH17 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XL18 BR4 CKH18 VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u
XLD  BR4 CKHD  VDDA VSS rhoda_latches_inv wn=0.6u wp=1.5u

*---- dummy latch clock input, the last branch's fourth leaf ------------------
XDT VSS  CKHD VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1     as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the latch's tail
XDC VDDA CKHD VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ its two precharge gates
XBD VSS  BR4  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the last branch's line is 3.5 fF short of the others'

*---- latches and drivers -----------------------------------------------------
* A cell of weight k gets u = 16 (k + 14) / 30 driver units, rounded. Each gate line carries
* about 14 units' worth of fixed wire (its column and jog here, its stub in the array), which
* drivers of k units left to the cell of 1 almost alone: its SN edge came 1.5 ns after the
* others'. Unit-width fingers only, so the cell of 16 keeps 16.
X4   T4  TB4  CKH4  FRC FRCB SP4  SN4  VDDA VSS rhoda_lsl u=16
X5   T5  TB5  CKH5  FRC FRCB SP5  SN5  VDDA VSS rhoda_lsl u=16
X6   T6  TB6  CKH6  FRC FRCB SP6  SN6  VDDA VSS rhoda_lsl u=16
X7   T7  TB7  CKH7  FRC FRCB SP7  SN7  VDDA VSS rhoda_lsl u=16
X8   T8  TB8  CKH8  FRC FRCB SP8  SN8  VDDA VSS rhoda_lsl u=16
X9   T9  TB9  CKH9  FRC FRCB SP9  SN9  VDDA VSS rhoda_lsl u=16
X10  T10 TB10 CKH10 FRC FRCB SP10 SN10 VDDA VSS rhoda_lsl u=16
X11  T11 TB11 CKH11 FRC FRCB SP11 SN11 VDDA VSS rhoda_lsl u=16
X0   T0  TB0  CKH0  FRC FRCB SP0  SN0  VDDA VSS rhoda_lsl u=8
X1   T1  TB1  CKH1  FRC FRCB SP1  SN1  VDDA VSS rhoda_lsl u=9
X2   T2  TB2  CKH2  FRC FRCB SP2  SN2  VDDA VSS rhoda_lsl u=10
X3   T3  TB3  CKH3  FRC FRCB SP3  SN3  VDDA VSS rhoda_lsl u=12
X12  T12 TB12 CKH12 FRC FRCB SP12 SN12 VDDA VSS rhoda_lsl u=16
X13  T13 TB13 CKH13 FRC FRCB SP13 SN13 VDDA VSS rhoda_lsl u=16
X14  T14 TB14 CKH14 FRC FRCB SP14 SN14 VDDA VSS rhoda_lsl u=16
X15  T15 TB15 CKH15 FRC FRCB SP15 SN15 VDDA VSS rhoda_lsl u=16
X16  T16 TB16 CKH16 FRC FRCB SP16 SN16 VDDA VSS rhoda_lsl u=16
X17  T17 TB17 CKH17 FRC FRCB SP17 SN17 VDDA VSS rhoda_lsl u=16
X18  T18 TB18 CKH18 FRC FRCB SP18 SN18 VDDA VSS rhoda_lsl u=16
.ends rhoda_latches

*==============================================================================
* Level-shifting latch and switch driver, one cell
*==============================================================================
.subckt rhoda_lsl D DB CKH FRC FRCB SP SN VDDA VSS params: u=1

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

*---- driver x u, SP = not (Q or SND), SN = not (QB or SPD) --------------------
XDPN1 SP Q   VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={u} as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 160 uA ss-40 into 5 fF, the switch-on edge
XDPN2 SP SND VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDPP1 P1 Q   VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow late rise
XDPP2 SP SND P1   VDDA sg13_hv_pmos w=0.4u l=0.4u  ng=1 m={u} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDNN1 SN QB  VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={u} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDNN2 SN SPD VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNP1 N1 QB  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNP2 SN SPD N1   VDDA sg13_hv_pmos w=0.4u l=0.4u  ng=1 m={u} as=0.136p ad=0.136p ps=1.48u pd=1.48u

*---- interlock, unit x u -----------------------------------------------------
* A gate rises only two inverter delays after the other has crossed mid-rail, when it is
* below 0.2 V. The switch turns on only below about 0.35 V, so mid-rail alone is too early.
XEP1N SPB SP  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP1P SPB SP  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP2N SPD SPB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP2P SPD SPB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN1N SNB SN  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN1P SNB SN  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2N SND SNB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2P SND SNB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={u} as=0.102p ad=0.102p ps=1.28u pd=1.28u

*---- load equaliser, 17 - u dummy unit inputs on Q and QB --------------------
XQDN VSS  Q  VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={17-u} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XQDP VDDA Q  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={17-u} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBDN VSS  QB VSS  VSS  sg13_hv_nmos w=0.4u l=0.45u ng=1 m={17-u} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XBDP VDDA QB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u  ng=1 m={17-u} as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends rhoda_lsl
