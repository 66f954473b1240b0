# RHODA review table

One line for each finding of the plan's design review (R1-R10), with the test or run that covers
it and its result, or what it waits for. Figures of rows in `signoff run` also stand in the
README's results table (the CI sign-off of commit 76c1c5c, 2026-12-22). "Schematic" figures
come from the transistor netlists of ip/ with estimated wire loads; nothing here is extracted
yet; the model is not built yet.

| Finding | Covered by | Result |
|---|---|---|
| R1 replica could not carry the trimmed current | row `bias_trim` (benches/bias_trim.sp: all 32 codes, every corner) | met on the schematic at tt, slow_cold and fast_hot: worst code 0.041 %, 0.022 %, 0.066 % against 1 % (signoff sim bias_trim, 2026-12-22); the planted fault trim3_leg_short_unit (one unit short in the TRIM3 leg) fails this row (faults check of the same CI run: caught) |
| R2 full-scale budget left out terms, judged one side | `fs_error` judges the worse of OUTP (code 255) and OUTN (code 0) in benches/top.sp; the model's replay of the calibration over seeds | top bench: whole circuit, schematic (CI sign-off of commit 76c1c5c, 2026-12-22): worse side after calibration -0.09 % at tt, 0.20 % at slow_cold, 0.41 % at fast_hot against ±3 %, from -0.08 %, 8.71 % and -8.19 % before it; the model's replay waits for the model (pending) |
| R3 comparator front end misses its offset in the whole circuit | row `comp_offset` (benches/comp_offset.sp: both inputs through their real networks, kickback inside, 10 seeds, every corner) | met on the schematic: offset from -1.50 to 1.62 mV at tt, -1.35 to 1.43 mV at slow_cold, -1.74 to 1.93 mV at fast_hot over 10 seeds, against 4 mV (signoff sim comp_offset, 2026-12-22); the plan's 1.5 mV (3 sigma) budget is exceeded at 1 sigma = 0.8 to 0.93 mV |
| R4 one M6 per cell undoes the compensation | the unit tile M1u/M6u/M7u with m = weight on all three (ip/rhoda_array.spice); rows `dnl`, `inl` over 10 seeds | met on the schematic: largest |DNL| 0.158, 0.163, 0.149 LSB and |INL| 0.175, 0.177, 0.169 LSB at tt, slow_cold, fast_hot over 10 seeds (signoff sim linearity, 2026-12-22); the gradient run on the extracted array waits for the layout |
| R5 trim window stated wrongly | row `trim_code` at every corner (benches/top.sp) | met at every corner (same CI run): trim codes 16 at tt, 11 at slow_cold, 22 at fast_hot, within 1 .. 30; the crossings bcs/-40 C and wcs/125 C are not run yet (pending) |
| R6 calibration relied on the sample clock and a settled bias | recorded run runs/cal_no_clk.md (make record-cal-no-clk): whole circuit at tt with CLK held low; logic bench cal_rtl (row cal_bench) | met at tt, whole circuit at transistor level, CLK held low for 6 us: CAL_DONE never rose (1.8 uV), TRIM stayed at code 16, the comparator was never clocked (runs/cal_no_clk.md); on the RTL, cal_rtl holds CLK low (and high) for 1100 CALCLK cycles, then starts it, and releases reset at both parities of CLK edges (row cal_bench, 155 cases, 0 failures); the run with ramping supplies and IREF is not made yet |
| R7 glitch budget missed the drivers' skew | drivers scale with weight (ip/rhoda_lsl.spice, m = k); benches/dynamic.sp prints gate_skew_sp_ps, gate_skew_sn_ps, gate_skew_ps and gate_cross_ps; row `glitch` | tt, schematic (signoff sim dynamic, 2026-12-22): spread of SP falling edges 12.7 ps, of SN rising edges 50.8 ps (budget 100 ps); make-before-break crossover 270 ps; glitch 0.69 pV*s against 10 (the array is schematic until drawn) |
| R8 settling left out junctions and the comparator | benches/dynamic.sp carries the isolated comparator on OUTP and its dummy on OUTN and prints cout_p_pf, cout_n_pf (and the IP's own, less the 2 pF load); row `settling` | schematic (signoff sim dynamic, 2026-12-22, tt): C_out 2.077 pF on OUTP and 2.086 pF on OUTN with the 2 pF load, so 77 fF and 86 fF of the IP's own (budget 2.5 pF in all); settling 7.40 ns at tt and 7.67 ns at slow_cold against 8 ns |
| R9 hv devices above the kit's rating at 3.6 V | a recorded fast_hot run with SWSOA=1 | not run yet: the switch gates still swing 0 .. VDDA (pending) |
| R10 one calibration does not hold over temperature | a recorded run that calibrates at one end and measures at the other | not run yet (pending) |

## Second review of the plan

Cases found by a second reading of the plan; each with the shortest run that shows it.

| Case | Held for the plan? | Covered by | Result |
|---|---|---|---|
| S1 the CLK-edge detector (a toggle flop on CLK sampled by CALCLK) can miss a running CLK: at exactly 10 x CALCLK it shows the same value at every sample, so one parity of reset release never starts the calibration | yes, for the plan's toggle flop | rtl/rhoda_cal.sv uses a flop set by the first CLK edge after reset, synchronised into CALCLK; the logic bench cal_rtl releases reset at 10 phases across a CALCLK period (0 to 10 CLK edges before the first sample, both parities) and fails if either parity is missing; the planted fault cal_toggle_clk_detector puts the toggle flop back | already handled: cal_rtl 0 failures on the RTL (signoff sim cal_rtl, 2026-12-22); with the toggle flop 5 phase cases fail (the patch applied to a copy, the bench run there) |
