* rhoda_comp: calibration comparator of RHODA (sg13_hv at VDDA, lv only at VDDD)
*
* Function: compares the array output OUTP (code 0xFF during calibration, about 250 mV) with
* VREF (250 mV) once per CKC high phase and holds the decision on CMP until the next one.
* Two-stage dynamic comparator (double tail, PMOS input):
*   stage 1, current-limited: clock switch MCK in series with MT, an IREF mirror (gate VBPC,
*     15 x 10 uA), feeds the PMOS pair M1/M2; the pair integrates its drain currents on DP/DN,
*     reset to VSS while CKC is low. The pair runs at about 0.25 V overdrive, not 2 V.
*   stage 2: NMOS inputs M3/M4 (gates DP/DN) into a cross-coupled latch M5..M8 precharged to
*     VDDA; it has no tail (M3/M4 are off while DP/DN are reset), so it regenerates on its own
*     current, not on the limited one.
*   then hv inverters and a NOR SR latch at VDDA, and a down-shift to VDDD (hv NMOS pull-downs
*     XD1/XD2 into cross-coupled lv PMOS loads; no lv gate sees more than VDDD).
* Input networks: OUTP -> isolation switch XSP -> INP; VREF -> rppd 250 ohm + MIM 2 pF (the
*   copy of OUTP's 250 ohm || 2 pF) -> matched switch XSR -> INN; OUTN -> dummy switch XSD ->
*   dummy load, so OUTN sees what OUTP sees. Behind each switch a 2 pF MIM: the narrow switch
*   (2.8 kohm) and that MIM keep the pair's kickback inside the comparator while it decides,
*   so a mismatch of the outer networks (a 10 ohm VREF source resistance, the array's
*   junctions) hardly moves the offset (0.7 mV per 10 ohm with a 4u switch and no inner MIM,
*   below the 0.04 mV resolution with them).
*   DONE high opens the three switches and ties INP, INN and the dummy node to VSS.
* Idle: with CKC low no path conducts (tail off, stage 2 inputs off, static CMOS elsewhere).
*
* Ports (fixed order):
*   OUTP  in   analog  array output, 0..250 mV (isolated when DONE is high: < 1 fF left on it)
*   OUTN  in   analog  array's other output: dummy switch and dummy load only
*   VREF  in   analog  250 mV reference (through the internal rppd + MIM network)
*   CKC   in   VDDD    comparator clock: high = evaluate, low = reset
*   DONE  in   VDDD    CAL_DONE: high opens the isolation switches
*   VBPC  in   VDDA    gate of rhoda_bias's diode sg13_hv_pmos W=4u L=1u carrying 10 uA
*   CMP   out  VDDD    1 when OUTP > VREF at the last evaluation, held until the next one
*   VDDA, VDDD, VSS    supplies 3.0-3.6 V, 1.08-1.32 V, ground
*
* Budget (architecture, rhoda_comp row and review R3): offset 3 sigma <= 1.5 mV including
*   kickback (limit 4 mV at every seed and corner); decision within 20 ns at 1 mV overdrive;
*   <= 0.1 pF on OUTP once isolated; idle current ~0 with CKC low.
* Measured (benches/comp_offset.sp, seeds 1..10): offset sigma 0.42 (slow_cold) .. 0.54 mV
*   (fast_hot), worst |offset| 0.92 mV; decision 11.9 .. 13.2 ns; isolated OUTP 0.43 fF;
*   idle 0.25 nA (tt), 0.05 uA (fast_hot, leakage).
*
* Mismatch used for sizing (kit mismatch library, sg13g2_moshv_mismatch): hv PMOS sigma(Vth) = 4.5 mV/sqrt(W L), hv NMOS
*   7 mV/sqrt(W L); both also draw an absolute 3 nm on L and W per device, which does not fall
*   with area: a 60-device Monte Carlo of one hv PMOS at W=160u gave sigma(Vgs at fixed I) =
*   0.45 mV at L=1.5u but 0.28 mV at L=3u, so the pair is long.
* Tables: sizing/tables/sg13_hv_pmos_tt.csv, sg13_hv_nmos_tt.csv (tt, 27 C, |VDS| = 1 V).
* Junction areas: as=ad=W*0.34u, ps=pd=2*(W+0.34u) per diffusion strip (ng fingers: ng+1
*   strips, drains on the inner ng/2).

* ---------------------------------------------------------------------------------------------
* hv inverter at VDDA (clock and DONE buffers, SR-latch inputs); minimum L, speed is not at stake
.subckt rhoda_comp_invh A Y VDDA VSS params: wn=1u wp=2u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDA VDDA sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rhoda_comp_invh

* ---------------------------------------------------------------------------------------------
* up-shifter VDDD -> VDDA, cross-coupled (no static current). OUTB falls when IN is high.
* The lv inverter makes the complement at VDDD (its gates see VDDD only); the hv NMOS pull-downs
* see VDDD on their gates: at slow_cold (1.08 V, -40 C) they must still overpower the PMOS
* loads, so the loads are long and narrow. hv NMOS L=0.45u at VGS 1.0 V: 21 uA/um (table
* hv_nmos L=0.45u), W=4u: 84 uA; hv PMOS L=2u at |VGS| 3.3 V: 31 uA/um (table hv_pmos L=2u),
* W=0.3u: ~10 uA, a ratio of about 8.
.subckt rhoda_comp_ups IN OUT OUTB VDDA VDDD VSS
XNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 OUT INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rhoda_comp_ups

* ---------------------------------------------------------------------------------------------
.subckt rhoda_comp OUTP OUTN VREF CKC DONE VBPC CMP VDDA VDDD VSS

* --- level shifters in: CKC -> CK1 (high = evaluate) and CKB (low = evaluate); DONE -> ISO
*     (high = isolated) and CON (high = connected) -------------------------------------------
XUCK CKC CKH CKHB VDDA VDDD VSS rhoda_comp_ups
XICK1 CKHB CK1 VDDA VSS rhoda_comp_invh wn=1u wp=2u
* CKB drives MCK (16u) and the two DP/DN reset switches: a 2x stage
XICK2 CK1 CKB VDDA VSS rhoda_comp_invh wn=2u wp=4u
XUDN DONE DNH DNHB VDDA VDDD VSS rhoda_comp_ups
XIDN1 DNH DN1 VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIDN2 DN1 ISO VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIDN3 ISO CON VDDA VSS rhoda_comp_invh wn=1u wp=2u

* --- input networks --------------------------------------------------------------------------
* isolation switches, all three alike: hv NMOS (the signal is near 250 mV, the gate at VDDA
* gives ~2.7 V of overdrive); W=0.6u L=0.45u: 2.7 kohm at VGS 3.3 V, 2.9 kohm at 3.0 V
* (simulated, tt; table hv_nmos L=0.45u: 395 uA/um saturated at VGS 3 V). With the 2 pF MIM
* and the pair's gate behind it, ~7 ns: the kickback charge mostly stays inside during a
* decision; calibration leaves 400 ns to settle (over 50 time constants). Off: 0.2 um2 of
* drain junction, 0.43 fF measured on OUTP.
XSP OUTP CON INP VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* inner-node MIM, 2 pF (36.5 x 36.5 um at 1.5 fF/um2): absorbs the pair's gate charge; its
* kit mismatch, 1 %/sqrt(area in um2), is 0.03 %
XCIP INP VSS cap_cmim w=36.5u l=36.5u
* hold switch: ties INP to VSS while isolated, so nothing floats; small, it only holds
XHP INP ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* VREF network: the copy of OUTP's source impedance, rppd 250 ohm (22 x 21 um, the load's size:
* 251 ohm typ, 226 bcs, 276 wcs) and 2 pF MIM (as the array's output load)
XRR VREF VRN VSS rppd w=22u l=21u b=0
XCR VRN VSS cap_cmim w=36.5u l=36.5u
XSR VRN CON INN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCIN INN VSS cap_cmim w=36.5u l=36.5u
XHN INN ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* OUTN's dummy: the same switch, MIM, hold switch, and a gate of the pair's size (S/D/B at VSS,
* so no oxide stress), so that OUTN is loaded as OUTP in both states of DONE
XSD OUTN CON DUM VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCID DUM VSS cap_cmim w=36.5u l=36.5u
XHD DUM ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDL VSS DUM VSS VSS sg13_hv_pmos w=160u l=3u ng=8 as=34p ad=27.2p ps=203u pd=163u

* --- tail: current limit in series with the clock switch ----------------------------------------
* MT: mirror of rhoda_bias's diode (W=4u L=1u, 10 uA: 2.5 uA/um at |VGS| 1.05 V, gm/ID 4.7,
* table hv_pmos L=1u): m=15 gives 150 uA, 75 uA per pair side. MT sits at VDDA so its source
* never moves; its drain node NT swings, and the MIM XCB on VBPC (0.49 pF to VDDA) takes the
* charge that NT pushes through MT's Cgd, so VBPC (a 10 uA diode node) moves little.
XCB VBPC VDDA cap_cmim w=18u l=18u
XMT NT VBPC VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MCK: clock switch, on with CKB low; its source NT is ~1.3 V below its well (body effect), so
* 16u/0.4u to keep its drop well below MT's headroom at VDDA 3.0 V
XMCK TAIL TG NT VDDA sg13_hv_pmos w=16u l=0.4u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u
* tail gate TG = NAND(CK1, OP, ON): MCK conducts while CKC is high and stage 2 has not yet
* decided; once OP or ON falls the tail stops, so TAIL and the pair's gates do not swing on to
* VDDA after the decision (that swing, leaking through the isolation switches, left a residue
* on INP/INN that biased the next comparison 100 ns later)
XTN1 TG OP TGA VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN2 TGA ON TGB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN4 TG ON TGC VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN5 TGC OP TGB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN3 TGB CK1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTP1 TG OP VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTP2 TG ON VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTP3 TG CK1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* n-well of the pair (well estimate: ~2000 um2 of NW to substrate)
CWT TAIL VSS 150f

