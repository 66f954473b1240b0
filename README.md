# RHODA

RHODA is an 8-bit, 100 MS/s differential current-steering transmit DAC on IHP SG13G2
(sg13_hv devices at 3.3 V, sg13g2_stdcell logic at 1.2 V). Its full scale is 1 mA per side
into 250 ohm (250 mV), trimmed at start-up by a successive-approximation search of a 5-bit
plus half-step bias trim against an external 250 mV reference. Its current cells are
threshold-voltage compensated: a diode PMOS beside each source transistor shifts that
transistor's gate by its own threshold, so threshold shifts that the two share cancel
(D.-H. Lee et al., "A 10-bit 75-MHz CMOS current-mode D/A converter for HDTV applications",
section III).

State: the whole circuit at transistor level, calibrating without the sample clock, at every
corner and at the crossings of the ranges. The current-cell array (`layout/rhoda_array.py`),
the row of 19 latches and drivers with the clock tree's last branches
(`layout/rhoda_latches.py`) and the two output loads (`layout/rhoda_load.py`, interleaved rppd
strings) are drawn, DRC and LVS clean and extracted, each with its own sign-off and a LEF view,
and every bench that holds them simulates their extracted netlists. The other blocks are
schematics with junction areas and estimated wire loads. The calibration logic passes a reset
test in Icarus and goes through the kit's stock OpenROAD flow. The Python model (`model/`)
takes each cell's current and output conductance, the loads, the trim legs and the noise from
ngspice runs at each corner and seed, and each cell's switching delay and error area from
single cells switched through the clock tree, the latches and the drivers. It gives SFDR, its
INL against the transistors of the same run and a replay of the calibration. A tone bench runs
the whole signal path at transistor level with a coherent 128-sample record, and the model's
prediction of that record is held to it by a row. A SLEEP input powers the bias, the array and
the comparator down between bursts with the trim code held (26 nA at tt) and brings the full
scale back within 0.1 % in at most 581 ns, with no new calibration. What is not met stands in
`signoff/pending`.

## Block diagram

```
 D[7:0] ──► rhoda_decoder ──T/TB[18:0]──► rhoda_latches ──SP/SN[18:0]──► rhoda_array ──► OUTP ─┬─► rhoda_load
 (1.2 V)    4-to-15 thermometer,          DCVSL up-shift,  (3.3 V)       15 unary + 8,4,2,1  OUTN ─┤   2 x 250 ohm rppd
            matched binary paths          flip-flop, SR latch            Vth-compensated cells     │
                                          (FRC sets it), driver ∝ k + 14 cascode, PMOS switches    │
 CLK 100 MHz ──► rhoda_clkls: sg13g2_lgcp_1 (CKEN), 1.2 → 3.3 V, root ──► trunk CKR                │
                 FORCE_FS → FRC, FRCB to the 19 latches                                            │
 IREF 10 uA ──► rhoda_bias: follower-driven mirror, 48 + 5-bit + half-step trim legs, self-ending   │
                start-up, replica cascode diode, VB2 follower, VB1, VCAS, VBPC ──► array, comp     │
 VREF 250 mV ─────────────────────────────────────────────► rhoda_comp (PMOS StrongARM) ◄── OUTP ──┘
 CALCLK 10 MHz, RST_N ──► rhoda_cal (SAR, SystemVerilog → sg13g2 cells) ◄── CMP;
                          ──► TRIM[4:0], TRIM_H, CKC, CAL_DONE; CKEN, FORCE_FS (CLK domain)
```

While calibrating, FORCE_FS holds every cell on OUTP in its latch and CKEN keeps the clock tree
still, so the calibration needs no sample clock. rhoda_cal waits 14 CALCLK cycles for the bias
to start, makes six comparisons of three cycles each and raises CAL_DONE at cycle 36. CAL_DONE
comes from a CALCLK flop and crosses into the CLK domain through two flops, then opens the
clock gate; FORCE_FS falls two CLK cycles later. Without CLK the output stays at full scale.

