* rhoda switch path bench
*==============================================================================
* switch_path.sp   Decoder, clock gate and latches into switch stand-ins
*==============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.include sg13g2_stdcell.spice
.include ../ip/rhoda_decoder.spice
.include ../ip/rhoda_clkls.spice
.include ../ip/rhoda_latches.spice
.options method=gear reltol=1e-4

* KLU in place of the default sparse solver, which spends most of a slow_cold run factoring.
.options klu

*---- supplies ----------------------------------------------------------------
VA VDDA  0 {vdd}
VD VDDD  0 {vddd}
VC VCELL 0 {vdd}
VO VOUT  0 0.25
VS VSS   0 0

*---- clock, 200 ps edges through 50 ohm --------------------------------------
* Rising edges at 2.5 + 10 n ns up to 72.5, stopped low after 77.5, then 92.5 and 102.5,
* after which CLK stays high.
VCK ck0 0 PWL(0n 0 2.4n 0 2.6n {vddd} 7.4n {vddd} 7.6n 0 12.4n 0 12.6n {vddd} 17.4n {vddd} 17.6n 0
+ 22.4n 0 22.6n {vddd} 27.4n {vddd} 27.6n 0 32.4n 0 32.6n {vddd} 37.4n {vddd} 37.6n 0 42.4n 0 42.6n
+ {vddd} 47.4n {vddd} 47.6n 0 52.4n 0 52.6n {vddd} 57.4n {vddd} 57.6n 0 62.4n 0 62.6n {vddd} 67.4n
+ {vddd} 67.6n 0 72.4n 0 72.6n {vddd} 77.4n {vddd} 77.6n 0 92.4n 0 92.6n {vddd} 97.4n {vddd} 97.6n 0
+ 102.4n 0 102.6n {vddd})
RCK ck0 CLK 50

*---- clock enable and force --------------------------------------------------
* CKEN falls just after edge 62.5 and rises just after edge 92.5, as a CLK-domain flop would
* move it. FORCE is high at the start (reset), then with CKEN low and CLK stopped low
* (80 .. 86 ns), and again with CLK stopped high on a latched code 0 (from 107 ns).
VEN ens 0 PWL(0 {vddd} 62.6n {vddd} 62.8n 0 92.6n 0 92.8n {vddd})
REN ens CKEN 50
VFR frs 0 PWL(0 {vddd} 1n {vddd} 1.2n 0 80n 0 80.2n {vddd} 86n {vddd} 86.2n 0 107n 0 107.2n {vddd})
RFR frs FORCE 50

*---- data, changing on falling CLK edges -------------------------------------
* Codes 0 255 0 127 128 255 0 from 0 ns at 10 ns steps, then 255 at 67.5 (gated, never
* sampled) and 0 at 87.5 ns. D0 .. D6 share one waveform.
VDL dls 0 PWL(0n 0 7.4n 0 7.6n {vddd} 17.4n {vddd} 17.6n 0 27.4n 0 27.6n {vddd} 37.4n {vddd} 37.6n 0
+ 47.4n 0 47.6n {vddd} 57.4n {vddd} 57.6n 0 67.4n 0 67.6n {vddd} 87.4n {vddd} 87.6n 0)
VDH dhs 0 PWL(0n 0 7.4n 0 7.6n {vddd} 17.4n {vddd} 17.6n 0 37.4n 0 37.6n {vddd} 57.4n {vddd} 57.6n 0
+ 67.4n 0 67.6n {vddd} 87.4n {vddd} 87.6n 0)
RD0 dls D0 50
RD1 dls D1 50
RD2 dls D2 50
RD3 dls D3 50
RD4 dls D4 50
RD5 dls D5 50
RD6 dls D6 50
RD7 dhs D7 50

*---- switch pair stand-in ----------------------------------------------------
* The array's switch pair, bulk at VDDA, fed by the cell current with the cascode's drain
* junction, drains to 0.25 V through 1 kohm. VCELL keeps its current out of the power figure.
.subckt switch_standin SP SN OP ON VCELL VOUT VSS params: k=1
II   VCELL S {k*3.92u}
CS   S VSS {k*3f}
XSWP OP SP S VCELL sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSWN ON SN S VCELL sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
ROP  OP VOUT 1k
RON  ON VOUT 1k
.ends switch_standin

