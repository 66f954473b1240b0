# Recorded runs: calibration at one temperature end, conversion at the other (design review R10, R12)

Start-up calibration trims the full scale at the temperature of the die when RST_N rises. The
loads are rppd resistors with a positive temperature coefficient and the current is a mirror of
IREF, so the full scale moves with temperature after calibration. These runs measure how far,
from one end of the range to the other, in both directions.

## Runs

- The six runs of `make record-drift` on 2026-12-23, on this machine, through `runs/run_deck.py` in plain
  ngspice 45, at tt (mos_tt, res_typ, cap_typ, VDDA 3.3 V, VDDD 1.2 V) with only the
  temperature changed.
- For each end (-40 C, then 125 C): `benches/record_top.sp`, the whole circuit at transistor
  level as in the top bench (reset, calibration, the code sequence at 100 MS/s), gives the trim
  code that calibration leaves. `benches/record_fs.sp` (bias, array with every cell on OUTP
  through the drivers' output resistance, loads; transistors) then gives the full scale at that
  code, once at the same temperature and once at the other end.
- Two runs a direction, four in all besides the two calibrations. Not run: other process or
  supply corners, and temperatures between the ends.

## Result

The table gives the figures (transistors, schematic). The full-scale error is OUTP at full
scale against 250 mV.

| Calibrated at | Trim code | Whole circuit, error after calibration | Static, same temperature | Static, other end | Drift |
|---|---|---|---|---|---|
| -40 C | 16 | -0.68 % | 248.31 mV (-0.68 %) | 253.87 mV at 125 C (+1.55 %) | +2.22 % |
| 125 C | 15 | -0.03 % | 249.92 mV (-0.03 %) | 244.45 mV at -40 C (-2.22 %) | -2.19 % |

The static bench agrees with the whole circuit at the calibration temperature within 0.01 %,
so the drift figures are those of the calibrated circuit. Over the whole range the full scale
moves by about 2.2 %, less than the 2.8 % of the loads alone because the cell current falls a
little as the die warms. At tt both directions stay inside the specification's 3 % after a
calibration at the other end, with 0.8 % of margin left for process, supply and mismatch, which
these runs do not include. A recalibration by RST_N is the advice where the die temperature
moves by more than about 50 C (0.7 % of drift) after the last one.