One block a file in `ip/` (hand-written SPICE subcircuits, sizes with their reasons beside the
devices); `ip/rhoda_core.spice` and `ip/rhoda_top.spice` are the upper levels. The calibration
logic is `rtl/rhoda_cal.sv`, synthesised by Yosys to sg13g2 cells and converted to a SPICE
subcircuit (`make synth`); it runs as transistors in the whole-circuit bench. The pins,
specifications, definitions and application notes are in the datasheet, `doc/datasheet.rst`,
and the ports of the leaf blocks in `doc/interfaces.rst`. The design review is
`doc/design_review.rst` and the design failures met on the way are in `doc/design_notes.rst`.

## Results

Every figure below comes from one run: the CI of commit 02f171d on 2026-12-24 (`.ci/run` in a
fresh clone with an empty HOME on this machine, 8 cores; `signoff run` on
`signoff/rhoda.toml`, `rhoda_array.toml`, `rhoda_latches.toml` and `rhoda_load.toml`). All four
configurations gave SIGNOFF PASS, 28 of 28 rows of the first. That run took 53 min 19 s of wall
time and 167 CPU-minutes of all its processes (user time, ngspice the most of it). The machine
of this run is slower than the one of the CI of a0215c1 (143 CPU-minutes): the CI of 215d72b,
the commit before the cuts of design notes 6.15 and 8.10 and the same benches as a0215c1, took
173 CPU-minutes and 52 min 29 s on it, the same day. Either way the run stays over the 112
CPU-minutes of the run before the tone bench and the 90 aimed at (pending row `ci_time`). The
figures are those of a0215c1 except the settled code error at fast_hot (0.00275 LSB against
0.00280, from the top bench's new time steps) and the trim step settling (170, 141 and 216 ns
against 171, 142 and 218 ns, which the CI of 215d72b on this machine gave as well, so the
machine's arithmetic moves it, not the change). The comparator's and the bias's sleep devices
changed the order of the mismatch draws, so every seed drew new values against the runs before
the sleep mode (design note 11.6).
The current-cell array, the latch row and the loads are the drawn and extracted ones (Magic,
capacitance only, parallel devices merged) in every bench that holds them; the other blocks are
schematics with junction areas and estimated wire loads, and the calibration logic runs as
synthesised sg13g2 cells. Model rows come from the model bench, whose block data and switching
events are simulated in the same run. Where a row asks for mismatch, 10 fixed seeds per corner
(5 for the model rows); the figure is the range over them. The settling, glitch and excursion
rows name tt and slow_cold only, and the tone rows tt only.

| Row (limit) | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| Full-scale error after calibration, worse side (±3 %) | -0.05 % | +0.15 % | +0.32 % | top, whole circuit |
| Full-scale error before calibration (reported) | -0.04 % | +8.59 % | -8.22 % | top |
| Full-scale current after calibration (reported) | 1.000 mA | 0.921 mA | 1.093 mA | top |
| Calibration clocks from reset release (≤ 48) | 36 | 36 | 36 | top |
| Trim code left by calibration (1 .. 30) | 16 | 11 | 22 | top |
| Power, both supplies, converting the code sequence at 100 MS/s (≤ 9 mW at tt) | 7.68 mW | — | — | top |
| Worst settled code error, end-point line (≤ 0.5 LSB) | 0.0024 LSB | 0.0058 LSB | 0.0027 LSB | top |
| Comparator offset (±4 mV) | -0.80 mV .. 1.70 mV | -0.64 mV .. 1.46 mV | -1.15 mV .. 2.17 mV | comp_offset |
| Largest abs DNL (≤ 0.6 LSB) | 0.055 .. 0.106 | 0.057 .. 0.116 | 0.051 .. 0.094 | linearity |
| Largest abs INL (≤ 1.0 LSB; stretch ≤ 0.5) | 0.073 .. 0.203 | 0.079 .. 0.206 | 0.069 .. 0.196 | linearity |
| Settling 0 → 255 to 0.5 LSB (≤ 8 ns at slow_cold) | — | 5.96 ns | — | dynamic |
| Glitch 127 → 128 (≤ 10 pV·s at tt) | 1.53 pV·s | — | — | dynamic |
| Largest excursion with the code held (own row, R13, ≤ 0.1 LSB) | 0.020 LSB | 0.015 LSB | — | dynamic |
| Every trim code within 1 % of (48 + c)/64 (own row, R1) | 0.21 % | 0.17 % | 0.26 % | bias_trim |
| Start-up from supplies and IREF ramping, to 0.1 % (own row, R11, ≤ 900 ns) | 626 ns | 702 ns | 642 ns | startup |
| Trim step settling to 0.1 % (own row, R18, ≤ 250 ns) | 170 ns | 141 ns | 216 ns | startup |
| Calibration logic bench (0 failures) | 0 of 192 cases | — | — | cal_rtl (RTL in Icarus) |
| Outputs unknown after reset from an unknown start (0) | 0 | — | — | cal_reset (RTL in Icarus) |
| Violations after routing, stock OpenROAD flow (0) | 0 | — | — | cal_flow |
| Worst setup slack, slow and fast Liberty, 5 % derate (≥ 0 ns) | 6.974 ns | — | — | cal_flow |
| Worst hold slack, slow and fast Liberty, 5 % derate (≥ 0 ns) | 0.113 ns | — | — | cal_flow |
| SFDR, 409/4096 x 100 MHz, 4096 samples (≥ 48 dBc; stretch 56) | 64.79 .. 69.26 dBc | 64.93 .. 69.26 dBc | 64.13 .. 69.26 dBc | model |
| Largest abs INL(model) - INL(transistors), same seed (≤ 0.15 LSB) | 3.0e-6 LSB | 4.6e-7 LSB | 9.9e-4 LSB | model |
| Full-scale error after the calibration replayed per seed (own row, R2, ±3 %) | -1.09 .. -0.04 % | -0.95 .. +0.25 % | -0.76 .. +0.28 % | model |
| Load match on the seeds (own row, R2, ≤ 0.3 %) | 0.042 .. 0.147 % | — | — | model |
| Load match as drawn, no mismatch (own row, ≤ 0.3 %) | 0.00003 % | — | — | load_iv (extracted loads) |
| Tone, model against transistors on the same record (own row, R21, ≤ 3 dB) | 0.13 dB | — | — | tone |
| SFDR at transistor level, 13 in 128 samples, floor 65.0 dBc (reported) | 65.08 dBc | — | — | tone |
| Sleep current, VDDA and VDDD, CLK and D still (own row, ≤ 1 µA at tt; reported elsewhere) | 26 nA | 13 nA | 2.66 µA | sleep |
| Wake time to 0.1 % of the full scale, no new calibration (own row, ≤ 1 µs) | 516 ns | 499 ns | 581 ns | sleep |

From the dynamic bench of the same run: the spread of switch-gate edges 11.2 ps on SP and
12.4 ps on SN at tt, 13.2 and 14.6 ps at slow_cold (R7, budget 100 ps; 107 and 132 ps on SN
with the schematic latch row beside the drawn array); CLK to switch gate 1.97 ns at tt and
2.41 ns at slow_cold, over the 2.0 ns budget at slow_cold (R20; 1.52 and 1.92 ns with the
schematic row and its estimated wires); the IP's own output capacitance 146 fF on OUTP and
206 fF on OUTN at tt (R8, budget 2.5 pF with the 2 pF load); the change of the settled level
over the three periods that hold 255, 0.0010 LSB at tt and 0.0026 LSB at slow_cold (R23). The
power, converting the code sequence at 100 MS/s, rose from 6.30 to 7.58 mW at tt with the
drawn row, whose 6.2 pF of wire includes the clock tree's last branches and the flip-flops'
nodes, which switch every period, and to 7.68 mW with the VB1 and VCAS branches doubled for
the wake from sleep (design note 11.3).

The three drawn blocks are DRC clean and LVS matched, and their LEF views pass signoff's lef
check, in their own configurations of the same run: the array 234 um x 299 um with its
cascode row, the latch row 291 um x 205 um and the loads 78 um x 35 um. Each configuration
runs its locked row with all three blocks extracted (the array's with the other blocks as
schematics): glitch 1.53 pV·s at tt (latch row), settling 5.96 ns at slow_cold (loads). All
seven planted faults of the four sign-offs were caught: three layout faults (the array's M6u
sources left off VB2, one driver's SN pull-down drawn onto its SP line, a segment of OUTP wired
into the OUTN string) and the loads' schematic length typo by LVS, and the bias trim leg, the
calibration logic's force fault and the sleep pull-down drawn on VN instead of VNM (row
sleep_current, 24.5 uA in a run of the patched copy) by their rows.

