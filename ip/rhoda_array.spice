*==============================================================================
* rhoda_array.spice   Threshold-compensated current-cell array, 4/4 segmented
*==============================================================================
.subckt rhoda_array SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16
+ SP17 SP18 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18
+ VB2 VB1 VCAS OUTP OUTN VDDA VSS

*---- binary cells, 1 2 4 8 LSB -----------------------------------------------
xc0  SP0  SN0  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=1
xc1  SP1  SN1  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=2
xc2  SP2  SN2  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=4
xc3  SP3  SN3  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=8

*---- unary cells T1..T15, 16 LSB ---------------------------------------------
xc4  SP4  SN4  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc5  SP5  SN5  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc6  SP6  SN6  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc7  SP7  SN7  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc8  SP8  SN8  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc9  SP9  SN9  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc10 SP10 SN10 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc11 SP11 SN11 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc12 SP12 SN12 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc13 SP13 SN13 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc14 SP14 SN14 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc15 SP15 SN15 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc16 SP16 SN16 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc17 SP17 SN17 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
xc18 SP18 SN18 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=16
.ends rhoda_array

*==============================================================================
* Cell of weight k: k unit tiles, every role at m = k
*==============================================================================
.subckt rhoda_cell SP SN VB2 VB1 VCAS OUTP OUTN VDDA VSS k=1

*---- compensated source ------------------------------------------------------
* G = VB2 - VSG(M6), so the cell current follows the difference of the M1 and M6
* thresholds of its own tile. Ib is 0.357 uA a tile, so the gate node (65 fF) slews at
* 5.5 mV/ns from VDDA at start-up and follows VB2 with a time constant of 8.5 ns.
xm1 A G   VDDA VDDA sg13_hv_pmos w=2.7u  l=4u    ng=1 m={k} as=0.918p ad=0.918p ps=6.08u  pd=6.08u  $ 3.92 uA, gm/ID 3, sigma(I) 0.41 %
xm6 G G   VB2  VDDA sg13_hv_pmos w=10.4u l=1.15u ng=1 m={k} as=3.536p ad=3.536p ps=21.48u pd=21.48u $ Ib at 0.034 uA/um, gm/ID 20.6, 12 um2: 0.39 % of I
xm7 G VB1 VSS  VSS  sg13_hv_nmos w=0.87u l=9.3u  ng=1 m={k} as=0.296p ad=0.296p ps=2.42u  pd=2.42u  $ Ib 0.357 uA, gm/ID 6.1, 8 um2: sigma(Ib) 1.5 %

*---- cascode and switches ----------------------------------------------------
xm3 X    VCAS A VDDA sg13_hv_pmos w=2u   l=0.5u ng=1 m={k} as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/gds 100, VDsat 0.21 V
xm2 OUTP SP   X VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 31 fF drain junction per output
xm5 OUTN SN   X VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rhoda_cell
