# Recorded run: calibration with CLK held low (design review R6)

With CLK absent, the calibration must still complete and the output must stay at full scale
until CLK runs, because FORCE_FS holds every cell on OUTP in its latch and only CLK edges
release it.

## Run

- `make record-cal-no-clk` on 2026-12-23, on this machine: `benches/record_top.sp` in plain
  ngspice 45 through `runs/run_deck.py` at tt (mos_tt, res_typ, cap_typ, VDDA 3.3 V, VDDD 1.2 V,
  27 C), with `clk_run = 0` (CLK held at 0 V through its 50 ohm for the whole run) and a run of
  4.2 us.
- The whole circuit at transistor level: ip/rhoda_top.spice with the calibration logic as
  synthesised sg13g2 cells, schematic netlists with estimated wire loads, IREF 10 uA from
  100 Mohm and 1 pF, VREF 250 mV through 50 ohm, 2 pF on each output. RST_N rises at 150 ns and
  CALCLK edge 0 is at 200 ns.

## Result

The table gives the run's figures (transistors, whole circuit, schematic).

| Figure | Value | Meaning |
|---|---|---|
| cal_clocks | 36 | CAL_DONE rose at CALCLK edge 36, as with CLK running |
| trim_code | 16 | the code of the top bench at tt |
| fs_error_pct | -0.05 % | OUTP at the end of the run, against 250 mV |
| outn_end_mv | 0.00 | OUTN at the end: every cell still on OUTP |
| force_end_v | 1.2 V | FORCE_FS still high 0.4 us after CAL_DONE |
| cken_end_v | 0.00 V | the clock gate stayed closed |

With CLK held low the calibration completes and the output stays at full scale. The first
design's version of this run (CLK-edge detector, forced code through the CLK latches) left
CAL_DONE low and the code at 16. Not run here: CLK starting after CAL_DONE at transistor level;
the logic bench runs that case on the RTL (CLK started 200 CALCLK cycles after CAL_DONE, CKEN and
FORCE_FS checked).