* --- stage 1: input pair, integrating on DP/DN ------------------------------------------------
* M1/M2: offset is set here. 75 uA in W=160u: 0.47 uA/um; at L=3u between the L=2u row
* (|VGS| 0.90 V, gm/ID 7.1) and the L=4u row (1.02 V, gm/ID 5.2): |VGS| ~0.96 V, Vth 0.69 V,
* overdrive ~0.27 V, gm/ID ~6. Area 480 um2: sigma(dVth) = 4.5 mV x sqrt(2)/sqrt(480) = 0.29 mV;
* the 3 nm L draw adds 0.1 % of current / gm/ID 6 x sqrt(2) = 0.24 mV; Monte Carlo of the
* device: 0.39..0.43 mV for the pair. L=1.5u at the same W gave 0.64 mV (measured 0.77 mV in
* the comparator), which is why L is 3u. Wells tied to TAIL: no body effect, so TAIL sits at
* ~1.2 V and the pair stays saturated while DP/DN rise to stage 2's threshold (~0.7 V).
XM1 DP INP TAIL TAIL sg13_hv_pmos w=160u l=3u ng=8 as=34p ad=27.2p ps=203u pd=163u
XM2 DN INN TAIL TAIL sg13_hv_pmos w=160u l=3u ng=8 as=34p ad=27.2p ps=203u pd=163u
* reset of DP/DN to VSS while CKC is low; small (charge injection is common mode)
XR1 DP CKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 DN CKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- stage 2: NMOS-input latch, precharged to VDDA ---------------------------------------------
* M3/M4: fire when DP/DN cross ~0.6 V (Vth 0.57 V at L=4u, table hv_nmos); by then stage 1 has
* a gain of about gm/ID x V(DP) = 6 x 0.65 ~ 4. Their sigma(dVth) = 7 mV x sqrt(2)/sqrt(160) =
* 0.78 mV (Monte Carlo 0.87 mV) / 4 = 0.2 mV at the input. W=40u L=4u: at 20 uA gm/ID 8.5
* (0.5 uA/um, table hv_nmos L=4u).
XM3 YP DP VSS VSS sg13_hv_nmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XM4 YN DN VSS VSS sg13_hv_nmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
* cross-coupled latch: behind the gain of both stages; its share measured 0.13 mV sigma at
* 4u/1u (hv_nmos L=1u gm/ID 9 at 2 uA/um, hv_pmos L=1u gm/ID 7 at 1 uA/um)
XM5 OP ON YP VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 ON OP YN VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 OP ON VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 ON OP VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* precharge of OP/ON and YP/YN to VDDA while CKC is low (CK1 low)
XP1 OP CK1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 ON CK1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 YP CK1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 YN CK1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- SR latch at VDDA: OUTP > VREF -> DN rises first -> ON falls -> S high -> Q high -----------
* equal inverters on OP and ON keep the latch's two sides loaded alike; during reset S = R = 0
* and the NOR latch holds
XIA ON S VDDA VSS rhoda_comp_invh wn=1u wp=2u
XIB OP R VDDA VSS rhoda_comp_invh wn=1u wp=2u
* Q = NOR(R, QB); series PMOS 4x the NMOS width
XQN1 Q R VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN2 Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQP1 QA R VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQP2 Q QB QA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* QB = NOR(S, Q)
XBN1 QB S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP1 BA S VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBP2 QB Q BA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* --- down-shift to VDDD: hv NMOS pull-downs (gates at VDDA, drains never above VDDD) into
*     cross-coupled lv PMOS loads at VDDD; no static current. Q high -> DL1 low -> CMP high.
* hv NMOS 2u/0.45u with 3 V of gate drive against lv PMOS 0.3u/0.5u: a ratio far above 10
XD1 DL1 Q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2 DL2 QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1 DL1 DL2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2 DL2 DL1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter (drives rhoda_cal's CMP input), and its twin on DL2 so both sides load alike
XON CMP DL1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP CMP DL1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XONB CMPB DL2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOPB CMPB DL2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends rhoda_comp
