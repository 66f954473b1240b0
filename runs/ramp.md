# Recorded runs: calibration from ramping supplies (design review R11)

The first circuit's output was settled only 40 ns before the first comparison could go wrong
when supplies and IREF ramped from 0 V at slow_cold, and a late IREF left +8.7 % with CAL_DONE
high. These two runs repeat the case on the whole circuit with the fast-starting bias and the
14-cycle wait.

## Runs

- `make record-ramp` and `make record-iref-late` on 2026-12-23, on this machine:
  `benches/record_top.sp` in plain ngspice 45 through `runs/run_deck.py` at slow_cold (ss,
  wcs resistors and capacitors, -40 C, VDDA 3.0 V, VDDD 1.08 V).
- The whole circuit at transistor level as in the top bench: the calibration logic as
  synthesised sg13g2 cells, schematic netlists with estimated wire loads, 2 pF on each output.
- `ramp = 1`: VDDA, VDDD, the IREF source's supply, IREF itself and VREF ramp from 0 V in
  100 ns from t = 0, and RST_N is released at the end of the ramp (100 ns). CALCLK edge 0 is at
  200 ns, so the first comparison fires at 2.05 us. The ramp run uses a 0.5 ns maximum step:
  with 2 ns the transient stopped at 52 ns on a time step too small at the IREF pin.
- The second run has IREF start its 100 ns ramp 1 us late, with the supplies as above.

## Result

The table gives both runs' figures (transistors, whole circuit, schematic); the top bench at
slow_cold gives the same code and error.

| Figure | Ramp | IREF 1 us late | Limit |
|---|---|---|---|
| output within 0.1 % of its code-16 value | 0.674 us | 1.467 us | before 2.05 us |
| calibration clocks | 36 | 36 | 48 |
| trim code | 11 | 11 | 1 to 30 |
| full-scale error before calibration | +8.69 % | +8.69 % | reported |
| full-scale error after calibration, worse side | +0.24 % | +0.24 % | 3 % |
| worst settled code error | 0.001 LSB | 0.001 LSB | 0.5 LSB |

From the ramp the output settles 1.38 us before the first comparison; the first design left
40 ns. With IREF late, the bias starts without its reference, and OUTP rises to 590 mV (about
2.4 mA) at 1.07 us before IREF pulls it back; it is within 0.1 % 0.47 us after IREF starts and
0.58 us before the first comparison. By those 0.47 us, an IREF starting later than about
1.5 us would still be settling at the first comparison (not run). The datasheet requires
supplies and IREF valid before RST_N rises.
