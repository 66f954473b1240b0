*==============================================================================
* rhoda_bias.spice   Bias generator with 5-bit and half-step full-scale trim
*==============================================================================
.subckt rhoda_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H SLEEP VB2 VB1 VCAS VBPC VDDA VDDD VSS

*---- reference ---------------------------------------------------------------
* IREF enters at the legs' cascode gate and flows through Mrc into Mrm, whose gate VN is
* driven by the follower Mf. The loop holds Mrm at exactly IREF and settles VN with a time
* constant of 44 ns against the pin's 1 pF, where a plain diode takes 78 ns.
xmrc IREF IREF Y    VSS  sg13_hv_nmos w=0.5u l=1u   ng=1 m=21 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.48 uA each, the legs' cascode density
xmrm Y    VN   VSS  VSS  sg13_hv_nmos w=0.5u l=8u   ng=1 m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ with Mrf 20.4 units: 0.49 uA a unit
xmrf Y    VN   VSS  VSS  sg13_hv_nmos w=0.5u l=17.5u ng=1 m=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.46 of a unit: 1.000 mA at tt, code 16
xmf  FD   IREF VN   VSS  sg13_hv_nmos w=0.5u l=1u   ng=1 m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4.9 uA at the Mrc density: Mrm sees VDS = VN
xmfd VN   VN   VSS  VSS  sg13_hv_nmos w=0.5u l=8u   ng=1 m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ Mf's load
xcpi IREF VSS  cap_cmim w=22u l=22u                                                               $ 0.73 pF, 12 % peaking without the source's 1 pF

*---- trim legs ---------------------------------------------------------------
* Every leg conducts always, steered into the replica (bit high) or dumped into VDDA, so a
* trim step injects no charge into VN.
* fixed 48 units
xc48 D48 IREF M48 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=48 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm48 M48 VNM VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=48 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit 0.49 uA, 0.98 uA/um, gm/ID 4.9
xg48 GR  VDDA D48 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=48 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM0: 1 unit
xc1 D1 IREF M1 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm1 M1 VNM VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1 GR   T0H  D1 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1 VDDA T0L  D1 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM1: 2 units
xc2 D2 IREF M2 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 M2 VNM VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2 GR   T1H  D2 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 VDDA T1L  D2 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM2: 4 units
xc4 D4 IREF M4 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 M4 VNM VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg4 GR   T2H  D4 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 VDDA T2L  D4 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM3: 8 units
xc8 D8 IREF M8 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 M8 VNM VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg8 GR   T3H  D8 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd8 VDDA T3L  D8 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM4: 16 units
xc16 D16 IREF M16 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm16 M16 VNM VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg16 GR   T4H  D16 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd16 VDDA T4L  D16 VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM_H: half unit = two unit mirrors in series
xch  DH   IREF MH1 VSS sg13_hv_nmos w=0.5u l=1u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh1 MH1  VNM MH2 VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh2 MH2  VNM VSS VSS sg13_hv_nmos w=0.5u l=8u  ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgh  GR   THH  DH  VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdh  VDDA THL  DH  VSS sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- replica tile ------------------------------------------------------------
* Low-voltage cascode diode: GR is the array's gate voltage for the trimmed current.
xm1r AR GR   VDDA VDDA sg13_hv_pmos w=2.7u l=4u   ng=1 m=8 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ 8 tiles at 3.92 uA: gm 94 uS on GR
xm3r GR VCAS AR   VDDA sg13_hv_pmos w=2u   l=0.5u ng=1 m=8 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ the array's M3u, VSD 0.40 V