*---- path --------------------------------------------------------------------
XDEC D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 VDDD VSS rhoda_decoder
XCK CLK CKEN FORCE CKR FRC FRCB VDDA VDDD VSS rhoda_clkls
XLAT CKR FRC FRCB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18
+ VDDA VSS rhoda_latches
XW0  SP0  SN0  OP0  ON0  VCELL VOUT VSS switch_standin k=1
XW1  SP1  SN1  OP1  ON1  VCELL VOUT VSS switch_standin k=2
XW2  SP2  SN2  OP2  ON2  VCELL VOUT VSS switch_standin k=4
XW3  SP3  SN3  OP3  ON3  VCELL VOUT VSS switch_standin k=8
XW4  SP4  SN4  OP4  ON4  VCELL VOUT VSS switch_standin k=16
XW5  SP5  SN5  OP5  ON5  VCELL VOUT VSS switch_standin k=16
XW6  SP6  SN6  OP6  ON6  VCELL VOUT VSS switch_standin k=16
XW7  SP7  SN7  OP7  ON7  VCELL VOUT VSS switch_standin k=16
XW8  SP8  SN8  OP8  ON8  VCELL VOUT VSS switch_standin k=16
XW9  SP9  SN9  OP9  ON9  VCELL VOUT VSS switch_standin k=16
XW10 SP10 SN10 OP10 ON10 VCELL VOUT VSS switch_standin k=16
XW11 SP11 SN11 OP11 ON11 VCELL VOUT VSS switch_standin k=16
XW12 SP12 SN12 OP12 ON12 VCELL VOUT VSS switch_standin k=16
XW13 SP13 SN13 OP13 ON13 VCELL VOUT VSS switch_standin k=16
XW14 SP14 SN14 OP14 ON14 VCELL VOUT VSS switch_standin k=16
XW15 SP15 SN15 OP15 ON15 VCELL VOUT VSS switch_standin k=16
XW16 SP16 SN16 OP16 ON16 VCELL VOUT VSS switch_standin k=16
XW17 SP17 SN17 OP17 ON17 VCELL VOUT VSS switch_standin k=16
XW18 SP18 SN18 OP18 ON18 VCELL VOUT VSS switch_standin k=16

