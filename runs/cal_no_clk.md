# Recorded run: calibration with CLK held low (design review R6)

- Deck: `benches/cal_no_clk.sp`, run by `make record-cal-no-clk` (plain ngspice 45 in
  build/runs/cal_no_clk, the kit's models and standard cells, tt: mos_tt, res_typ, cap_typ,
  VDDA 3.3 V, VDDD 1.2 V, 27 C). Not part of CI.
- Circuit: the whole circuit at transistor level (ip/rhoda_top.spice: the calibration logic as
  synthesised sg13g2 cells, every analog block as transistors, schematic with estimated wire
  loads), IREF 10 uA from 100 MOhm || 1 pF, VREF 250 mV through 50 ohm, 2 pF on each output.
- Stimulus: RST_N rises at 150 ns, CALCLK (10 MHz) runs from 200 ns; CLK is held at 0 V through
  its 50 ohm and D at 0 for the whole 6 us. With CLK running, the same circuit is done by 4.7 us
  (cycle 45).
- Run: 2026-12-22, `make record-cal-no-clk` at commit 76c1c5c (calibration logic with the final
  settling wait, CAL_DONE at cycle 45), 646 s of wall time on this machine with other runs
  sharing it. An earlier run of the logic as it was before that change (CAL_DONE at cycle 40)
  gave the same result (CAL_DONE at most 0.33 uV, TRIM 16, no trim bit moved).

| Figure (transistors, whole circuit, tt) | Value | Meaning |
|---|---|---|
| cal_done_max_v | 1.8 uV | CAL_DONE never rose (VDDD/2 = 0.6 V) |
| trim_code_final | 16 | TRIM[4:0] still at the reset code at 6 us |
| trim_moves | 0 | no trim bit crossed VDDD/2 after reset release |
| ckc_max_v | 5.7 mV | the comparator was never clocked |

Result: with CLK held low the calibration does not start: CAL_DONE stays low and no trim code
is written. Not run: CLK starting late (after many CALCLK cycles) at transistor level; the logic
bench `cal_rtl` covers that case on the RTL (CLK held low, then started, for 1100 CALCLK
cycles), and the run with ramping supplies and IREF is not made yet.