*---- VB2 ---------------------------------------------------------------------
* M6r follows GR at the density of the array's M6u, so every gate G equals GR. Its current
* sets how fast VB2 drags the 17 pF of gate nodes after a trim step. Mpu supplies it
* together with the array's 255 Ib.
xm6r D6R GR   VB2  VDDA sg13_hv_pmos w=10.4u l=1.15u ng=1 m=105 as=3.536p ad=3.536p ps=21.48u pd=21.48u $ 39 uA, gm 0.8 mS: 22 ns into 17 pF
xmx  VSS VCAS D6R  VDDA sg13_hv_pmos w=20u   l=1u    ng=1 m=6   as=6.8p   ad=6.8p   ps=40.68u pd=40.68u $ 6.5 uA each: M6r keeps VSD >= 0.26 V
xmpu VB2 VPU  VDDA VDDA sg13_hv_pmos w=2.5u  l=1u    ng=1 m=54  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u  $ 2.45 uA each, VDsat 0.2 V within 0.41 V

*---- VB1 ---------------------------------------------------------------------
* Ib and the pull-up are ratios of one PMOS reference, so M6r's share holds at every corner.
xmxb VB1 VPU  VDDA VDDA sg13_hv_pmos w=2.5u  l=1u    ng=1 m=16  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u  $ 39 uA
xmd  VB1 VB1  VSS  VSS  sg13_hv_nmos w=0.87u l=9.3u  ng=1 m=110 as=0.296p ad=0.296p ps=2.42u  pd=2.42u  $ 110 M7u tiles: Ib 0.357 uA
xmpr VPU VPU  VDDA VDDA sg13_hv_pmos w=2.5u  l=1u    ng=1 m=2   as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
xmpl VPU VNM  VSS  VSS  sg13_hv_nmos w=0.5u  l=8u    ng=1 m=10  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ 4.9 uA

*---- VCAS --------------------------------------------------------------------
* The array's M1 drains sit at VDDA - VSG(Mct) ~ VDDA - 0.9 V.
xmct CT   CT   VDDA VDDA sg13_hv_pmos w=5u   l=2u   ng=1 m=8  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u $ 0.5 uA/um: VSG 0.9 V
xmcc VCAS VCAS CT   VDDA sg13_hv_pmos w=5u   l=0.5u ng=1 m=2  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u $ the M3u density
xmcl VCAS VNM  VSS  VSS  sg13_hv_nmos w=0.5u l=8u   ng=1 m=40 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ 19.6 uA

*---- VBPC --------------------------------------------------------------------
xmbp VBPC VBPC VDDA VDDA sg13_hv_pmos w=4u   l=1u   ng=1 m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ comparator tail reference
xcbp VBPC IREF DBP  VSS  sg13_hv_nmos w=0.5u l=1u   ng=1 m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbl DBP  VNM  VSS  VSS  sg13_hv_nmos w=0.5u l=8u   ng=1 m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 9.8 uA

*---- decoupling --------------------------------------------------------------
xcd2 VB2  VDDA cap_cmim w=30u l=30u $ 1.35 pF
xcdc VCAS VDDA cap_cmim w=18u l=18u $ 0.49 pF
xcd1 VB1  VSS  cap_cmim w=15u l=15u $ 0.34 pF

