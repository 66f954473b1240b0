* rhoda_lsl: level-shifting latch and switch driver of one RHODA current cell (VDDA domain).
*
* Function: up-shifts the decoder's D/DB (VDDD level) to VDDA in a DCVSL stage, samples it at the
* rising edge of CKH in a sense-amplifier flip-flop, and drives the cell's PMOS switch pair with
* complementary gates SP/SN whose crossover keeps one switch on: the falling gate falls first and
* fast, the rising gate starts only after the falling one is near 0 V (an interlock through two
* inverters), so the two switches are never off together. The driver is a unit driver times k
* (m = k), so each switch gate sees the same load per unit and every cell's gates move together.
*
* Ports:
*   D, DB   in   VDDD-level true/complement from rhoda_decoder (gates of hv NMOS only)
*   CKH     in   VDDA-level clock from rhoda_clkls; samples on its rising edge. D changes on CLK's
*                falling edge; the flip-flop holds its state if D changes while CKH is still high
*   SP, SN  out  VDDA-level gates of the cell's switch pair (sg13_hv_pmos W=0.5u L=0.4u, m = k).
*                After the edge, D = 1 gives SP low (cell to OUTP), SN high.
*   VDDA    supply 3.0..3.6 V;  VSS ground
*   k       param the cell's weight 1, 2, 4, 8, 16
* Budget (RHODA plan, block table): CLK edge to switch gate <= 1.5 ns at slow_cold (with rhoda_clkls);
* skew of the switch-gate edges over the 19 cells <= 100 ps; both-off time = 0.
* Measured in benches/switch_path.sp (tt / slow_cold / fast_hot): CLK to gate 1.13 / 1.37 /
* 1.09 ns, gate skew 51 / 58 / 50 ps, both-off 0 ps; the pair's channels keep >= 63 % of the cell
* current through every edge.
*
* Gate swing: the first cut swings SP/SN 0..VDDA. The switch (body at VDDA, source near 1.5 V)
* is off for a gate above about 0.8 V, so most of the swing is not needed; a lower high level needs
* a rail that this block does not have (see the design notes).
*
* Sizing (gm/ID tables in sizing/tables, |VDS| = 1 V; "ss-40" = sizing/gmid.py --corner ss
* --temp -40, run for this sizing):
* - DCVSL: the input NMOS sees only VDDD on its gate. sg13_hv_nmos L 0.45u at VGS 1.08 V:
*   21.9 uA/um ss-40 (30.6 uA/um tt), so W = 3u gives 66 uA against the cross-coupled
*   sg13_hv_pmos W 0.3u L 1u at VSG 3.0 V: 58 uA/um ss-40 -> 17 uA. Ratio 3.8 at the worst
*   corner; the long, narrow PMOS also limits the crowbar current. Not timing-critical: the
*   DCVSL has the half period after the decoder (<= 0.85 ns at slow) to settle.
* - Flip-flop (StrongARM, precharged while CKH is low, then SR-latched by the driver):
*   tail 2u (sg13_hv_nmos L 0.45u at VGS 3 V: 396 uA/um ss-40, about 0.8 mA; SB/RB fall in
*   ~100 ps at tt); input pair 1.5u and latch NMOS 1u: full-swing inputs, so no
*   offset matters, only speed; latch and precharge PMOS 0.5u (min-size-class, small clock load).
*   No X1-X2 shorting device: with it the evaluated state at DC is ambiguous (design note).
* - S/R inverters: PMOS 3u (rising edge starts the driver): 124 uA/um at VSG 3.0 V L 0.4u ss-40,
*   0.37 mA into the 17 unit inputs (about 30 fF): ~130 ps at slow_cold.
* - Driver unit (m = k): SP = NOR(S, SNd), SN = NOR(R, SPd). Pull-down 0.4u (fast fall of the
*   gate that turns its switch on: about 160 uA at ss-40 into ~5 fF per unit), feedback NMOS
*   0.3u (min, holds the latch), series PMOS 0.3u + 0.4u (slow, late rise).
* - Interlock: SPd/SNd are SP/SN through two min inverters (0.3u/0.3u), so the rising gate starts
*   only ~2 inverter delays after the falling one has crossed ~1.4 V, when it is below ~0.2 V.
*   The switch turns on only below about 0.35 V (VSG 1.15 V with body effect), so an interlock on
*   SP/SN itself (a PMOS turning on at 2.6 V) was too early (design note).
* - Load equaliser: S and R each drive k real unit inputs and 17 - k dummy unit inputs (MOS gates
*   of the same sizes), so the flip-flop sees the same load in every cell.
* - Wire estimate on SP and SN: 1 fF plus 1 fF per unit (route from the driver row along the
*   switch row; the switch gate line of an m = k switch is k fingers long).
.subckt rhoda_lsl D DB CKH SP SN VDDA VSS params: k=1
* ---- DCVSL up-shift: A = not D, AB = D at VDDA level
XMN1 A D VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 AB DB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP1 A AB VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 AB A VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- sense-amplifier flip-flop: precharged while CKH is low; at the rising edge SB falls for
* ---- D = 1, RB for D = 0
XMT T CKH VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI1 X1 AB T VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMI2 X2 A T VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN3 SB RB X1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 RB SB X2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 SB RB VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 RB SB VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1 SB CKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2 RB CKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- set / reset: S = not SB, R = not RB (high while CKH is high, low in precharge)
XMSN S SB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP S SB VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMRN R RB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP R RB VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* ---- driver and latch, unit x k: SP = NOR(S, SND), SN = NOR(R, SPD); holds while S = R = 0
XDPN1 SP S VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDPN2 SP SND VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDPP1 P1 S VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDPP2 SP SND P1 VDDA sg13_hv_pmos w=0.4u l=0.4u ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDNN1 SN R VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDNN2 SN SPD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNP1 N1 R VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNP2 SN SPD N1 VDDA sg13_hv_pmos w=0.4u l=0.4u ng=1 m={k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
* ---- interlock delay, unit x k: SPD = SP and SND = SN through two min inverters
XEP1N SPB SP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP1P SPB SP VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP2N SPD SPB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP2P SPD SPB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN1N SNB SN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN1P SNB SN VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2N SND SNB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2P SND SNB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- load equaliser: 17 - k dummy unit inputs (gate to S or R, channel to its own rail)
XQDN VSS S VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m={17-k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XQDP VDDA S VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={17-k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBDN VSS R VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m={17-k} as=0.136p ad=0.136p ps=1.48u pd=1.48u
XBDP VDDA R VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 m={17-k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- wire estimate: route to the switch row, 1 fF + 1 fF per unit on each gate line
CWP SP VSS {1f+1f*k}
CWN SN VSS {1f+1f*k}
.ends rhoda_lsl