.control
set num_threads=1
save VDDA VDDD CLK va#branch vd#branch T0 TB0 SP0 SN0 XLAT.CKH0 T1 TB1 SP1 SN1 XLAT.CKH1 T2 TB2 SP2 SN2 XLAT.CKH2
+ T3 TB3 SP3 SN3 XLAT.CKH3 T4 TB4 SP4 SN4 XLAT.CKH4 T5 TB5 SP5 SN5 XLAT.CKH5 T6 TB6 SP6 SN6 XLAT.CKH6 T7 TB7 SP7 SN7
+ XLAT.CKH7 T8 TB8 SP8 SN8 XLAT.CKH8 T9 TB9 SP9 SN9 XLAT.CKH9 T10 TB10 SP10 SN10 XLAT.CKH10 T11 TB11 SP11 SN11 XLAT.CKH11 T12
+ TB12 SP12 SN12 XLAT.CKH12 T13 TB13 SP13 SN13 XLAT.CKH13 T14 TB14 SP14 SN14 XLAT.CKH14 T15 TB15 SP15 SN15 XLAT.CKH15
+ T16 TB16 SP16 SN16 XLAT.CKH16 T17 TB17 SP17 SN17 XLAT.CKH17 T18 TB18 SP18 SN18 XLAT.CKH18
save @n.xw0.xswp.nsg13_hv_pmos[ids] @n.xw0.xswn.nsg13_hv_pmos[ids] @n.xw1.xswp.nsg13_hv_pmos[ids]
+ @n.xw1.xswn.nsg13_hv_pmos[ids] @n.xw2.xswp.nsg13_hv_pmos[ids] @n.xw2.xswn.nsg13_hv_pmos[ids]
+ @n.xw3.xswp.nsg13_hv_pmos[ids] @n.xw3.xswn.nsg13_hv_pmos[ids] @n.xw4.xswp.nsg13_hv_pmos[ids]
+ @n.xw4.xswn.nsg13_hv_pmos[ids] @n.xw5.xswp.nsg13_hv_pmos[ids] @n.xw5.xswn.nsg13_hv_pmos[ids]
+ @n.xw6.xswp.nsg13_hv_pmos[ids] @n.xw6.xswn.nsg13_hv_pmos[ids] @n.xw7.xswp.nsg13_hv_pmos[ids]
+ @n.xw7.xswn.nsg13_hv_pmos[ids] @n.xw8.xswp.nsg13_hv_pmos[ids] @n.xw8.xswn.nsg13_hv_pmos[ids]
+ @n.xw9.xswp.nsg13_hv_pmos[ids] @n.xw9.xswn.nsg13_hv_pmos[ids] @n.xw10.xswp.nsg13_hv_pmos[ids]
+ @n.xw10.xswn.nsg13_hv_pmos[ids] @n.xw11.xswp.nsg13_hv_pmos[ids] @n.xw11.xswn.nsg13_hv_pmos[ids]
+ @n.xw12.xswp.nsg13_hv_pmos[ids] @n.xw12.xswn.nsg13_hv_pmos[ids] @n.xw13.xswp.nsg13_hv_pmos[ids]
+ @n.xw13.xswn.nsg13_hv_pmos[ids] @n.xw14.xswp.nsg13_hv_pmos[ids] @n.xw14.xswn.nsg13_hv_pmos[ids]
+ @n.xw15.xswp.nsg13_hv_pmos[ids] @n.xw15.xswn.nsg13_hv_pmos[ids] @n.xw16.xswp.nsg13_hv_pmos[ids]
+ @n.xw16.xswn.nsg13_hv_pmos[ids] @n.xw17.xswp.nsg13_hv_pmos[ids] @n.xw17.xswn.nsg13_hv_pmos[ids]
+ @n.xw18.xswp.nsg13_hv_pmos[ids] @n.xw18.xswn.nsg13_hv_pmos[ids]
tran 50p 112.5n
let vh = v(vdda)[0] / 2
let vl = v(vddd)[0] / 2

