*==============================================================================
* rhoda_clkls.spice   Sample-clock gate, up-shift, clock root and force
*==============================================================================
* ss-40: sizing/gmid.py at ss and -40 C, |VDS| 1 V

*---- tree inverter -----------------------------------------------------------
.subckt rhoda_clkls_inv A Y VDDA VSS params: wn=1u wp=2.5u
XMN Y A VSS  VSS  sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDA VDDA sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rhoda_clkls_inv

*==============================================================================
* Clock gate, up-shift and root
*==============================================================================
.subckt rhoda_clkls CLK CKEN FORCE CKR FRC FRCB VDDA VDDD VSS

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
* CKR is the trunk along the latch row, which carries the five branches and their wire.
XR  A CKR VDDA VSS rhoda_clkls_inv wn=2u wp=5u  $ 5 branches and the drawn trunk (44 fF), fan-out 6
XRD B RD  VDDA VSS rhoda_clkls_inv wn=2u wp=5u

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
XF2 FAI FRCB VDDA VSS rhoda_clkls_inv wn=2u   wp=5u     $ 19 latches, 0.35 pF with the drawn row
XG1 FB  FBI  VDDA VSS rhoda_clkls_inv wn=0.5u wp=1.25u
XG2 FBI FRC  VDDA VSS rhoda_clkls_inv wn=2u   wp=5u     $ 19 latches, 0.55 pF with the drawn row
.ends rhoda_clkls
