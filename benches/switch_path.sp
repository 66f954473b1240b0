* switch_path: decoder, clock shifter and 19 level-shifting latches of RHODA, switch stand-ins
*
* Drives D[7:0] and CLK (VDDD level, 50 ohm, 200 ps edges; D changes on CLK's falling edge),
* with the code sequence 0 -> 255 -> 0 -> 127 -> 128 -> 255 (the first code
* is the reset state, set by .ic on the driver latches and sampled by the first CLK edge).
* Each cell's SP/SN drive a stand-in of the array's switch pair: sg13_hv_pmos W=0.5u L=0.4u m=k,
* bulk at VDDA (as in rhoda_array), common source fed by the cell current k x 3.92 uA (a stimulus standing in for the cascode) with
* 3 fF x k of cascode drain junction, drains to 0.25 V through 1 kohm. The stand-ins have their
* own supply (VCELL), so power_mw counts only the switching path.
* Figures:
*   clk_to_gate_ns   slowest CLK 50% (rising) to switch-gate 50% (last crossing), any cell, any edge
*   gate_skew_ps     spread of the switch-gate 50% crossings over the 19 cells, 0->255 and 255->0,
*                    SP and SN separately, the largest
*   clk_skew_ps      spread of the CKH 50% rising crossings over the 19 leaves, largest over the edges
*   function_errors  T, TB, SP, SN found at the wrong level at the end of each edge's window (0)
*   both_off_ps      time, summed over the cells, in which the two switch channels of a pair carry
*                    together less than half of the cell current
*   decoder_delay_ns latest T/TB 50% crossing (last) after the D 50% edge, any transition
*   decoder_skew_ps  spread of the T 50% crossings over the 19 outputs, 0->255 and 255->0, larger
*   power_mw         VDDA and VDDD power averaged over the code sequence (5 periods at 100 MS/s)

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.include sg13g2_stdcell.spice
.include ../ip/rhoda_decoder.spice
.include ../ip/rhoda_clkls.spice
.include ../ip/rhoda_lsl.spice
.options method=gear reltol=1e-4

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
VC VCELL 0 {vdd}
VO VOUT 0 0.25
VS VSS 0 0

* clock: 100 MHz, rises at 2.5 ns (samples the reset code), falls at 7.5 ns, rises at 12.5 ns ...
VCK ck0 0 PULSE(0 {vddd} 2.4n 200p 200p 4.8n 10n)
RCK ck0 CLK 50
* data: code n set at the n-th falling CLK edge (50% at 7.5, 17.5, 27.5 ... ns)
VD0 d0s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 27.40n 0 27.60n {vddd} 37.40n {vddd} 37.60n 0 47.40n 0 47.60n {vddd})
RD0 d0s D0 50
VD1 d1s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 27.40n 0 27.60n {vddd} 37.40n {vddd} 37.60n 0 47.40n 0 47.60n {vddd})
RD1 d1s D1 50
VD2 d2s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 27.40n 0 27.60n {vddd} 37.40n {vddd} 37.60n 0 47.40n 0 47.60n {vddd})
RD2 d2s D2 50
VD3 d3s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 27.40n 0 27.60n {vddd} 37.40n {vddd} 37.60n 0 47.40n 0 47.60n {vddd})
RD3 d3s D3 50
VD4 d4s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 27.40n 0 27.60n {vddd} 37.40n {vddd} 37.60n 0 47.40n 0 47.60n {vddd})
RD4 d4s D4 50
VD5 d5s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 27.40n 0 27.60n {vddd} 37.40n {vddd} 37.60n 0 47.40n 0 47.60n {vddd})
RD5 d5s D5 50
VD6 d6s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 27.40n 0 27.60n {vddd} 37.40n {vddd} 37.60n 0 47.40n 0 47.60n {vddd})
RD6 d6s D6 50
VD7 d7s 0 PWL(0 0 7.40n 0 7.60n {vddd} 17.40n {vddd} 17.60n 0 37.40n 0 37.60n {vddd})
RD7 d7s D7 50

* switch pair stand-in of a cell of weight k
.subckt switch_standin SP SN OP ON VCELL VOUT VSS params: k=1
II VCELL S {k*3.92u}
CS S VSS {k*3f}
XSWP OP SP S VCELL sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSWN ON SN S VCELL sg13_hv_pmos w=0.5u l=0.4u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u
ROP OP VOUT 1k
RON ON VOUT 1k
.ends switch_standin

