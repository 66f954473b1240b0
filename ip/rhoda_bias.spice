* rhoda_bias: bias generator of RHODA with 5-bit + half-step full-scale trim.
*
* Function: IREF (10 uA) is sunk by a stacked NMOS diode pair (mirror Mrm on cascode Mrc), which
*   sets the unit mirror gate VN and the cascode gate VCN (= the IREF pin). Legs of the unit
*   NMOS device (0.245 uA) mirror it:
*     - the trim legs: 48 fixed units plus 1, 2, 4, 8, 16 units switched by TRIM[4:0] and a
*       half-unit leg (two units in series) switched by TRIM_H. Every leg is cascoded and its
*       current is steered, either into the replica node GR (bit high) or into VDDA (bit low),
*       so the mirror devices always conduct and a trim step injects no charge into VN; the
*       sum (48 + c + h/2) units is sunk from the replica;
*     - the replica: 4 unit tiles of the array (M1r, cascode M3r) wired as a low-voltage
*       cascode diode (M1r's gate on M3r's drain GR): M1r sees the array's drain voltage
*       (VCAS + VSG3) and GR takes any trimmed current at about VDDA - 1.3 V, where the NMOS
*       legs have headroom. Array current = 255/4 x the trimmed current;
*     - VB2: PMOS source follower M6r (the replica's compensation diode, at the density of the
*       array's M6u) from GR, with a pull-up Mpu that supplies the array's 255 x Ib plus M6r's
*       own 17 uA, so that every array gate G = VB2 - |VGS6(Ib)| equals GR. Mx holds M6r's
*       drain near the array's G level, so M6r works at the VSD of the M6u diodes;
*     - VB1: diode Md of the array's M7u device, fed by Mxb from the pull-up's own PMOS
*       reference Mpr: the array's 255 x Ib and the pull-up are ratios of one PMOS reference,
*       so M6r's share holds at every corner (G - GR within 1.3 mV at tt, slow_cold,
*       fast_hot; 2.5 mV at the crossings);
*     - VCAS: two PMOS diodes in series (Mct, Mcc at the M3 density), so the array's M1 drains
*       sit at VDDA - |VGS(Mct)| ~ VDDA - 0.9 V;
*     - VBPC: diode-connected sg13_hv_pmos W=4u L=1u at 10 uA for the comparator's tail.
*   The trim bits are shifted from VDDD to VDDA by static DCVSL shifters of hv devices.
*   No loop, no start-up circuit: every node is set by IREF through mirrors.
*
* Ports (in this order, as docs/interfaces.md lists them):
*   IREF        in   analog  10 uA sunk into the block (pin at VCN ~ 1.77 V at tt)
*   TRIM0..4    in   VDDD    trim code c (TRIM4 = MSB); full scale (48 + c)/64 of the
*                            code-16 value; code 16 = nominal 1.0 mA (0.9996 mA at tt)
*   TRIM_H      in   VDDD    adds half a unit (1/128 of nominal, 0.79 % of code 16)
*   VB2         out  analog  compensation bias for the array's M6u sources (sources 255 x Ib)
*   VB1         out  analog  gate of the array's Ib sinks M7u
*   VCAS        out  analog  gate of the array's PMOS cascodes M3
*   VBPC        out  analog  gate of a 10 uA diode PMOS W=4u L=1u at VDDA (comparator tail)
*   VDDA        supply 3.0-3.6 V; VDDD supply 1.08-1.32 V (input inverters of the shifters);
*   VSS         ground
*
* Budgets (RHODA plan, block table, rhoda_bias row; design review R1) and simulated figures
*   (benches/bias_trim.sp):
*   every one of the 32 codes within 1 % of (48 + c)/64 x the code-16 current at every corner:
*     <= 0.07 % at tt, slow_cold and fast_hot;
*   VB2 settles to 0.1 % within 350 ns of a trim step: 200 .. 300 ns for 16 -> 31 (the output
*     current itself takes 300 .. 450 ns to 0.1 %);
*   from 0 V within 700 ns: NOT met, ~1.5 us for VB2 and ~1.85 us for the output current to
*     0.1 % after a 100 ns supply ramp; the limit is each cell's G node slewing down from VDDA
*     with only its Ib (255 x 0.12 uA into ~15 pF), after VN and VB1 have charged;
*   bias, replica and Ib sinks <= 0.4 mW at 3.3 V with IREF's own branch: 117 uA, 0.39 mW
*     at code 16 (IREF 10, VBPC 10, VCAS 9.8, pull-up reference 4.9, VB1 15, pull-up 47.5 of
*     which 30.5 flow in the array's Ib sinks, replica 15.7, dumped trim legs 3.8).
*
* Sizes and reasons (tables sizing/tables/*_tt.csv; operating points simulated at tt):
*   unit NMOS mirror Mu: sg13_hv_nmos W=0.5u L=8u at 0.245 uA (0.49 uA/um at L 8u -> gm/ID 7.3,
*        table sg13_hv_nmos_tt); sigma(Vth) 7 mV/sqrt(4) -> 2.6 % per unit; the 48-unit leg
*        0.37 %, the 16-unit leg 0.65 %: code 0 against code 16 ~ 0.2 % (1 sigma). L 8u gives
*        gm/gds ~ 700; the cascode makes every unit see VDS = VN.
*   unit NMOS cascode Mc: sg13_hv_nmos W=0.5u L=1u (0.49 uA/um at L 1u: weak inversion):
*        VCN = VN + VGS(Mc) = 1.77 V; the legs need GR >= ~1.1 V (GR = 1.65 V at slow_cold).
*   steering switches: sg13_hv_nmos W=1u L=0.45u per unit, gates at VDDA / 0 from the shifter;
*        the fixed leg has an always-on one, so every leg drain sits at the same voltage.
*   reference: Mrm m=40 plus Mrf (W=0.5u L=10.5u, ~0.75 unit): 10 uA / 40.75 = 0.245 uA per
*        unit; Mrf sets the code-16 full scale to 1.00 mA at tt (0.9996 mA with IREF from
*        100 MOhm, as in benches/top.sp); Mrc m=41.
*   replica M1r/M3r: the array's M1u (W=2.7u L=4u) and M3u (W=2u L=0.5u), m = 4: 15.7 uA at
*        code 16. VSD(M3r) = VSG1 - VSG(Mct) = 0.40 V (0.36 V at slow_cold), VDsat 0.21 V.
*   M6r: the array's M6u (W=6u L=2u), m = 140 at 17 uA (0.12 uA per unit, the M6u density;
*        m trimmed in simulation so that G = GR within 1.3 mV); gm ~ 0.35 mS drives VB2 and,
*        through the M6u diodes, the 255 G nodes (~15 pF).
*   Mx:  sg13_hv_pmos W=20u L=1u m=3, gate on VCAS: M6r's VSD 0.50 V (0.30 .. 0.65 V).
*   Mpu: sg13_hv_pmos W=5u L=2u m=19 (2.5 uA each, 0.5 uA/um at L 2u -> gm/ID 7, table
*        sg13_hv_pmos_tt), VDsat ~ 0.2 V against VDDA - VB2 = |VGS1| - |VGS6| = 0.46 V
*        (0.40 V at slow_cold). Mpr: 2 units at 4.9 uA from a 20-unit leg of VN.
*   Mxb/Md: 6 units of Mpu (15 uA) into 128 M7u devices (W=0.5u L=16u): Ib = 0.119 uA.
*   Mct: sg13_hv_pmos W=5u L=2u m=4 at 9.8 uA (0.5 uA/um -> VSG 0.9 V, table sg13_hv_pmos_tt
*        L 2u: 0.48 uA/um at 0.90 V) sets M1's VSD = 0.9 V, above its VDsat (0.42 V).
*   Mcc: sg13_hv_pmos W=5u L=0.5u, the array's M3u density (1.96 uA/um) at 9.8 uA (40-unit leg).
*   VBPC: sg13_hv_pmos W=4u L=1u diode at 10 uA from a 41-unit leg (cascoded).
*   decoupling: cap_cmim 30u x 30u (1.35 pF) from VB2 to VDDA, 18u x 18u (0.49 pF) from VCAS
*        to VDDA (PMOS gates are referred to VDDA), 15u x 15u (0.34 pF) from VB1 to VSS (the
*        255 M7u gates add ~5 pF there).
*   shifters: input inverter at VDDD (hv PMOS W=2u L=0.4u, hv NMOS W=1u L=0.45u: hv gates take
*        VDDD, no lv gate sees VDDA); DCVSL pull-downs hv NMOS W=4u L=0.45u, weak cross-coupled
*        hv PMOS W=0.5u L=2u, so a 1.08 V input overrides them at slow_cold. Static: no current
*        once switched. At 3.6 V (fast_hot) their drains and the PMOS gates see the full VDDA,
*        above the kit's 3.3 V rating (design review R9).

.subckt rhoda_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H VB2 VB1 VCAS VBPC VDDA VDDD VSS

* --- reference: stacked NMOS diodes; IREF pin = VCN (cascode gate), VN = unit mirror gate ---
xmrc IREF IREF VN VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=41 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrm VN  VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=40 as=0.17p ad=0.17p ps=1.68u pd=1.68u
*   Mrf: a fraction (~0.75) of a unit in parallel, sets the code-16 full scale to 1.00 mA at tt
xmrf VN  VN  VSS VSS sg13_hv_nmos w=0.5u l=10.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- trim legs: unit mirror + unit cascode, steered to GR (bit high) or dumped to VDDA ---
*   the mirror devices conduct always, so a trim step injects no charge into VN.
* fixed 48 units (always-on steering switch, the same drop as the switched legs)
xc48 D48 IREF M48 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=48 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm48 M48 VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=48 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg48 GR  VDDA D48 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=48 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM0: 1 unit
xc1 D1 IREF M1 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm1 M1 VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1 GR   T0H  D1 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1 VDDA T0L  D1 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM1: 2 units
xc2 D2 IREF M2 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 M2 VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2 GR   T1H  D2 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 VDDA T1L  D2 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM2: 4 units
xc4 D4 IREF M4 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 M4 VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg4 GR   T2H  D4 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 VDDA T2L  D4 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM3: 8 units
xc8 D8 IREF M8 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 M8 VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg8 GR   T3H  D8 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd8 VDDA T3L  D8 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM4: 16 units
xc16 D16 IREF M16 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm16 M16 VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg16 GR   T4H  D16 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd16 VDDA T4L  D16 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM_H: half unit = two unit mirrors in series
xch  DH   IREF MH1 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh1 MH1  VN  MH2 VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh2 MH2  VN  VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgh  GR   THH  DH  VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdh  VDDA THL  DH  VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- replica tile, low-voltage cascode diode: M1r's gate on M3r's drain GR ---
xm1r AR GR   VDDA VDDA sg13_hv_pmos w=2.7u l=4u ng=1 m=4 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xm3r GR VCAS AR   VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- VB2: follower M6r from GR; pull-up Mpu supplies the array's 255 x Ib and M6r's own current ---
xm6r D6R GR  VB2  VDDA sg13_hv_pmos w=6u l=2u ng=1 m=140 as=2.04p ad=2.04p ps=12.68u pd=12.68u
*   Mx holds M6r's drain near the array's G level (VCAS + VSG(Mx) ~ VDDA - 1.1 V), so M6r works
*   at nearly the VSD of the array's diodes M6u and its DIBL matches theirs over temperature.
xmx  VSS VCAS D6R  VDDA sg13_hv_pmos w=20u l=1u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmpu VB2 VPU VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 m=19 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* --- VB1: diode Md of the array's M7u device, fed from the pull-up's own reference ---
*   Mxb (6 units of Mpu) feeds Md (128 M7u devices): Ib = Ix / 128, and both the array's
*   255 x Ib and the pull-up are ratios of one PMOS reference, so M6r's current
*   (19 - 6 x 255/128 = 7 units, ~17 uA) holds at every corner. The M7u gates (~5 pF) sit on
*   this node, charged by Ix (15 uA) instead of IREF: VN stays light and fast.
xmxb VB1 VPU VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmd  VB1 VB1 VSS  VSS  sg13_hv_nmos w=0.5u l=16u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-up reference Mpr (2 units of Mpu) on a 20-unit leg of VN (4.9 uA)
xmpr VPU VPU VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpl VPU VN  VSS  VSS  sg13_hv_nmos w=0.5u l=8u ng=1 m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- VCAS: Mct over Mcc, sunk by a 40-unit leg (9.8 uA) ---
*   Mct sets the array's M1 drains at VDDA - VSG(Mct); Mcc has the array's M3 density.
xmct CT   CT   VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmcc VCAS VCAS CT   VDDA sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmcl VCAS VN  VSS  VSS  sg13_hv_nmos w=0.5u l=8u ng=1 m=40 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- VBPC: diode PMOS W=4u L=1u at 10 uA (41-unit cascoded leg) ---
xmbp VBPC VBPC VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcbp VBPC IREF DBP VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=41 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbl DBP  VN   VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=41 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- decoupling (kit MIM) ---
xcd2 VB2  VDDA cap_cmim w=30u l=30u
xcdc VCAS VDDA cap_cmim w=18u l=18u
xcd1 VB1  VSS  cap_cmim w=15u l=15u

* --- trim bits VDDD -> VDDA ---
xls0 TRIM0  T0H T0L VDDA VDDD VSS rhoda_bias_ls
xls1 TRIM1  T1H T1L VDDA VDDD VSS rhoda_bias_ls
xls2 TRIM2  T2H T2L VDDA VDDD VSS rhoda_bias_ls
xls3 TRIM3  T3H T3L VDDA VDDD VSS rhoda_bias_ls
xls4 TRIM4  T4H T4L VDDA VDDD VSS rhoda_bias_ls
xlsh TRIM_H THH THL VDDA VDDD VSS rhoda_bias_ls
.ends rhoda_bias

* rhoda_bias_ls: static up-shifter of one trim bit (used only inside rhoda_bias).
*   A in (VDDD level), Z out (VDDA level, Z = A), ZB out (VDDA level, not A), VDDA, VDDD, VSS
*   supplies. hv devices only.
.subckt rhoda_bias_ls A Z ZB VDDA VDDD VSS
* input inverter at VDDD: complement AB
xpi AB A VDDD VDDD sg13_hv_pmos w=2u l=0.4u  ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni AB A VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DCVSL: strong NMOS pull-downs, weak cross-coupled PMOS loads
xn1 ZB A  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 Z  AB VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 ZB Z  VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 Z  ZB VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rhoda_bias_ls