*---- edges 1 .. 6 ------------------------------------------------------------
* A net's last mid-rail crossing is measured only where it moves in the window, so no measure
* fails on a still net. At the window's end each T, TB, SP and SN is checked against the code.
compose codes values 0 255 0 127 128 255 0
let ctg = 0
let gskew = 0
let ckskew = 0
let ddel = 0
let dskew = 0
let nx = 0
let nxexp = 0
let nerr = 0
let e = 1
while e lt 7
  let code = codes[e]
  let prev = codes[e - 1]
  let tlo = 2.5n + e * 10n - 1n
  let thi = tlo + 2n
  meas tran tck when v(clk)=$&vl rise=1 from=$&tlo to=$&thi
  let twin = tck + 4.5n
  let td = tck - 5n
  let tdwin = td + 4.5n
  let glo = 1
  let ghi = 0
  let hlo = 1
  let hhi = 0
  let dlo = 1
  let dhi = 0
  let clo = 1
  let chi = 0
  let moved = 0
  let j = 0
  while j lt 19
    if j lt 4
      let ex = floor(code / 2^j) - 2 * floor(code / 2^(j + 1))
      let exprev = floor(prev / 2^j) - 2 * floor(prev / 2^(j + 1))
    else
      let ex = floor(code / 16) ge (j - 3)
      let exprev = floor(prev / 16) ge (j - 3)
    end
    if ex ne exprev
      let nxexp = nxexp + 2
      let moved = moved + 1
    end

    * clock leaf
    meas tran tc when v(xlat.ckh$&j)=$&vh rise=1 from=$&tck to=$&twin
    let clo = min(clo, tc)
    let chi = max(chi, tc)

    * switch gates, from the CLK edge
    meas tran vmx max v(sp$&j) from=$&tck to=$&twin
    meas tran vmn min v(sp$&j) from=$&tck to=$&twin
    if (vmx gt vh) and (vmn lt vh)
      meas tran tx when v(sp$&j)=$&vh cross=last from=$&tck to=$&twin
      let ctg = max(ctg, tx - tck)
      let nx = nx + 1
      let glo = min(glo, tx)
      let ghi = max(ghi, tx)
    end
    meas tran vf find v(sp$&j) at=$&twin
    if (vf gt vh) ne (1 - ex)
      let nerr = nerr + 1
    end
    meas tran vmx max v(sn$&j) from=$&tck to=$&twin
    meas tran vmn min v(sn$&j) from=$&tck to=$&twin
    if (vmx gt vh) and (vmn lt vh)
      meas tran tx when v(sn$&j)=$&vh cross=last from=$&tck to=$&twin
      let ctg = max(ctg, tx - tck)
      let nx = nx + 1
      let hlo = min(hlo, tx)
      let hhi = max(hhi, tx)
    end
    meas tran vf find v(sn$&j) at=$&twin
    if (vf gt vh) ne ex
      let nerr = nerr + 1
    end

    * decoder outputs, from the D edge
    meas tran vmx max v(t$&j) from=$&td to=$&tdwin
    meas tran vmn min v(t$&j) from=$&td to=$&tdwin
    if (vmx gt vl) and (vmn lt vl)
      meas tran tx when v(t$&j)=$&vl cross=last from=$&td to=$&tdwin
      let ddel = max(ddel, tx - td)
      let dlo = min(dlo, tx)
      let dhi = max(dhi, tx)
    end
    meas tran vf find v(t$&j) at=$&tdwin
    if (vf gt vl) ne ex
      let nerr = nerr + 1
    end
    meas tran vmx max v(tb$&j) from=$&td to=$&tdwin
    meas tran vmn min v(tb$&j) from=$&td to=$&tdwin
    if (vmx gt vl) and (vmn lt vl)
      meas tran tx when v(tb$&j)=$&vl cross=last from=$&td to=$&tdwin
      let ddel = max(ddel, tx - td)
    end
    meas tran vf find v(tb$&j) at=$&tdwin
    if (vf gt vl) ne (1 - ex)
      let nerr = nerr + 1
    end
    let j = j + 1
  end
  let ckskew = max(ckskew, chi - clo)

  * gate and decoder skew on the edges that move every cell
  if moved eq 19
    let gskew = max(gskew, max(ghi - glo, hhi - hlo))
    let dskew = max(dskew, dhi - dlo)
  end
  let e = e + 1
end

*---- clock gate --------------------------------------------------------------
* No leaf may rise above a tenth of VDDA from 71 ns, once the leaves have fallen after edge 62.5,
* to the first enabled edge at 102.5 ns. Edge 72.5 is gated, and CKEN rises at 92.7 ns while CLK
* is high. The cells must keep code 0 although D is 255 from 67.5 ns.
let gerr = 0
let vrunt = v(vdda)[0] / 10
let j = 0
while j lt 19
  meas tran vmx max v(xlat.ckh$&j) from=71n to=102n
  if vmx gt vrunt
    let gerr = gerr + 1
  end
  meas tran vf find v(sp$&j) at=79.5n
  if vf lt vh
    let gerr = gerr + 1
  end
  meas tran vf find v(sn$&j) at=79.5n
  if vf gt vh
    let gerr = gerr + 1
  end
  let j = j + 1
end

