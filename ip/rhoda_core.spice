* rhoda_core: the whole RHODA DAC but its two output loads.
*
* Function: an 8-bit, 100 MS/s differential current-steering DAC with start-up calibration of
*   its full scale. The decoder (forced to 0xFF while CAL_BUSY) drives 19 level-shifting
*   latches clocked by the up-shifted CLK; the latches steer the 19 threshold-voltage-compensated
*   cells of the array to OUTP or OUTN. rhoda_bias mirrors IREF into the array's biases through
*   a 5-bit trim with a half-step leg; rhoda_cal searches the trim code with rhoda_comp, which
*   compares OUTP at code 0xFF against VREF, then opens the comparator's isolation switch.
*
* Ports:
*   D0..D7     in   VDDD    offset-binary code, changes on the falling edge of CLK
*   CLK        in   VDDD    100 MHz sample clock; the latches sample on its rising edge
*   CALCLK     in   VDDD    10 MHz calibration clock
*   RST_N      in   VDDD    active-low reset; asynchronous assert, synchronous release
*   IREF       in   VDDA    10 uA reference current, sunk by the bias block
*   VREF       in   analog  250 mV reference, to the comparator only
*   OUTP, OUTN out  analog  output currents; the loads (rhoda_load) are outside this level
*   CAL_DONE   out  VDDD    high once the trim code is final
*   VDDA       supply 3.0 .. 3.6 V (sg13_hv); VDDD supply 1.08 .. 1.32 V (sg13g2_stdcell); VSS ground
*
* Cell index i of the decoder, latches and array: i = 0..3 binary weights 1, 2, 4, 8 LSB;
* i = 4..18 the 15 unary cells of 16 LSB. Latch i's driver is the unit driver times its weight.
* Estimated wire loads between blocks are the capacitors marked "wire estimate" (removed once
* the level is drawn and extracted).
.include ../build/rtl/rhoda_cal.spice
.include rhoda_bias.spice
.include rhoda_decoder.spice
.include rhoda_clkls.spice
.include rhoda_lsl.spice
.include rhoda_array.spice
.include rhoda_comp.spice

.subckt rhoda_core D0 D1 D2 D3 D4 D5 D6 D7 CLK CALCLK RST_N IREF VREF OUTP OUTN CAL_DONE VDDA VDDD VSS
* calibration logic (synthesized sg13g2 cells)
xcal CALCLK RST_N CMP CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H CAL_BUSY CKC CAL_DONE VDDD VSS rhoda_cal
* bias with trim, replica and comparator tail reference
xbias IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H VB2 VB1 VCAS VBPC VDDA VDDD VSS rhoda_bias
* decoder: force 0xFF while CAL_BUSY, 4-to-15 thermometer, matched binary paths
xdec D0 D1 D2 D3 D4 D5 D6 D7 CAL_BUSY T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 VDDD VSS rhoda_decoder
* clock up-shift and buffer tree, one leaf per latch
xclk CLK CKH0 CKH1 CKH2 CKH3 CKH4 CKH5 CKH6 CKH7 CKH8 CKH9 CKH10 CKH11 CKH12 CKH13 CKH14 CKH15 CKH16 CKH17 CKH18 VDDA VDDD VSS rhoda_clkls
* level-shifting latches and switch drivers, driver x weight
xl0 T0 TB0 CKH0 SP0 SN0 VDDA VSS rhoda_lsl k=1
xl1 T1 TB1 CKH1 SP1 SN1 VDDA VSS rhoda_lsl k=2
xl2 T2 TB2 CKH2 SP2 SN2 VDDA VSS rhoda_lsl k=4
xl3 T3 TB3 CKH3 SP3 SN3 VDDA VSS rhoda_lsl k=8
xl4 T4 TB4 CKH4 SP4 SN4 VDDA VSS rhoda_lsl k=16
xl5 T5 TB5 CKH5 SP5 SN5 VDDA VSS rhoda_lsl k=16
xl6 T6 TB6 CKH6 SP6 SN6 VDDA VSS rhoda_lsl k=16
xl7 T7 TB7 CKH7 SP7 SN7 VDDA VSS rhoda_lsl k=16
xl8 T8 TB8 CKH8 SP8 SN8 VDDA VSS rhoda_lsl k=16
xl9 T9 TB9 CKH9 SP9 SN9 VDDA VSS rhoda_lsl k=16
xl10 T10 TB10 CKH10 SP10 SN10 VDDA VSS rhoda_lsl k=16
xl11 T11 TB11 CKH11 SP11 SN11 VDDA VSS rhoda_lsl k=16
xl12 T12 TB12 CKH12 SP12 SN12 VDDA VSS rhoda_lsl k=16
xl13 T13 TB13 CKH13 SP13 SN13 VDDA VSS rhoda_lsl k=16
xl14 T14 TB14 CKH14 SP14 SN14 VDDA VSS rhoda_lsl k=16
xl15 T15 TB15 CKH15 SP15 SN15 VDDA VSS rhoda_lsl k=16
xl16 T16 TB16 CKH16 SP16 SN16 VDDA VSS rhoda_lsl k=16
xl17 T17 TB17 CKH17 SP17 SN17 VDDA VSS rhoda_lsl k=16
xl18 T18 TB18 CKH18 SP18 SN18 VDDA VSS rhoda_lsl k=16
* current-cell array
xarr SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_array
* comparator with its isolation switch (OUTP), dummy (OUTN) and VREF network
xcmp OUTP OUTN VREF CKC CAL_DONE VBPC CMP VDDA VDDD VSS rhoda_comp
* wire estimates: 10 fF per 50 um of minimum metal at about 0.2 fF/um
cw_busy CAL_BUSY VSS 20f $ wire estimate: CAL_BUSY across the decoder (~100 um)
cw_cmp CMP VSS 10f $ wire estimate: comparator to logic (~50 um)
cw_ckc CKC VSS 10f $ wire estimate: logic to comparator (~50 um)
cw_done CAL_DONE VSS 10f $ wire estimate: logic to comparator and pin (~50 um)
cw_t0 TRIM0 VSS 10f $ wire estimate: logic to bias (~50 um), each trim line
cw_t1 TRIM1 VSS 10f $ wire estimate
cw_t2 TRIM2 VSS 10f $ wire estimate
cw_t3 TRIM3 VSS 10f $ wire estimate
cw_t4 TRIM4 VSS 10f $ wire estimate
cw_th TRIM_H VSS 10f $ wire estimate
cw_vb2 VB2 VSS 50f $ wire estimate: VB2 over the array (~250 um)
cw_vb1 VB1 VSS 50f $ wire estimate: VB1 over the array (~250 um)
cw_vcas VCAS VSS 50f $ wire estimate: VCAS over the array (~250 um)
cw_vbpc VBPC VSS 20f $ wire estimate: bias to comparator (~100 um)
.ends rhoda_core
