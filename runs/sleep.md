# Recorded run: calibration, conversion, sleep and wake (whole circuit)

The sleep mode must hold the trim code and CAL_DONE through a sleep, draw almost nothing while
asleep and give back the calibrated full scale at wake without a new calibration. This run takes
the whole circuit through all of it once.

## Run

- `make record-sleep` on 2026-12-24, on this machine, commit 215d72b (the deck as in b334acf): `benches/record_sleep.sp`
  in plain ngspice 45 through `runs/run_deck.py` at tt (mos_tt, res_typ, cap_typ, VDDA 3.3 V,
  VDDD 1.2 V, 27 C), 8 us of transient with a 2 ns maximum step, KLU, reltol 1e-3.
- The whole circuit at transistor level: ip/rhoda_top.spice with the calibration logic as
  synthesised sg13g2 cells, the array, the latch row and the loads as extracted from their
  drawings (`make extract`), the bias, comparator, decoder and clock tree as schematics. IREF
  10 uA from 100 Mohm and 1 pF, VREF 250 mV through 50 ohm, 2 pF on each output.
- RST_N rises at 150 ns, CALCLK (10 MHz) edge 0 is at 200 ns and CALCLK runs through the whole
  run. CLK (100 MHz) starts at 3.3525 us and D ramps through 32 codes in steps of 8, one code a
  CLK period. SLEEP is high from 4.6 us to 6.6 us. CLK and D stop 10 ns before SLEEP rises and
  start again with SLEEP's fall (`clk_still = 1`), so the sleep is judged with CLK and D still, as
  the datasheet states its sleep current.
- The sleep current is the average of both supplies over the last 100 ns of the sleep. The
  output level is read 1 ns before a CLK edge at the same code of the ramp, once before the sleep
  and once in the first whole ramp period that starts 1 us or more after the wake.

## Result

The table gives the run's figures (transistors, whole circuit, three blocks extracted).

| Figure | Value | Meaning |
|---|---|---|
| cal_done_ns | 3.80042e-06 | CAL_DONE's rise, printed in seconds: 3.8 us, CALCLK edge 36 |
| trim_before, trim_after | 16, 16 | the trim code before the sleep and at the end of the run |
| cal_done_held | 1 | CAL_DONE stayed high from its rise to the end, through the sleep |
| on_current_ma | 2.040 | both supplies over the 320 ns before the sleep, converting the ramp at 100 MS/s (VDDA 1.994 mA, VDDD 0.017 mA, from the 0.5 ns grid of the plot's data) |
| sleep_current_ua | 3.48 | both supplies over the last 100 ns of the sleep |
| level_before_v, level_after_v | 0.157776 V, 0.157776 V | the differential output at the same ramp code |
| level_change_lsb | -5.1e-5 | the change of that level across the sleep |

The trim code and CAL_DONE are held and no calibration follows the wake: the output level at the
same code after the wake equals the level before the sleep within 5.1e-5 LSB (0.1 uV).

The sleep current here, 3.48 uA, is larger than the sleep bench's 26 nA because CALCLK keeps
running at 10 MHz through the sleep in this run. Its edges switch the calibration logic's input
and clock buffers on VDDD, and the average over 100 ns takes in one rising and one falling
edge. Between CALCLK edges (30 ns windows from 10 ns after an edge, read from the plot's 0.5 ns
grid of the last 400 ns of the sleep) the run drew 17 to 18 nA on VDDA and 34 to 35 nA on VDDD,
about 52 nA in all. The sleep bench holds neither the calibration logic nor the decoder, whose
leakage on VDDD is in this figure. The clock gate's
output CKEN stays high through the sleep: CLK is stopped before SLEEP rises, so no CLK edge
reaches the two-flop synchroniser that closes the gate, and the latches have no edge to take
either. The analog side powers down with the pin itself.

The run's output and supply currents are plotted in doc/img/sleep_run.png (`make record-sleep`
draws it with `python3 -m rhoda.plot_sleep` from the run's folder). VDDA shows a spike at each
CALCLK edge through the sleep as well, and on the 0.5 ns grid its average between the edges is
the 17 to 18 nA above.

## Earlier runs of the same deck

- With CLK and D running through the sleep (`clk_still = 0`), VDDA drew 22 uA and VDDD 22 uA in
  the sleep, not split by block: the decoder and the input stages of the latches still follow D
  and CLK. The trim code was held (16) and the levels before and after agreed to four digits.
- The first run with CLK and D held started them again 10 ns before SLEEP fell, inside the
  averaging window, and printed 170 uA (design note 11.8).

Not run here: a sleep at slow_cold or fast_hot in the whole circuit (the sleep bench gives the
sleep current and the wake time at the three corners), and a SLEEP before CAL_DONE at transistor
level (the logic bench runs it on the RTL).