One `top` run (3.99 us of the whole circuit, with CLK running only for the last 0.49 us, an
80 ns step through the start-up wait and at most 1 ns a step from 1.75 us) took about 13
minutes at each corner in that CI run, the three corners side by side with the other benches,
and the tone run about 26 minutes at the end of it. From the times of the run folders' files,
the CPU time went to model (about 47 minutes, 15 runs), top (39), tone (26), comp_offset (15),
the dynamic bench in the four configurations (16), linearity (8), sleep (3) and the rest
(startup, bias_trim, the stock flow, the planted faults) under 3 each. In the CI of 215d72b
on the same machine top took 43 and model 48 (16 runs, one of them without mismatch for the
loads' match, now the bench load_iv). Between the two runs the same benches moved by up to
7 % from run to run (tone 25 and 26).
This stands on the pending list (`ci_time`).

The `tone` bench (tt in CI) drives the whole signal path with 13 cycles in 128 samples
(10.16 MHz), a record whose quantisation floor is 65.0 dBc, and reads the spectrum of the
continuous differential output over exactly one record. The circuit gives SFDR 65.08 dBc, the
floor, with its own H2 at -69.4 dBc and H3 at -73.3 dBc; the model, from the switching events at
the end of the same run, gives 65.22 dBc (row `tone_agreement`, 0.13 dB against at most 3).
Run once at slow_cold and fast_hot outside CI with the three blocks drawn, the circuit gives
65.05 and 65.07 dBc with H2 at -69.1 and -68.1 dBc, and the model agrees within 0.20 and
0.08 dB (runs/tone.md). The model's 4096-sample tone gives 69.2 to 69.3 dBc, the quantisation
floor of that record (69.2 dBc for ideal codes), on three seeds of five at each corner, and
64.1 to 66.7 dBc on seeds 3 and 4, where H2 from the seed's static mismatch stands above the
floor. In the model's switching runs
the binary cells' small steps cross their midpoint later than the unary cells' (the LSB cell
about 460 ps after a unary cell at tt), and the unary cells differ with their place in the row
and array rather than with the output level, so the model gives each unary cell the mean delay
and area of the two measured (design note 10.11). The model bench also gives an output noise
estimate from .noise at code 128, 10 kHz to 50 MHz, and the comparator offset of each seed,
0.039 mV steps of the bisection. The cal_flow run (the kit's ORFS for ihp-sg13g2, synthesis to
GDS, two threads) took about 2 minutes. Its slack is the worst of the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners of sg13g2_stdcell after routing. The setup figure is the
path to CKEN against a 2 ns output budget in the 10 ns CLK period, and the hold figure is a
synchroniser stage, which the flow repairs to its 0.1 ns margin.
Runs outside CI (CLK held low or parked high, ramping supplies, late IREF, drift over
temperature, device stress, the crossings of the ranges, the I/Q gain match) are recorded in
`runs/`; they were made before the latch row and the loads were drawn and before the sleep
mode. The recorded sleep run (`make record-sleep`, runs/sleep.md) takes the whole circuit with
the three drawn blocks extracted through calibration, conversion, 2 us of sleep and the wake:
the trim code stays at 16, the output level at one code after the wake equals the one before
within 5.1e-5 LSB, and between CALCLK edges the sleeping circuit drew 17 nA on VDDA and 35 nA
on VDDD (3.48 uA over 100 ns with CALCLK's edges, which keep running at 10 MHz).

The gain match of two instances calibrated against one VREF (I and Q) is the model's figure,
from its calibration replay with every pair of seeds taken as one I/Q pair, in a run outside CI
on commit 963947e (`make iq`, 10 seeds at tt and 5 at slow_cold and fast_hot). The sigma of their gain ratio is 0.69 % at tt,
1.06 % at slow_cold and 0.54 % at fast_hot. With no phase error, 3 sigma allows an image
rejection of 39.7, 36.0 and 41.9 dB, and the worst pair of seeds (1.67 % apart at tt) 41.6,
41.5 and 46.2 dB.

![Calibration and output of the whole circuit at tt](doc/img/top_tt.png)

*The whole circuit at tt (extracted array, latch row and loads, other blocks schematic): reset,
calibration (trim code against time, CAL_DONE at cycle 36), then the code sequence at
100 MS/s. From the `top` run of the CI of a0215c1,
drawn by `python3 -m rhoda.plot_top`.*

![INL and DNL at tt over 10 seeds](doc/img/linearity_tt.png)

*INL and DNL against code at tt, 10 mismatch seeds (extracted array and loads), from the
`linearity` runs of the CI of a0215c1, drawn by `python3 -m rhoda.plot_linearity`.*

![Tone at transistor level, tt](doc/img/tone_tt.png)

*The tone bench's record at tt: the circuit (transistors, extracted array, latch row and loads,
other blocks as schematics), the model's prediction from the switching events of the same run,
and the ideal codes (the record's floor). From the `tone` run of the CI of 1603fe3, drawn by
`python3 -m rhoda.plot_tone`.*

![Model spectrum at tt, seed 1](doc/img/spectrum_tt.png)

*The model's spectrum of the 409/4096 x 100 MHz tone over 4096 samples, at tt, seed 1 (model,
from block data and switching events of the extracted array, latch row and loads with the
other blocks as schematics), from the model run of the CI of a0215c1, drawn by `make model-plots`. The
largest spurs are the record's quantisation.*

![Model INL against the transistors](doc/img/model_inl_tt.png)

*INL of the model and of the 256-code transistor sweep in the same ngspice run, tt, seed 1
(same run and drawing as above).*

![The drawn blocks](doc/img/layout_blocks.png)

*The three drawn blocks: the array of 16 x 16 unit tiles in a ring of dummies with its cascode
and switch row, the latch row under it (SP and SN meet at the array's lower edge) and the loads
beside them, placed for the figure. Drawn by `python3 -m rhoda.plot_layout --gds
build/layout/rhoda_array.gds --gds build/layout/rhoda_latches.gds --gds
build/layout/rhoda_load.gds@285,-120` from `make layout` on commit 1603fe3.*

![Calibration, sleep and wake of the whole circuit at tt](doc/img/sleep_run.png)

*The whole circuit at tt (extracted array, latch row and loads, other blocks schematic):
calibration, a ramp at 100 MS/s, 2 us of sleep with CLK and D held, and the ramp again after
the wake with the trim code held at 16; both supply currents below. From `make record-sleep` on
commit 215d72b (runs/sleep.md), drawn by `python3 -m rhoda.plot_sleep`.*

## Set-up and commands

The project needs these tools on the machine: ngspice 45, Yosys (with read_slang), Icarus
Verilog, KLayout with its Python module (the kit's PCells and DRC), Magic and Netgen (extraction
and LVS), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pip, the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and
**`signoff`**, the sign-off tool that judges every figure against the specification. The
last line of `signoff run` is its verdict: only **SIGNOFF PASS** is signed off (SIGNOFF OPEN
means that everything that failed stands on the pending list).

On a fresh machine:

    python3 -m pip install -r requirements.txt && make sim    # the whole circuit at tt
    python3 -m pip install -r requirements.txt && make test   # what CI runs (.ci/run)

- `make sim` is the first run to make. It synthesises the calibration logic, draws and
  extracts the array, the latch row and the loads, and runs the `top` bench through `signoff
  sim` at one corner (tt, or `make sim CORNER=slow_cold` and so on): the whole circuit at
  transistor level through reset,
  calibration by the synthesised logic and a code sequence at 100 MS/s. It prints the bench's
  figures (also kept in `build/sim_top_tt.log`) and writes `build/sim/top_tt.png`, the
  calibration and the output. The run takes about 12 to 14 minutes a corner on one core.
- While ngspice runs, `make sim` prints a progress line every 30 s with the elapsed minutes
  and the phase of the run (operating point, transient, after the transient), read from the
  run folder's `run.log` by `python3 -m rhoda.watch`. The simulated time against the deck's
  stop time is added where the log holds ngspice's `Reference value` lines. The `.spiceinit`
  of `signoff sim` sets `norefvalue`, so for `make sim` the elapsed minutes are the measure of
  progress. `make sim` ends when the simulation ends, with the exit status of `signoff sim`.
- `make test` builds from source (logic, drawings, extraction, LEF), runs the measurement
  code's tests and the crossing check of the synthesised logic (pytest), `signoff run` on
  `signoff/rhoda.toml`, `rhoda_array.toml`, `rhoda_latches.toml` and `rhoda_load.toml`, and
  prints the pending list.
- `make records` makes the recorded runs of `runs/` (whole circuit with CLK held low, CLK
  parked high, supplies ramping, IREF late, calibration at one temperature end and conversion
  at the other, the device-stress checks at fast_hot, and calibration, conversion, sleep and
  wake with the drawn blocks extracted); each also has its own target
  (`make record-ramp` and so on). `make crossings` runs each block's shortest bench at the
  crossings of the ranges. Neither is part of CI.
- `make layout` draws the array, the latch row and the loads (`build/layout/*.gds`, never
  committed) and `make extract` extracts them with `signoff extract`, merging parallel devices
  of the array and the row (`build/extracted/*.merged.spice`); the benches simulate these
  netlists. `make lef` writes the LEF abstracts of the three (`build/lef/*.lef`) with
  `layout/write_lef.py`. Draw one checkout at a time: the kit's PCells write a file of one
  fixed name in /tmp.
  `make gradient` is the recorded run of the array under a temperature gradient
  (runs/gradient.md).
- `make sizing` regenerates the gm/ID tables in `sizing/tables/`.
- `make model-plots`, after `make signoff`, draws the model's spectrum and its INL against the
  transistors (`doc/img/spectrum_tt.png`, `doc/img/model_inl_tt.png`) from the model run at tt,
  seed 1. One model run alone is `signoff sim signoff/rhoda.toml model --corner tt`.
- `make tone` runs the `tone` bench at one corner (tt, or `make tone CORNER=slow_cold`), about
  21 CPU-minutes at tt: the whole signal path with the 13-in-128 record, its SFDR, H2 and H3
  beside the record's floor and the model's prediction, and a plot of the three spectra in
  `build/sim/tone_tt.png`. `python3 -m rhoda.tone --search` repeats the search that chose the
  record, and `--write-deck benches/tone.sp` writes the deck's drive section.
- `make iq` runs the model bench on 10 seeds at tt and 5 at slow_cold and fast_hot (two
  cores, about 32 CPU-minutes) and prints, for each corner, the sigma of the gain ratio of two
  calibrated instances, the worst pair of seeds and the image rejection of each
  (`python3 -m model.iq`, output in `build/iq.log`).
- `make flow` runs the calibration logic through the kit's stock OpenROAD flow into
  `build/flow` (slow and fast corners, 5 % derate, two threads, under 2 minutes) and prints the
  route violations and the worst setup and hold slack.

## Layout of the repository

| Path | What |
|---|---|
| `ip/` | the blocks, one SPICE subcircuit a file |
| `layout/` | the drawings of the array, the latch row and the loads (gdstk and the kit's PCells), the merge of extracted netlists, the LEF writer |
| `rtl/` | calibration logic, its synthesis script, the netlist-to-SPICE converter and the check that CAL_DONE enters the CLK domain straight from a CALCLK flop and SLEEP straight from its pin (`check_cdc.py`) |
| `flow/` | the calibration logic's stock OpenROAD flow: its script, `config.mk` and SDC |
| `benches/` | plain ngspice decks (and the logic bench), named as the sign-off rows name them, and the decks of the recorded runs |
| `rhoda/` | measurement code (INL/DNL, settling, glitch, excursion, the tone's record and spectrum), the plots and the progress watcher of `make sim` |
| `runs/` | records of the runs outside CI, with their drivers (`run_deck.py`, `crossings.py`) |
| `sizing/` | gm/ID sweep script and its generated tables |
| `signoff/` | `rhoda.toml` (benches, cells, own rows, planted faults), `rhoda_array.toml`, `rhoda_latches.toml` and `rhoda_load.toml` (the drawn blocks), the locked limits, `pending` |
| `model/` | the behavioural model, its command bench, its characterisation and switching decks, the I/Q gain match, its plots |
| `tests/` | pytest tests of `rhoda/` (the sleep run's plot among them), `model/`, the LEF writer, the reset test and the crossing check; `tests/faults/` planted faults (patches), `tests/cases/` the tests' own inputs |
| `doc/` | datasheet, design review, design notes, block interfaces, plots |
