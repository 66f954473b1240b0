*==============================================================================
* rhoda_clkls.spice   Sample-clock gate, up-shift and latch clock tree
*==============================================================================
* ss-40: sizing/gmid.py at ss and -40 C, |VDS| 1 V

*---- tree inverter -----------------------------------------------------------
.subckt rhoda_clkls_inv A Y VDDA VSS params: wn=1u wp=2.5u
XMN Y A VSS  VSS  sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDA VDDA sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rhoda_clkls_inv

*==============================================================================
* Clock gate, up-shift and latch clock tree
*==============================================================================
.subckt rhoda_clkls CLK CKEN FORCE CKH0 CKH1 CKH2 CKH3 CKH4 CKH5 CKH6 CKH7 CKH8 CKH9
+ CKH10 CKH11 CKH12 CKH13 CKH14 CKH15 CKH16 CKH17 CKH18 FRC FRCB VDDA VDDD VSS

*---- clock gate --------------------------------------------------------------
* The kit's gate latches CKEN while CLK is low, so GCLK only starts or stops on a whole pulse.
XG   GCLK  CLK  CKEN VDDD VSS sg13g2_lgcp_1
XI0  GCLKB GCLK VDDD VSS      sg13g2_inv_2

*---- up-shift, A falls as CLK rises ------------------------------------------
XMNA A GCLK  VSS  VSS  sg13_hv_nmos w=8u   l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 175 uA ss-40 at 1.08 V, 6 x the PMOS
XMNB B GCLKB VSS  VSS  sg13_hv_nmos w=8u   l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPA A B     VDDA VDDA sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ 29 uA ss-40, long to limit crowbar
XMPB B A     VDDA VDDA sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

*---- root, with a copy on B for equal load -----------------------------------
XR  A R  VDDA VSS rhoda_clkls_inv wn=2u wp=5u  $ 5 branches and 20 fF wire, fan-out 3
XRD B RD VDDA VSS rhoda_clkls_inv wn=2u wp=5u
CWR R VSS 20f

*---- branches ----------------------------------------------------------------
XB0 R BR0 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u  $ 4 leaves and 8 fF wire, about 30 fF
XB1 R BR1 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
XB2 R BR2 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
XB3 R BR3 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
XB4 R BR4 VDDA VSS rhoda_clkls_inv wn=1u wp=2.5u
CWB0 BR0 VSS 8f
CWB1 BR1 VSS 8f
CWB2 BR2 VSS 8f
CWB3 BR3 VSS 8f
CWB4 BR4 VSS 8f

*---- leaves, one a latch and one dummy ---------------------------------------
XL0  BR0 CKH0  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u  $ one latch clock, 7 fF, and 3 fF wire
XL1  BR0 CKH1  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL2  BR0 CKH2  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL3  BR0 CKH3  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL4  BR1 CKH4  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL5  BR1 CKH5  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL6  BR1 CKH6  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL7  BR1 CKH7  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL8  BR2 CKH8  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL9  BR2 CKH9  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL10 BR2 CKH10 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL11 BR2 CKH11 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL12 BR3 CKH12 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL13 BR3 CKH13 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL14 BR3 CKH14 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL15 BR3 CKH15 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL16 BR4 CKH16 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL17 BR4 CKH17 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL18 BR4 CKH18 VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u
XL19 BR4 CKHD  VDDA VSS rhoda_clkls_inv wn=0.6u wp=1.5u

*---- dummy latch clock input -------------------------------------------------
XDT VSS  CKHD VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1     as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the latch's tail
XDC VDDA CKHD VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u  ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ its two precharge gates

*---- leaf wires, about 15 um each --------------------------------------------
CWL0  CKH0  VSS 3f
CWL1  CKH1  VSS 3f
CWL2  CKH2  VSS 3f
CWL3  CKH3  VSS 3f
CWL4  CKH4  VSS 3f
CWL5  CKH5  VSS 3f
CWL6  CKH6  VSS 3f
CWL7  CKH7  VSS 3f
CWL8  CKH8  VSS 3f
CWL9  CKH9  VSS 3f
CWL10 CKH10 VSS 3f
CWL11 CKH11 VSS 3f
CWL12 CKH12 VSS 3f
CWL13 CKH13 VSS 3f
CWL14 CKH14 VSS 3f
CWL15 CKH15 VSS 3f
CWL16 CKH16 VSS 3f
CWL17 CKH17 VSS 3f
CWL18 CKH18 VSS 3f
CWLD  CKHD  VSS 3f

*==============================================================================
* Force path
*==============================================================================

*---- force up-shift ----------------------------------------------------------
* FORCE is static while the DAC converts, so this path is sized for area, not speed.
XIF  FORCEB FORCE VDDD VSS sg13g2_inv_1
XMNF FA FORCE  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ 44 uA ss-40 at 1.08 V, 2.6 x the PMOS
XMNG FB FORCEB VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPF FA FB     VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 17 uA ss-40
XMPG FB FA     VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

*---- force buffers to the 19 latches -----------------------------------------
XF1 FA  FAI  VDDA VSS rhoda_clkls_inv wn=0.5u wp=1.25u  $ light load on the shifter node
XF2 FAI FRCB VDDA VSS rhoda_clkls_inv wn=2u   wp=5u     $ 19 latches, 0.12 pF with wire
XG1 FB  FBI  VDDA VSS rhoda_clkls_inv wn=0.5u wp=1.25u
XG2 FBI FRC  VDDA VSS rhoda_clkls_inv wn=2u   wp=5u     $ 19 latches, 0.33 pF with wire
CWF  FRC  VSS 40f  $ wire along the latch row, about 250 um
CWFB FRCB VSS 40f
.ends rhoda_clkls