* reset state: the latches of the switch drivers hold code 0 (SP high, SN low); CLK starts low,
* so every sense amplifier is precharged, and the first CLK edge samples code 0 again
.ic v(SP0)={vdd} v(SN0)=0 v(SP1)={vdd} v(SN1)=0 v(SP2)={vdd} v(SN2)=0 v(SP3)={vdd} v(SN3)=0 v(SP4)={vdd} v(SN4)=0 v(SP5)={vdd} v(SN5)=0 v(SP6)={vdd} v(SN6)=0 v(SP7)={vdd} v(SN7)=0 v(SP8)={vdd} v(SN8)=0 v(SP9)={vdd} v(SN9)=0 v(SP10)={vdd} v(SN10)=0 v(SP11)={vdd} v(SN11)=0 v(SP12)={vdd} v(SN12)=0 v(SP13)={vdd} v(SN13)=0 v(SP14)={vdd} v(SN14)=0 v(SP15)={vdd} v(SN15)=0 v(SP16)={vdd} v(SN16)=0 v(SP17)={vdd} v(SN17)=0 v(SP18)={vdd} v(SN18)=0
* the path
XDEC D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 VDDD VSS rhoda_decoder
XCK CLK CKH0 CKH1 CKH2 CKH3 CKH4 CKH5 CKH6 CKH7 CKH8 CKH9 CKH10 CKH11 CKH12 CKH13 CKH14 CKH15 CKH16 CKH17 CKH18 VDDA VDDD VSS rhoda_clkls
XL0 T0 TB0 CKH0 SP0 SN0 VDDA VSS rhoda_lsl k=1
XL1 T1 TB1 CKH1 SP1 SN1 VDDA VSS rhoda_lsl k=2
XL2 T2 TB2 CKH2 SP2 SN2 VDDA VSS rhoda_lsl k=4
XL3 T3 TB3 CKH3 SP3 SN3 VDDA VSS rhoda_lsl k=8
XL4 T4 TB4 CKH4 SP4 SN4 VDDA VSS rhoda_lsl k=16
XL5 T5 TB5 CKH5 SP5 SN5 VDDA VSS rhoda_lsl k=16
XL6 T6 TB6 CKH6 SP6 SN6 VDDA VSS rhoda_lsl k=16
XL7 T7 TB7 CKH7 SP7 SN7 VDDA VSS rhoda_lsl k=16
XL8 T8 TB8 CKH8 SP8 SN8 VDDA VSS rhoda_lsl k=16
XL9 T9 TB9 CKH9 SP9 SN9 VDDA VSS rhoda_lsl k=16
XL10 T10 TB10 CKH10 SP10 SN10 VDDA VSS rhoda_lsl k=16
XL11 T11 TB11 CKH11 SP11 SN11 VDDA VSS rhoda_lsl k=16
XL12 T12 TB12 CKH12 SP12 SN12 VDDA VSS rhoda_lsl k=16
XL13 T13 TB13 CKH13 SP13 SN13 VDDA VSS rhoda_lsl k=16
XL14 T14 TB14 CKH14 SP14 SN14 VDDA VSS rhoda_lsl k=16
XL15 T15 TB15 CKH15 SP15 SN15 VDDA VSS rhoda_lsl k=16
XL16 T16 TB16 CKH16 SP16 SN16 VDDA VSS rhoda_lsl k=16
XL17 T17 TB17 CKH17 SP17 SN17 VDDA VSS rhoda_lsl k=16
XL18 T18 TB18 CKH18 SP18 SN18 VDDA VSS rhoda_lsl k=16
XW0 SP0 SN0 OP0 ON0 VCELL VOUT VSS switch_standin k=1
XW1 SP1 SN1 OP1 ON1 VCELL VOUT VSS switch_standin k=2
XW2 SP2 SN2 OP2 ON2 VCELL VOUT VSS switch_standin k=4
XW3 SP3 SN3 OP3 ON3 VCELL VOUT VSS switch_standin k=8
XW4 SP4 SN4 OP4 ON4 VCELL VOUT VSS switch_standin k=16
XW5 SP5 SN5 OP5 ON5 VCELL VOUT VSS switch_standin k=16
XW6 SP6 SN6 OP6 ON6 VCELL VOUT VSS switch_standin k=16
XW7 SP7 SN7 OP7 ON7 VCELL VOUT VSS switch_standin k=16
XW8 SP8 SN8 OP8 ON8 VCELL VOUT VSS switch_standin k=16
XW9 SP9 SN9 OP9 ON9 VCELL VOUT VSS switch_standin k=16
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
save VDDA VDDD CLK va#branch vd#branch T0 TB0 SP0 SN0 CKH0 T1 TB1 SP1 SN1 CKH1 T2 TB2 SP2 SN2 CKH2 T3 TB3 SP3 SN3 CKH3 T4 TB4 SP4 SN4 CKH4 T5 TB5 SP5 SN5 CKH5 T6 TB6 SP6 SN6 CKH6 T7 TB7 SP7 SN7 CKH7 T8 TB8 SP8 SN8 CKH8 T9 TB9 SP9 SN9 CKH9 T10 TB10 SP10 SN10 CKH10 T11 TB11 SP11 SN11 CKH11 T12 TB12 SP12 SN12 CKH12 T13 TB13 SP13 SN13 CKH13 T14 TB14 SP14 SN14 CKH14 T15 TB15 SP15 SN15 CKH15 T16 TB16 SP16 SN16 CKH16 T17 TB17 SP17 SN17 CKH17 T18 TB18 SP18 SN18 CKH18
save @n.xw0.xswp.nsg13_hv_pmos[ids] @n.xw0.xswn.nsg13_hv_pmos[ids] @n.xw1.xswp.nsg13_hv_pmos[ids] @n.xw1.xswn.nsg13_hv_pmos[ids] @n.xw2.xswp.nsg13_hv_pmos[ids] @n.xw2.xswn.nsg13_hv_pmos[ids] @n.xw3.xswp.nsg13_hv_pmos[ids] @n.xw3.xswn.nsg13_hv_pmos[ids] @n.xw4.xswp.nsg13_hv_pmos[ids] @n.xw4.xswn.nsg13_hv_pmos[ids] @n.xw5.xswp.nsg13_hv_pmos[ids] @n.xw5.xswn.nsg13_hv_pmos[ids] @n.xw6.xswp.nsg13_hv_pmos[ids] @n.xw6.xswn.nsg13_hv_pmos[ids] @n.xw7.xswp.nsg13_hv_pmos[ids] @n.xw7.xswn.nsg13_hv_pmos[ids] @n.xw8.xswp.nsg13_hv_pmos[ids] @n.xw8.xswn.nsg13_hv_pmos[ids] @n.xw9.xswp.nsg13_hv_pmos[ids] @n.xw9.xswn.nsg13_hv_pmos[ids] @n.xw10.xswp.nsg13_hv_pmos[ids] @n.xw10.xswn.nsg13_hv_pmos[ids] @n.xw11.xswp.nsg13_hv_pmos[ids] @n.xw11.xswn.nsg13_hv_pmos[ids] @n.xw12.xswp.nsg13_hv_pmos[ids] @n.xw12.xswn.nsg13_hv_pmos[ids] @n.xw13.xswp.nsg13_hv_pmos[ids] @n.xw13.xswn.nsg13_hv_pmos[ids] @n.xw14.xswp.nsg13_hv_pmos[ids] @n.xw14.xswn.nsg13_hv_pmos[ids] @n.xw15.xswp.nsg13_hv_pmos[ids] @n.xw15.xswn.nsg13_hv_pmos[ids] @n.xw16.xswp.nsg13_hv_pmos[ids] @n.xw16.xswn.nsg13_hv_pmos[ids] @n.xw17.xswp.nsg13_hv_pmos[ids] @n.xw17.xswn.nsg13_hv_pmos[ids] @n.xw18.xswp.nsg13_hv_pmos[ids] @n.xw18.xswn.nsg13_hv_pmos[ids]
tran 50p 57.5n
let vh = v(vdda)[0]/2
let vl = v(vddd)[0]/2
* A net's last 50% crossing in a window is measured only where its min and max lie on both sides
* (a net that does not move is skipped, so no measure fails); at the window's end each T, TB,
* SP, SN is checked against the code, and every miss counts in function_errors.
let ctg = 0
let gskew = 0
let ckskew = 0
let ddel = 0
let dskew = 0
let nx = 0
let nerr = 0
* edge 1: code 0 -> 255
compose texp values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
meas tran tck when v(clk)=$&vl rise=1 from=11.5n to=13.5n
let t2 = tck + 4.5n
let td = 7.5n
let t3 = td + 4.5n
let glo = 1
let ghi = 0
let hlo = 1
let hhi = 0
let tlo = 1
let thi = 0
let clo = 1
let chi = 0
let j = 0
while j < 19
  let ex = texp[j]
  * clock leaf
  meas tran tc when v(ckh$&j)=$&vh rise=1 from=$&tck to=$&t2
  let clo = min(clo, tc)
  let chi = max(chi, tc)
  * switch gates SP, SN: from the CLK edge
  meas tran vmx max v(sp$&j) from=$&tck to=$&t2
  meas tran vmn min v(sp$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sp$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let glo = min(glo, tx)
    let ghi = max(ghi, tx)
  end
  meas tran vf find v(sp$&j) at=$&t2
  if (vf gt vh) ne (1 - ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(sn$&j) from=$&tck to=$&t2
  meas tran vmn min v(sn$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sn$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let hlo = min(hlo, tx)
    let hhi = max(hhi, tx)
  end
  meas tran vf find v(sn$&j) at=$&t2
  if (vf gt vh) ne (ex)
    let nerr = nerr + 1
  end
  * decoder outputs T, TB: from the D edge
  meas tran vmx max v(t$&j) from=$&td to=$&t3
  meas tran vmn min v(t$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(t$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
    let tlo = min(tlo, tx)
    let thi = max(thi, tx)
  end
  meas tran vf find v(t$&j) at=$&t3
  if (vf gt vl) ne (ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(tb$&j) from=$&td to=$&t3
  meas tran vmn min v(tb$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(tb$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
  end
  meas tran vf find v(tb$&j) at=$&t3
  if (vf gt vl) ne (1 - ex)
    let nerr = nerr + 1
  end
  let j = j + 1
end
let ckskew = max(ckskew, chi - clo)
* this edge moves every cell: gate and decoder skew
let gskew = max(gskew, max(ghi - glo, hhi - hlo))
let dskew = max(dskew, thi - tlo)
* edge 2: code 255 -> 0
compose texp values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
meas tran tck when v(clk)=$&vl rise=1 from=21.5n to=23.5n
let t2 = tck + 4.5n
let td = 17.5n
let t3 = td + 4.5n
let glo = 1
let ghi = 0
let hlo = 1
let hhi = 0
let tlo = 1
let thi = 0
let clo = 1
let chi = 0
let j = 0
while j < 19
  let ex = texp[j]
  * clock leaf
  meas tran tc when v(ckh$&j)=$&vh rise=1 from=$&tck to=$&t2
  let clo = min(clo, tc)
  let chi = max(chi, tc)
  * switch gates SP, SN: from the CLK edge
  meas tran vmx max v(sp$&j) from=$&tck to=$&t2
  meas tran vmn min v(sp$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sp$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let glo = min(glo, tx)
    let ghi = max(ghi, tx)
  end
  meas tran vf find v(sp$&j) at=$&t2
  if (vf gt vh) ne (1 - ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(sn$&j) from=$&tck to=$&t2
  meas tran vmn min v(sn$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sn$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let hlo = min(hlo, tx)
    let hhi = max(hhi, tx)
  end
  meas tran vf find v(sn$&j) at=$&t2
  if (vf gt vh) ne (ex)
    let nerr = nerr + 1
  end
  * decoder outputs T, TB: from the D edge
  meas tran vmx max v(t$&j) from=$&td to=$&t3
  meas tran vmn min v(t$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(t$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
    let tlo = min(tlo, tx)
    let thi = max(thi, tx)
  end
  meas tran vf find v(t$&j) at=$&t3
  if (vf gt vl) ne (ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(tb$&j) from=$&td to=$&t3
  meas tran vmn min v(tb$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(tb$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
  end
  meas tran vf find v(tb$&j) at=$&t3
  if (vf gt vl) ne (1 - ex)
    let nerr = nerr + 1
  end
  let j = j + 1
end
let ckskew = max(ckskew, chi - clo)
* this edge moves every cell: gate and decoder skew
let gskew = max(gskew, max(ghi - glo, hhi - hlo))
let dskew = max(dskew, thi - tlo)
* edge 3: code 0 -> 127
compose texp values 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
meas tran tck when v(clk)=$&vl rise=1 from=31.5n to=33.5n
let t2 = tck + 4.5n
let td = 27.5n
let t3 = td + 4.5n
let glo = 1
let ghi = 0
let hlo = 1
let hhi = 0
let tlo = 1
let thi = 0
let clo = 1
let chi = 0
let j = 0
while j < 19
  let ex = texp[j]
  * clock leaf
  meas tran tc when v(ckh$&j)=$&vh rise=1 from=$&tck to=$&t2
  let clo = min(clo, tc)
  let chi = max(chi, tc)
  * switch gates SP, SN: from the CLK edge
  meas tran vmx max v(sp$&j) from=$&tck to=$&t2
  meas tran vmn min v(sp$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sp$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let glo = min(glo, tx)
    let ghi = max(ghi, tx)
  end
  meas tran vf find v(sp$&j) at=$&t2
  if (vf gt vh) ne (1 - ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(sn$&j) from=$&tck to=$&t2
  meas tran vmn min v(sn$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sn$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let hlo = min(hlo, tx)
    let hhi = max(hhi, tx)
  end
  meas tran vf find v(sn$&j) at=$&t2
  if (vf gt vh) ne (ex)
    let nerr = nerr + 1
  end
  * decoder outputs T, TB: from the D edge
  meas tran vmx max v(t$&j) from=$&td to=$&t3
  meas tran vmn min v(t$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(t$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
    let tlo = min(tlo, tx)
    let thi = max(thi, tx)
  end
  meas tran vf find v(t$&j) at=$&t3
  if (vf gt vl) ne (ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(tb$&j) from=$&td to=$&t3
  meas tran vmn min v(tb$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(tb$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
  end
  meas tran vf find v(tb$&j) at=$&t3
  if (vf gt vl) ne (1 - ex)
    let nerr = nerr + 1
  end
  let j = j + 1
end
let ckskew = max(ckskew, chi - clo)
* edge 4: code 127 -> 128
compose texp values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0
meas tran tck when v(clk)=$&vl rise=1 from=41.5n to=43.5n
let t2 = tck + 4.5n
let td = 37.5n
let t3 = td + 4.5n
let glo = 1
let ghi = 0
let hlo = 1
let hhi = 0
let tlo = 1
let thi = 0
let clo = 1
let chi = 0
let j = 0
while j < 19
  let ex = texp[j]
  * clock leaf
  meas tran tc when v(ckh$&j)=$&vh rise=1 from=$&tck to=$&t2
  let clo = min(clo, tc)
  let chi = max(chi, tc)
  * switch gates SP, SN: from the CLK edge
  meas tran vmx max v(sp$&j) from=$&tck to=$&t2
  meas tran vmn min v(sp$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sp$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let glo = min(glo, tx)
    let ghi = max(ghi, tx)
  end
  meas tran vf find v(sp$&j) at=$&t2
  if (vf gt vh) ne (1 - ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(sn$&j) from=$&tck to=$&t2
  meas tran vmn min v(sn$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sn$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let hlo = min(hlo, tx)
    let hhi = max(hhi, tx)
  end
  meas tran vf find v(sn$&j) at=$&t2
  if (vf gt vh) ne (ex)
    let nerr = nerr + 1
  end
  * decoder outputs T, TB: from the D edge
  meas tran vmx max v(t$&j) from=$&td to=$&t3
  meas tran vmn min v(t$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(t$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
    let tlo = min(tlo, tx)
    let thi = max(thi, tx)
  end
  meas tran vf find v(t$&j) at=$&t3
  if (vf gt vl) ne (ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(tb$&j) from=$&td to=$&t3
  meas tran vmn min v(tb$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(tb$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
  end
  meas tran vf find v(tb$&j) at=$&t3
  if (vf gt vl) ne (1 - ex)
    let nerr = nerr + 1
  end
  let j = j + 1
end
let ckskew = max(ckskew, chi - clo)
* edge 5: code 128 -> 255
compose texp values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
meas tran tck when v(clk)=$&vl rise=1 from=51.5n to=53.5n
let t2 = tck + 4.5n
let td = 47.5n
let t3 = td + 4.5n
let glo = 1
let ghi = 0
let hlo = 1
let hhi = 0
let tlo = 1
let thi = 0
let clo = 1
let chi = 0
let j = 0
while j < 19
  let ex = texp[j]
  * clock leaf
  meas tran tc when v(ckh$&j)=$&vh rise=1 from=$&tck to=$&t2
  let clo = min(clo, tc)
  let chi = max(chi, tc)
  * switch gates SP, SN: from the CLK edge
  meas tran vmx max v(sp$&j) from=$&tck to=$&t2
  meas tran vmn min v(sp$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sp$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let glo = min(glo, tx)
    let ghi = max(ghi, tx)
  end
  meas tran vf find v(sp$&j) at=$&t2
  if (vf gt vh) ne (1 - ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(sn$&j) from=$&tck to=$&t2
  meas tran vmn min v(sn$&j) from=$&tck to=$&t2
  if (vmx gt vh) and (vmn lt vh)
    meas tran tx when v(sn$&j)=$&vh cross=last from=$&tck to=$&t2
    let ctg = max(ctg, tx - tck)
    let nx = nx + 1
    let hlo = min(hlo, tx)
    let hhi = max(hhi, tx)
  end
  meas tran vf find v(sn$&j) at=$&t2
  if (vf gt vh) ne (ex)
    let nerr = nerr + 1
  end
  * decoder outputs T, TB: from the D edge
  meas tran vmx max v(t$&j) from=$&td to=$&t3
  meas tran vmn min v(t$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(t$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
    let tlo = min(tlo, tx)
    let thi = max(thi, tx)
  end
  meas tran vf find v(t$&j) at=$&t3
  if (vf gt vl) ne (ex)
    let nerr = nerr + 1
  end
  meas tran vmx max v(tb$&j) from=$&td to=$&t3
  meas tran vmn min v(tb$&j) from=$&td to=$&t3
  if (vmx gt vl) and (vmn lt vl)
    meas tran tx when v(tb$&j)=$&vl cross=last from=$&td to=$&t3
    let ddel = max(ddel, tx - td)
  end
  meas tran vf find v(tb$&j) at=$&t3
  if (vf gt vl) ne (1 - ex)
    let nerr = nerr + 1
  end
  let j = j + 1
end
let ckskew = max(ckskew, chi - clo)
* both-off time: the two switch channels carry less than half of the cell current
let boff = 0
let bo = (@n.xw0.xswp.nsg13_hv_pmos[ids] + @n.xw0.xswn.nsg13_hv_pmos[ids]) lt 1.96u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw1.xswp.nsg13_hv_pmos[ids] + @n.xw1.xswn.nsg13_hv_pmos[ids]) lt 3.92u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw2.xswp.nsg13_hv_pmos[ids] + @n.xw2.xswn.nsg13_hv_pmos[ids]) lt 7.84u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw3.xswp.nsg13_hv_pmos[ids] + @n.xw3.xswn.nsg13_hv_pmos[ids]) lt 15.68u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw4.xswp.nsg13_hv_pmos[ids] + @n.xw4.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw5.xswp.nsg13_hv_pmos[ids] + @n.xw5.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw6.xswp.nsg13_hv_pmos[ids] + @n.xw6.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw7.xswp.nsg13_hv_pmos[ids] + @n.xw7.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw8.xswp.nsg13_hv_pmos[ids] + @n.xw8.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw9.xswp.nsg13_hv_pmos[ids] + @n.xw9.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw10.xswp.nsg13_hv_pmos[ids] + @n.xw10.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw11.xswp.nsg13_hv_pmos[ids] + @n.xw11.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw12.xswp.nsg13_hv_pmos[ids] + @n.xw12.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw13.xswp.nsg13_hv_pmos[ids] + @n.xw13.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw14.xswp.nsg13_hv_pmos[ids] + @n.xw14.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw15.xswp.nsg13_hv_pmos[ids] + @n.xw15.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw16.xswp.nsg13_hv_pmos[ids] + @n.xw16.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw17.xswp.nsg13_hv_pmos[ids] + @n.xw17.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
let bo = (@n.xw18.xswp.nsg13_hv_pmos[ids] + @n.xw18.xswn.nsg13_hv_pmos[ids]) lt 31.36u
meas tran bt integ bo from=7.5n to=57.5n
let boff = boff + bt
* power of VDDA and VDDD over five periods
let pw = -(v(vdda)*i(va) + v(vddd)*i(vd))
meas tran pavg avg pw from=7.5n to=57.5n
let clk_to_gate_ns = ctg*1e9
let gate_skew_ps = gskew*1e12
let both_off_ps = boff*1e12
let decoder_delay_ns = ddel*1e9
let decoder_skew_ps = dskew*1e12
let power_mw = pavg*1e3
let clk_skew_ps = ckskew*1e12
echo "gate crossings measured: $&nx (expected 130)"
echo "function_errors = $&nerr"
if nx eq 130
  echo "clk_to_gate_ns = $&clk_to_gate_ns"
  echo "gate_skew_ps = $&gate_skew_ps"
end
echo "clk_skew_ps = $&clk_skew_ps"
echo "both_off_ps = $&both_off_ps"
echo "decoder_delay_ns = $&decoder_delay_ns"
echo "decoder_skew_ps = $&decoder_skew_ps"
echo "power_mw = $&power_mw"
.endc
.end
