# RHODA design notes

Each design failure met while building RHODA: what failed, its cause, its fix. Newest last.

## Calibration logic

- **The CLK-edge detector of the plan, a toggle flop on CLK, is blind at the sample rate.**
  Cause: CLK runs at exactly 10 x CALCLK, so a toggle flop on CLK changes 10 times between two
  CALCLK samples and shows the same value at every sample: CLK would look stopped.
  Fix: a flop set by the first rising CLK edge after reset (D = 1), synchronised into CALCLK by
  two flops; it sees CLK at any ratio of the two clocks.
- **Synthesis left the outputs without drivers in Yosys's check.**
  Cause: the Liberty cells were unknown to `check` (no port directions) after `abc`.
  Fix: `read_liberty -lib` of the kit's Liberty before the RTL in rtl/synth.tcl.
- **The calibration logic alone took 15.7 minutes for 4.5 us at transistor level.**
  Cause: a maximum time step of 0.1 ns (the transient's print step) over 108 cells of PSP
  transistors. Fix: a print step of 0.5 ns lets ngspice's own step control follow the edges
  (85 s per microsecond for this block alone at tt); the top bench saves only the nodes its
  measures read.

## Integration of the blocks

- **The decoder's load-matching dummies stopped every whole-circuit deck.** Cause: they were
  written as one kit NAND2 instance with `m = 14`; the kit's standard-cell subcircuits take no
  parameters, so ngspice refused the instance ("0 formal but 1 actual params"). Fix: one
  instance per dummy gate (ip/rhoda_decoder.spice).
- **The first gate-skew figure of the dynamic bench read 317 ps against a 100 ps budget.**
  Cause: it took the spread over the SP falling and the SN rising edges together, so it
  measured the latches' intended make-before-break crossover (SN rises about 0.27 ns after SP
  falls) rather than skew. Fix: the bench prints the spread of each edge kind apart
  (gate_skew_sp_ps, gate_skew_sn_ps; gate_skew_ps is the larger) and the crossover apart
  (gate_cross_ps).
- **The output-capacitance figure for OUTP came out empty.** Cause: the second small-signal
  analysis made a new plot, and the vector of the first was no longer in reach when it was
  printed. Fix: each figure is printed right after its own analysis.

## Level-shifting latch (rhoda_lsl)

These were met while the latch was sized on its block bench (benches/switch_path.sp); the
runs themselves were not kept.

- **A shorting device between the flip-flop's X1 and X2 nodes left its evaluated state
  ambiguous at DC.** Cause: with X1 and X2 joined, the two sides of the StrongARM have no
  imbalance to settle on once the clock is high and the inputs are static. Fix: no shorting
  device; the inputs swing full rail, so the offset it would have removed does not matter.
- **An interlock taken from SP/SN themselves let both switches go off together.** Cause: the
  PMOS of the interlock turned on at about 2.6 V, while the switch turns on only below about
  0.35 V (VSG 1.15 V with body effect): the rising gate started too early. Fix: the interlock
  reads SP/SN through two minimum inverters, so the rising gate starts about two inverter
  delays after the falling one has crossed 1.4 V, when it is below about 0.2 V.
- **The switch gates swing 0 .. VDDA, more than the switch needs, and above the kit's rating at
  fast_hot (design review R9).** Cause: the block has no lower rail for the high level. Fix not
  made yet: open with R9 on the pending list.

## Bias

- **The bias does not settle from 0 V within the plan's 700 ns budget.** Cause: after VN and VB1
  have charged, each cell's gate node G must slew down from VDDA with only its own Ib
  (255 x 0.12 uA into about 15 pF in all): VB2 takes about 1.5 us and the output current about
  1.85 us to 0.1 % (schematic, bias bench at tt). Fix not made yet: the calibration's settling
  wait (8 CALCLK cycles) starts only after CLK is seen, and the first comparison falls about
  1.4 us after reset release; the whole-circuit run at each corner shows whether the first
  decision is disturbed. A start-up pull-down of the G nodes is the candidate fix.

## Calibration logic (continued)