*---- start-up ----------------------------------------------------------------
* No reset reaches this block, so two flags end the start-up by themselves. S stays high
* until VN conducts. It lifts the pin and VN, and holds VCAS at VSS so that the cascodes are
* on when the gates come down. K stays low until the pull-up mirror conducts. It charges VB1
* until Ix takes over and holds VB2 up meanwhile. VB2 must be held, because with IREF late
* the VB1 kick draws more Ib than the partial Mpu supplies, VB2 and the gates collapse, and
* the output takes over 1 us to recover. Once up, every kick device is off and only SU's
* 1.5 uA pull-up keeps flowing, so a later loss of IREF re-arms S.
xsu1 SU1  VSS  SUT  VDDA sg13_hv_pmos w=0.5u l=8u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 in series: 1.5 uA
xsu2 SU2  VSS  SU1  VDDA sg13_hv_pmos w=0.5u l=8u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu3 SU3  VSS  SU2  VDDA sg13_hv_pmos w=0.5u l=8u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu4 SU   VSS  SU3  VDDA sg13_hv_pmos w=0.5u l=8u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsd  SU   VN   VSS  VSS  sg13_hv_nmos w=0.5u l=8u   ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 3.9 uA at VN, trips near 40 % of it
xcsu SU   VDDA cap_cmim w=5u l=5u                                                            $ follows the supply ramp
xi1p SUB  SU   VDDA VDDA sg13_hv_pmos w=1u   l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n SUB  SU   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p S    SUB  VDDA VDDA sg13_hv_pmos w=2u   l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n S    SUB  VSS  VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkpi VDDA S    IREF VSS  sg13_hv_nmos w=4u   l=1u   ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lifts the pin to VDDA - 1 V
xkca VCAS S    VSS  VSS  sg13_hv_nmos w=2u   l=1u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkdn K    S    VSS  VSS  sg13_hv_nmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkup K    VPU  VDDA VDDA sg13_hv_pmos w=2.5u l=1u   ng=1 m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 4.9 uA once VPU is up
xck  K    VSS  cap_cmim w=5u l=5u
xkb1 VB1  K    VDDA VDDA sg13_hv_pmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 13 uA, two thirds of Ix
xkb2 VB2  K    VDDA VDDA sg13_hv_pmos w=2u   l=1u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.1 mA, carries the Ib that the VB1 kick draws

*---- sleep -------------------------------------------------------------------
* SLH is high in sleep. Mf is cut and Mrm becomes a diode, so IREF keeps its pin and VN near
* their operating point, while the mirrors' gate line VNM is parted from VN and grounded. At
* wake VNM takes its charge from Mf in a few ns. The start-up flags are held off, since with
* IREF lost in sleep they would fire the kicks. Each pull-up and pull-down only meets a line
* whose own source is already off, so nothing fights in sleep.
xlss SLEEP SLH SLL VDDA VDDD VSS rhoda_bias_ls
xsmf FD   SLH  VDDA VDDA sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4.9 uA at 20 mV
xsy  Y    SLH  VN   VSS  sg13_hv_nmos w=2u  l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA at 30 mV
xsvs VN   SLL  VNM  VSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 kohm into the 2 pF line: 4 ns
xsvn VNM  SLH  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ every mirror off
xssu SUT  SLH  VDDA VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the 1.5 uA chain
xssd SU   SLH  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ S low: no kick
xsk  K    SLL  VDDA VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspu VPU  SLL  VDDA VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Mpu, Mxb, Mkup off
xsb1 VB1  SLH  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ every M7u off
xsca VCAS SLL  VDDA VDDA sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ every cascode off: the array's current stops

*---- trim bits VDDD -> VDDA --------------------------------------------------
xls0 TRIM0  T0H T0L VDDA VDDD VSS rhoda_bias_ls
xls1 TRIM1  T1H T1L VDDA VDDD VSS rhoda_bias_ls
xls2 TRIM2  T2H T2L VDDA VDDD VSS rhoda_bias_ls
xls3 TRIM3  T3H T3L VDDA VDDD VSS rhoda_bias_ls
xls4 TRIM4  T4H T4L VDDA VDDD VSS rhoda_bias_ls
xlsh TRIM_H THH THL VDDA VDDD VSS rhoda_bias_ls
.ends rhoda_bias

*==============================================================================
* Static up-shifter of one trim bit, hv devices only
*==============================================================================
.subckt rhoda_bias_ls A Z ZB VDDA VDDD VSS

*---- input inverter at VDDD --------------------------------------------------
xpi AB A VDDD VDDD sg13_hv_pmos w=2u l=0.4u  ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hv gates take VDDD
xni AB A VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- DCVSL -------------------------------------------------------------------
xn1 ZB A  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.08 V input overrides the loads
xn2 Z  AB VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 ZB Z  VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak cross-coupled loads
xp2 Z  ZB VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rhoda_bias_ls
