## Block interfaces (ports in this order)
Cell index i of the array: i = 0..3 are the binary cells of weight 1, 2, 4, 8 LSB (bits D0..D3);
i = 4..18 are the 15 unary cells of 16 LSB each (thermometer T1..T15 of D[7:4]). I_LSB = 1 mA/255
= 3.92 uA; the array's total current (1.0 mA at nominal) always flows, split between OUTP and OUTN.
Supplies: VDDA 3.0-3.6 V (hv devices), VDDD 1.08-1.32 V (sg13g2_stdcell), VSS one ground.

    .subckt rhoda_array SP0 SP1 ... SP18 SN0 SN1 ... SN18 VB2 VB1 VCAS OUTP OUTN VDDA VSS
      SPi low: cell i's current goes to OUTP; SNi low: to OUTN (PMOS switch pair). 19 cells.
      VB2: the compensation bias (sources of the diode PMOS M6u); VB1: gate of the NMOS Ib sinks
      M7u; VCAS: gate of the PMOS cascodes M3.
    .subckt rhoda_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H VB2 VB1 VCAS VBPC VDDA VDDD VSS
      IREF: 10 uA sunk into the block (NMOS diode). TRIMx, TRIM_H: VDDD-level logic inputs (up-shifted
      inside). Code c = TRIM[4:0] sets the array's full scale to (48+c)/64 of nominal, code 16 =
      nominal 1.0 mA; TRIM_H adds half a unit (1/128 of nominal). VBPC: gate voltage of a
      diode-connected sg13_hv_pmos W=4u L=1u (ng=1) with source at VDDA carrying 10 uA, mirrored
      by the comparator's tail (the comparator scales it by its own W/m at L=1u).
    .subckt rhoda_load OUTP OUTN VSS
      two rppd resistors of 250 ohm to VSS, about 22 x 22 um each.
    .subckt rhoda_comp OUTP OUTN VREF CKC DONE VBPC CMP VDDA VDDD VSS
      OUTP: the array output (through the internal isolation switch); OUTN: the dummy switch and
      dummy input load; VREF: 250 mV reference (through the internal rppd + MIM network); CKC:
      VDDD-level comparator clock, high = evaluate (reset while low); DONE: VDDD-level CAL_DONE,
      high opens the isolation switch; CMP: VDDD-level decision, 1 when OUTP > VREF at the last
      evaluation, held (SR latch) until the next evaluation.
    .subckt rhoda_decoder D0 D1 D2 D3 D4 D5 D6 D7 CAL_BUSY T0 T1 ... T18 TB0 TB1 ... TB18 VDDD VSS
      VDDD-level, combinational. CAL_BUSY high forces the code to 0xFF. Ti = 1: cell i to OUTP.
      T0..T3 = D0..D3; T(3+k) = (D[7:4] >= k) for k = 1..15; TBi = not Ti.
    .subckt rhoda_clkls CLK CKH0 CKH1 ... CKH18 VDDA VDDD VSS
      CLK: VDDD-level 100 MHz sample clock. CKHi: VDDA-level clock to the latch of cell i, in phase
      with CLK (rising with CLK's rising edge), one balanced buffer tree, equal load per leaf.
    .subckt rhoda_lsl D DB CKH SP SN VDDA VSS params: k=1
      one per cell; k = the cell's weight (1, 2, 4, 8, 16): the driver is the unit driver times k
      (m = k), so every switch gate moves with the same edge. D/DB: VDDD-level true/complement
      from the decoder; sampled at the rising edge of CKH (edge-triggered: D changes on the
      falling edge of CLK). After the edge, D = 1 gives SP low, SN high. Complementary gates
      whose crossover keeps one PMOS switch on (PMOS switches: the gates cross below mid-swing).
    .subckt rhoda_cal CALCLK RST_N CMP CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H CAL_BUSY CKC CAL_DONE VDDD VSS
      synthesized sg13g2 cells.
    rhoda_core: everything but the loads; rhoda_top: core + loads.