- **Calibration ends at CALCLK edge 41, not 40, at one phase of reset release.** Cause: when
  reset is released less than one CLK period before a CALCLK edge, no CLK edge is seen before
  that edge and the whole sequence starts one CALCLK cycle later (logic bench cal_rtl, release
  97 ns after a CALCLK edge). Within the 48-clock limit; the plan's 40-cycle budget holds only
  for the other phases. Fix: none needed for the limit; the bench checks the exact count at
  every phase.

## Whole-circuit bench

- **The whole-circuit run took hours.** Cause: about 2700 PSP transistors (logic, decoder,
  latches) are evaluated at every time step, and the 100 MHz clock tree and 19 latches set the
  step during all 4 us of calibration: with SPARSE and reltol 1e-4 the first 0.36 us took 20
  minutes (tt, other runs sharing the machine), against 12.5 minutes for 6 us of the same
  circuit with CLK held low. Fix: the top bench alone runs with the KLU solver, reltol 1e-3 and
  trtol 10 (the first 0.6 us in about 4.5 minutes); its figures are read in settled windows.
- **With reltol 1e-3 the operating point failed at slow_cold** ("timestep too small; initial
  timepoint: trouble with node iref"; gmin and source stepping both gave up). Cause: Newton's
  start far from the reference diode stack's level at the high-impedance IREF pin. Fix: a
  starting guess `.nodeset v(iref)=1.9` (the pin lies at 1.53 .. 1.96 V over the corners); the
  operating point then converges in about 20 s at tt, slow_cold and fast_hot. reltol 5e-4 also
  converged, at half the speed.
- **A `let` with `>` wrote a file instead of comparing.** Cause: in ngspice's control language
  `>` on a `let` line is output redirection, so the trim code of the top bench read as an
  invalid expression. Fix: the comparison operators `gt` and `lt`.
- **With KLU, reltol 1e-3 and the starting guess, the run at tt stopped at 0.92 us**
  ("timestep too small ... trouble with node iref"), while the same settings without the
  guess had run through; the operating points of the two were the same to 0.1 uV, so the stop
  was a numerical event in the transient, not a different state. Cause not isolated. Fix: 1 TOhm
  from every node to ground (`rshunt`), which keeps the matrix regular while the trim
  shifters' weak latches switch; with it the three corners of the CI sign-off of commit
  76c1c5c ran through. Whether rshunt alone mended it was not tried apart.
- **CI takes 63 to 66 minutes against the aim of 30** (CI sign-offs of 76c1c5c and a3ae85a). Cause: one whole-circuit `top` run (4.9 us,
  about 2700 PSP transistors, the 100 MHz clock running all through the calibration) takes
  about 60 minutes at each corner even with the faster solver settings; the three corners run
  side by side on 8 cores, and on a 2-core machine they would queue. Fix not made yet: the
  candidates are fewer transistors evaluated per step (the decoder's load-matching dummies, the
  logic) and a calibration that needs fewer CLK periods in the bench, neither without changing
  what the bench proves.

## Calibration logic (the end of the search)

- **The whole circuit missed function_tt by a little: 0.60 LSB against 0.5 at tt (first
  whole-circuit run, signoff sim top, 2026-12-22).** Cause: CAL_DONE rose at the same edge
  that released TRIM_H (the half step of the rounding comparison), and the bias settles a
  step in about 300 to 450 ns; the full scale (OUTP + OUTN) was still falling by 1.3 mV over
  the 140 ns of the code sequence, which bent the end-point line. The same run met every other
  row at tt (calibration in 40 clocks, trim code 16, full-scale error 0.66 %, 6.26 mW), and a
  run at fast_hot met all its rows (code error 0.42 LSB, trim code 22). Fix: the logic writes
  the final code with TRIM_H low at cycle 40 and raises CAL_DONE at cycle 45, after five
  cycles of settling with the code still forced to 0xFF; calibration now takes 45 clocks
  (46 at one phase of reset release) against the limit of 48.
  Result (CI sign-off of commit 76c1c5c, 2026-12-22, schematic): code error 0.012 LSB at tt,
  0.040 at slow_cold, 0.037 at fast_hot; 45 calibration clocks at every corner.
