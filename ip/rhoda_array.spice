* rhoda_array: 8-bit current-steering cell array of RHODA (4/4 segmented), 19 cells.
*
* Function: 15 unary cells of 16 LSB and binary cells of 8, 4, 2, 1 LSB, each steering its
*   current to OUTP or OUTN through a PMOS switch pair. Every cell is built from one unit tile
*   of the threshold-voltage-compensated current source (Lee et al., HDTV DAC, sec. III, Fig. 3):
*     M1u  PMOS current source, source VDDA, gate on the cell's own node G;
*     M6u  diode PMOS beside it (source VB2, gate = drain = G), in weak inversion;
*     M7u  NMOS sink of Ib (drain G, gate VB1, source VSS).
*   So G = VB2 - |VGS6(Ib)| and I1 ~ (VDDA - VB2 + |Vth6| - |Vth1| + Vov6 ...)^2: the current
*   follows the difference of two neighbouring thresholds, and global and gradient threshold
*   shifts cancel. Local mismatch rises by sqrt(2); the unit area is sized for that.
*   A cell of weight k is k tiles: one instance of m = k per role (M1, M6, M7, cascode M3,
*   switches M2/M5), never narrower devices for smaller weights. Each cell has its own G node.
*   The kit draws one mismatch sample per instance with sigma / sqrt(m W L): right for one cell.
*
* Ports (in this order, as docs/interfaces.md lists them):
*   SP0..SP18  in   VDDA-level  switch gate to OUTP of cell i; low = cell current to OUTP
*   SN0..SN18  in   VDDA-level  switch gate to OUTN of cell i; low = cell current to OUTN
*              cell i = 0..3: binary weights 1, 2, 4, 8 LSB (D0..D3); i = 4..18: unary T1..T15
*   VB2        in   analog      compensation bias: sources of the diode PMOS M6u (from rhoda_bias,
*                               sources 255 x Ib into the array)
*   VB1        in   analog      gate of the NMOS Ib sinks M7u (from rhoda_bias)
*   VCAS       in   analog      gate of the PMOS cascodes M3 (from rhoda_bias)
*   OUTP, OUTN out  analog      output currents into the loads, 0 .. 0.25 V (0.28 V at corners)
*   VDDA       supply 3.0-3.6 V; VSS ground
*
* Budgets (RHODA plan, block table, rhoda_array row; design review R4):
*   I_LSB = 1 mA / 255 = 3.92 uA; unit sigma(I)/I <= 1.5 %, M6u and M7u included, M7u's share
*   <= 1/3 of the variance; unary cell output impedance >= 25 MOhm; switch drain junctions
*   <= 0.25 pF per output in all.
*
* Unit tile, sizes and reasons (tables sizing/tables/*_tt.csv, |VDS| = 1 V, 27 C; operating
*   points from benches/bias_trim.sp at tt, code 16):
*   M1u  sg13_hv_pmos W=2.7u L=4u: 3.92 uA / 2.7 um = 1.45 uA/um at L 4u -> gm/ID 3.0
*        (table sg13_hv_pmos_tt: 1.45 uA/um at VSG 1.31 V; simulated 3.03, VSG 1.30 V). Low
*        gm/ID keeps every threshold term small: sigma(Vth1) = 4.5 mV/sqrt(10.8) = 1.37 mV
*        -> 0.41 % of I; sigma(beta) = 0.4 %/sqrt(10.8) = 0.12 %. VDsat 0.42 V (simulated),
*        VSD 0.9 V (set by VCAS). Small gate (10.8 um^2) keeps each G node quick.
*   M6u  sg13_hv_pmos W=6u L=2u diode at Ib = 0.119 uA: 0.02 uA/um at L 2u -> weak inversion,
*        gm/ID 20.5 (simulated; table sg13_hv_pmos_tt: 22.4 at 0.0089 uA/um, 20.4 at
*        0.017 uA/um), VSG 0.85 V with its body at VDDA. Its threshold adds
*        3.0 x 4.5 mV/sqrt(12) = 0.39 % (the sqrt(2) of the technique). Its high gm/ID divides
*        the Ib term: a change dIb/Ib moves G by dIb/Ib / 20.5, i.e. I1 by 3.0/20.5 = 0.15 x dIb/Ib.
*   M7u  sg13_hv_nmos W=0.5u L=16u at 0.119 uA (0.24 uA/um at L 16u, gm/ID 6.1 simulated):
*        sigma(Ib) = 6.1 x 7 mV/sqrt(8) = 1.5 % -> 0.22 % of I1. Its gate sits on VB1.
*   Unit estimate: sqrt(0.41^2 + 0.39^2 + 0.22^2 + 0.12^2 + 0.1^2) = 0.63 % (budget 1.5 %).
*   Simulated while sizing (variants of benches/linearity.sp, not kept and not repeated since;
*   10 seeds x 15 unary cells, tt): unary sigma 0.22 %
*   (0.90 % unit-equivalent, which includes the kit's 3 nm dW/dL draws that m does not divide:
*   3 nm / 2.7 um and 3 nm / 4 um = 0.13 % per cell); with mismatch on one role at a time,
*   unit-equivalent M1 0.65 %, M6 0.38 %, M7 0.44 %: M7's share of the variance 25 % (<= 1/3).
*   M3u  sg13_hv_pmos W=2u L=0.5u cascode: 1.96 uA/um, gm/ID ~ 6.7 (table sg13_hv_pmos_tt,
*        L 0.6u row), VDsat 0.21 V, gm/gds 100 (simulated); VSD 0.83 V at tt, 0.42 V at
*        slow_cold. Small gate: VCAS carries 255 of them and must slew at start-up.
*   M2u/M5u sg13_hv_pmos W=0.5u L=0.4u switch (sized with the latch driver): 7.8 uA/um at
*        L 0.4u -> VSG ~ 1.0 V without body effect (table sg13_hv_pmos_tt); with its body at
*        VDDA, Vth 1.15 V and the switch source sits at 1.57 V (tt). In saturation it is a
*        second cascode. Drain junction per unit ad = 0.17 um^2, pd = 1.68 um, 255 units per
*        output: 31 fF of drain junction per output (simulated, OUTP at 0.125 V, tt), 54 fF
*        with the gate-drain overlaps (budget 0.25 pF for the junctions).
*        Gate levels: on = 0 V puts the switch source X at 1.5 .. 1.6 V at every corner; a low
*        level above ~0.15 V pushes M3 out of saturation at slow_cold (VSD 0.42 V, VDsat
*        0.21 V). Off = any level >= ~1.8 V (X + 0.2 V) turns the switch fully off.
*   Unary cell output impedance (simulated, OUTP 0 .. 0.25 V): 9.4 GOhm tt, 11.7 GOhm
*   slow_cold, 0.35 GOhm fast_hot (junction leakage at 125 C), against the 25 MOhm budget.
*   Bulks of all PMOS on VDDA (one n-well), NMOS on VSS.
*   Junction areas per finger strip: as = ad = W x 0.34u, ps = pd = 2 x (W + 0.34u).

.subckt rhoda_array SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16
+ SP17 SP18 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18
+ VB2 VB1 VCAS OUTP OUTN VDDA VSS
* binary cells, weights 1, 2, 4, 8 LSB
xc0  SP0  SN0  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=1
xc1  SP1  SN1  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=2
xc2  SP2  SN2  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=4
xc3  SP3  SN3  VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_cell k=8
* unary cells T1..T15, 16 LSB each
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

* rhoda_cell: one cell of weight k = k unit tiles (used only inside rhoda_array).
*   SP, SN in (switch gates), VB2, VB1, VCAS in (bias), OUTP, OUTN out, VDDA, VSS supplies.
*   Internal nodes: G (the cell's own compensated gate), A (M1 drain), X (switch common source).
.subckt rhoda_cell SP SN VB2 VB1 VCAS OUTP OUTN VDDA VSS k=1
* compensated current source
xm1 A G VDDA VDDA sg13_hv_pmos w=2.7u l=4u ng=1 m={k} as=0.918p ad=0.918p ps=6.08u pd=6.08u
xm6 G G VB2 VDDA sg13_hv_pmos w=6u l=2u ng=1 m={k} as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm7 G VB1 VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode
xm3 X VCAS A VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m={k} as=0.68p ad=0.68p ps=4.68u pd=4.68u
* switch pair
xm2 OUTP SP X VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 OUTN SN X VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rhoda_cell
