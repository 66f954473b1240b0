# Recorded run: calibration with CLK parked high (design review R19)

When CLK stops high, the clock gate's latch stays closed and every flip-flop of rhoda_lsl keeps
its last decision. A force that only set the latch would leave the cells whose data was 0 split
between the outputs. In this design FORCE_FS sets each static latch and disables its reset, so
every cell must steer to OUTP whatever the flip-flops hold. This run puts the whole circuit in
the worst such state: it converts, CLK stops high while the latches hold code 0, and a second
reset starts a calibration with CLK still high.

## Run

- `make record-clk-high` on 2026-12-23, on this machine: `benches/record_top.sp` in plain
  ngspice 45 through `runs/run_deck.py` at tt (mos_tt, res_typ, cap_typ, VDDA 3.3 V,
  VDDD 1.2 V, 27 C), a run of 7.75 us.
- The whole circuit at transistor level as in the top bench: the calibration logic as
  synthesised sg13g2 cells, schematic netlists with estimated wire loads, 2 pF on each output.
- The first calibration and the code sequence run as in the top bench (CLK from 3.35 us, codes
  from 3.8375 us). CLK rises at 3.8625 us, when the flip-flops take code 0, and is parked high
  from 3.864 us to the end (`t_park`). RST_N is low again from 3.92 us to 3.97 us, and the
  second calibration runs from CALCLK edge 0 at 4.0 us with CLK high throughout.

## Result

The table gives the run's figures (transistors, whole circuit, schematic). Those of the second
calibration are printed by the deck; the others are read from its record of OUTP, OUTN,
CAL_DONE and the trim bits.

| Figure | Value | Meaning |
|---|---|---|
| OUTP, OUTN from 3.87 us to the reset | 0.00 mV, 249.88 mV | code 0 held in the latches, CLK high |
| OUTP, OUTN 10 ns after RST_N falls | 238.8 mV, 1.4 mV | FORCE_FS has set every latch |
| OUTN, largest after the second reset is released | 0.21 mV | no cell went back to OUTN |
| cal_clocks (second calibration) | 36 | CAL_DONE at CALCLK edge 36 (7.601 us) |
| trim_code | 16 | the code of the first calibration and of the top bench at tt |
| fs_error_pct | -0.05 % | OUTP at the end of the run, against 250 mV |
| outn_end_mv | 0.00 | OUTN at the end |
| force_end_v | 1.2 V | FORCE_FS still high 0.15 us after CAL_DONE, with no CLK edge |
| cken_end_v | 0.00 V | the clock gate stayed closed |

With CLK parked high after code 0, the reset moves every cell to OUTP within about 10 ns, and
the calibration completes in 36 cycles at the same code as with CLK running. The output stays at
full scale until CLK edges release FORCE_FS. Not run here at transistor level: CLK starting
again after this calibration. The logic bench runs that case on the RTL (CLK started after CAL_DONE, CKEN and
FORCE_FS checked).
