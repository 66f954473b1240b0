* rhoda_clkls: sample-clock level shifter and buffer tree of RHODA (VDDD in, VDDA out).
*
* Function: shifts CLK (VDDD level, 100 MHz) up to VDDA with a DCVSL stage of hv devices and
* distributes it through one balanced tree of hv inverters to 19 leaves, one per rhoda_lsl:
* A (DCVSL node, falls at CLK's rising edge) -> root -> 5 branches -> 4 leaves each (20 leaves:
* 19 CKH outputs and one dummy leaf with the same load), so every leaf sees the same path and load.
*
* Ports:
*   CLK          in   VDDD-level sample clock (from 50 ohm, 200 ps edges in the benches)
*   CKH0..CKH18  out  VDDA-level clock to the latch of cell i, in phase with CLK (rising with
*                     CLK's rising edge); each drives one rhoda_lsl CKH input
*   VDDA         supply 3.0..3.6 V;  VDDD supply 1.08..1.32 V (one sg13g2 inverter);  VSS ground
* No lv gate sees more than VDDD: CLK and its inverse reach only the gates of the hv NMOS pair.
*
* Budget (RHODA plan, block table): clock skew <= 30 ps; latches, drivers and clock tree together
* <= 3.0 mW at 100 MHz, 3.3 V; CLK edge to switch gate <= 1.5 ns at slow_cold with rhoda_lsl.
* Measured in benches/switch_path.sp: skew < 0.1 ps (schematic, identical leaves); CLK 50% to
* CKH 50% 0.53 ns tt, 0.75 ns slow_cold, 0.85 ns at ss/3.0 V/125 C; tree power 0.69 mW at tt.
*
* Sizing (gm/ID tables in sizing/tables, |VDS| = 1 V; "ss-40" = sizing/gmid.py --corner ss
* --temp -40, run for this sizing):
* - Input pair: the hv NMOS gate sees at most VDDD; sg13_hv_nmos L 0.45u at VGS 1.08 V gives
*   21.9 uA/um ss-40 (30.6 uA/um tt), so W = 8u: 175 uA at ss/-40 C/1.08 V against the
*   cross-coupled sg13_hv_pmos W 0.5u L 1u, 58 uA/um at VSG 3.0 V ss-40 -> 29 uA (ratio 6). Only
*   A's falling edge is timed (it makes CKH's rising edge): 154 ps tt, 297 ps slow_cold. A's rise
*   (CKH's fall, the flip-flops' precharge) is slow and has the half period.
* - The B side carries a copy of the root inverter so that both DCVSL nodes see the same load.
* - Tree, fan-out about 3 per stage on hv inverters (W_P = 2.5 W_N for equal edges): leaf
*   0.6u/1.5u drives one CKH (latch clock input: tail 2u/0.45u and two 0.5u/0.4u precharge
*   gates, about 7 fF, plus 3 fF of wire); branch 1u/2.5u drives 4 leaves (about 22 fF) and
*   8 fF of wire; root 2u/5u drives 5 branches (about 40 fF) and 20 fF of wire. Larger stages
*   were tried (root 3u/8u, branch 1.5u/4u, leaf 0.8u/2u): same delay (A slowed by the larger
*   root), 0.2 mW more.
.subckt rhoda_clkls_inv A Y VDDA VSS params: wn=1u wp=2.5u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDA VDDA sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rhoda_clkls_inv

.subckt rhoda_clkls CLK CKH0 CKH1 CKH2 CKH3 CKH4 CKH5 CKH6 CKH7 CKH8 CKH9 CKH10 CKH11 CKH12
+ CKH13 CKH14 CKH15 CKH16 CKH17 CKH18 VDDA VDDD VSS
* ---- complement of CLK (VDDD domain)
XI0 CLKB CLK VDDD VSS sg13g2_inv_2
* ---- DCVSL up-shift: A falls when CLK rises
XMNA A CLK VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB B CLKB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPA A B VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB B A VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- root (and its copy on B)
XR A R VDDA VSS rhoda_clkls_inv wn=2u wp=5u
XRD B RD VDDA VSS rhoda_clkls_inv wn=2u wp=5u
CWR R VSS 20f
* ---- branches
XB0 R BR0 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
XB1 R BR1 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
XB2 R BR2 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
XB3 R BR3 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
XB4 R BR4 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
* wire estimate: branch nets, about 50 um of Metal3 each
CWB0 BR0 VSS 8f
CWB1 BR1 VSS 8f
CWB2 BR2 VSS 8f
CWB3 BR3 VSS 8f
CWB4 BR4 VSS 8f
* ---- leaves (CKH in phase with CLK: A and three inversions)
XL0 BR0 CKH0 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL1 BR0 CKH1 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL2 BR0 CKH2 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL3 BR0 CKH3 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL4 BR1 CKH4 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL5 BR1 CKH5 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL6 BR1 CKH6 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL7 BR1 CKH7 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL8 BR2 CKH8 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL9 BR2 CKH9 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL10 BR2 CKH10 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL11 BR2 CKH11 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL12 BR3 CKH12 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL13 BR3 CKH13 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL14 BR3 CKH14 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL15 BR3 CKH15 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL16 BR4 CKH16 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL17 BR4 CKH17 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL18 BR4 CKH18 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL19 BR4 CKHD VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
* ---- dummy leaf load: the clock input of one rhoda_lsl (tail 2u/0.45u, two precharge 0.5u/0.4u)
XDT VSS CKHD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDC VDDA CKHD VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- wire estimate: leaf nets, about 15 um each
CWL0 CKH0 VSS 3f
CWL1 CKH1 VSS 3f
CWL2 CKH2 VSS 3f
CWL3 CKH3 VSS 3f
CWL4 CKH4 VSS 3f
CWL5 CKH5 VSS 3f
CWL6 CKH6 VSS 3f
CWL7 CKH7 VSS 3f
CWL8 CKH8 VSS 3f
CWL9 CKH9 VSS 3f
CWL10 CKH10 VSS 3f
CWL11 CKH11 VSS 3f
CWL12 CKH12 VSS 3f
CWL13 CKH13 VSS 3f
CWL14 CKH14 VSS 3f
CWL15 CKH15 VSS 3f
CWL16 CKH16 VSS 3f
CWL17 CKH17 VSS 3f
CWL18 CKH18 VSS 3f
CWLD CKHD VSS 3f
.ends rhoda_clkls