*---- force -------------------------------------------------------------------
* Every cell must steer to OUTP (SP low, SN high) under FORCE with the clock stopped low
* (85.5 ns) and stopped high (111.5 ns); at 106.5 ns, before FORCE, the cells must hold the
* code 0 sampled at 102.5 ns, or the second case proves nothing.
let ferr = 0
let j = 0
while j lt 19
  meas tran vf find v(sp$&j) at=85.5n
  let ferr = ferr + (vf gt vh)
  meas tran vf find v(sn$&j) at=85.5n
  let ferr = ferr + (vf lt vh)
  meas tran vf find v(sp$&j) at=106.5n
  let ferr = ferr + (vf lt vh)
  meas tran vf find v(sn$&j) at=106.5n
  let ferr = ferr + (vf gt vh)
  meas tran vf find v(xlat.ckh$&j) at=106.5n
  let ferr = ferr + (vf lt vh)
  meas tran vf find v(sp$&j) at=111.5n
  let ferr = ferr + (vf gt vh)
  meas tran vf find v(sn$&j) at=111.5n
  let ferr = ferr + (vf lt vh)
  let j = j + 1
end

*---- both-off time -----------------------------------------------------------
* Time in which the two switch channels of a cell carry less than half of its current.
let boff = 0
let bo = (@n.xw0.xswp.nsg13_hv_pmos[ids] + @n.xw0.xswn.nsg13_hv_pmos[ids]) lt 1.96u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw1.xswp.nsg13_hv_pmos[ids] + @n.xw1.xswn.nsg13_hv_pmos[ids]) lt 3.92u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw2.xswp.nsg13_hv_pmos[ids] + @n.xw2.xswn.nsg13_hv_pmos[ids]) lt 7.84u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw3.xswp.nsg13_hv_pmos[ids] + @n.xw3.xswn.nsg13_hv_pmos[ids]) lt 15.68u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw4.xswp.nsg13_hv_pmos[ids] + @n.xw4.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw5.xswp.nsg13_hv_pmos[ids] + @n.xw5.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw6.xswp.nsg13_hv_pmos[ids] + @n.xw6.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw7.xswp.nsg13_hv_pmos[ids] + @n.xw7.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw8.xswp.nsg13_hv_pmos[ids] + @n.xw8.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw9.xswp.nsg13_hv_pmos[ids] + @n.xw9.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw10.xswp.nsg13_hv_pmos[ids] + @n.xw10.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw11.xswp.nsg13_hv_pmos[ids] + @n.xw11.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw12.xswp.nsg13_hv_pmos[ids] + @n.xw12.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw13.xswp.nsg13_hv_pmos[ids] + @n.xw13.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw14.xswp.nsg13_hv_pmos[ids] + @n.xw14.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw15.xswp.nsg13_hv_pmos[ids] + @n.xw15.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw16.xswp.nsg13_hv_pmos[ids] + @n.xw16.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw17.xswp.nsg13_hv_pmos[ids] + @n.xw17.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt
let bo = (@n.xw18.xswp.nsg13_hv_pmos[ids] + @n.xw18.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=112n
let boff = boff + bt

*---- power over five periods -------------------------------------------------
let pw = -(v(vdda) * i(va) + v(vddd) * i(vd))
let pwa = -(v(vdda) * i(va))
meas tran pavg avg pw from=7.5n to=57.5n
meas tran pavga avg pwa from=7.5n to=57.5n

*---- figures -----------------------------------------------------------------
let clk_to_gate_ns = ctg * 1e9
let gate_skew_ps = gskew * 1e12
let both_off_ps = boff * 1e12
let decoder_delay_ns = ddel * 1e9
let decoder_skew_ps = dskew * 1e12
let power_mw = pavg * 1e3
let power_vdda_mw = pavga * 1e3
let clk_skew_ps = ckskew * 1e12
echo "gate crossings measured: $&nx of $&nxexp"
echo "function_errors = $&nerr"
echo "clock_gate_errors = $&gerr"
echo "force_errors = $&ferr"
if nx eq nxexp
  echo "clk_to_gate_ns = $&clk_to_gate_ns"
  echo "gate_skew_ps = $&gate_skew_ps"
end
echo "clk_skew_ps = $&clk_skew_ps"
echo "both_off_ps = $&both_off_ps"
echo "decoder_delay_ns = $&decoder_delay_ns"
echo "decoder_skew_ps = $&decoder_skew_ps"
echo "power_mw = $&power_mw"
echo "power_vdda_mw = $&power_vdda_mw"
.endc
.end
