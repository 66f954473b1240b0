=====================
RHODA design review
=====================

The plan was reviewed before design work by reviewers who had no part in it (R1 to R10), the
first built circuit was reviewed against its netlists, benches and CI waveforms (R11 to R16),
the plan's changes were reviewed again (R17 to R20), and the design with the drawn and
extracted array, the model, the logic's reset test and flow and the datasheet was reviewed
against its netlists, benches and the waveforms of a CI run (R21 to R25). A second reading of
the plan found S1. R26 and R27 were found in built commits after the sign-off.
No limit was eased. The table gives, for each finding, the failing case, its severity, the fix
or the reason for none, and the test or run that covers it with its result.

Severity is high where the case fails a row of the specification, medium where it erodes a
row's margin or leaves a requirement unshown, and low where it concerns form.

Unless a row says otherwise, the figures are schematic figures (transistor netlists with
junction areas and estimated wire loads, the calibration logic as synthesised sg13g2 cells)
from the runs named in the row. Where a row says extracted, the array is the drawn and
extracted one (layout/rhoda_array.py, Magic's capacitance, parallel tiles merged). Figures of
the CI of 1603fe3 and later have the latch row and the loads drawn and extracted as well.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - A diode-connected replica in series with a cascode on VCAS fixes one current, about
       half of nominal, so the search climbs to code 31 at every corner.
     - high
     - The replica is a low-voltage cascode diode whose node sits near VDDA - 1 V.
     - Row ``bias_trim`` (all 32 codes within 1 % at every corner). Met at every corner: largest trim error 0.21 % at tt, 0.17 % at slow_cold and 0.26 % at fast_hot; the planted fault trim3_leg_short_unit (one unit short in the TRIM3 leg) fails the row.
   * - R2
     - The full-scale budget left out the half step at code 9, the load match and the OUTN
       side; with a 4 mV comparator offset the worse side reaches 3.7 %.
     - medium
     - Worse-side budget of 2.0 % with a 1.5 mV offset target. The top bench judges the worse
       of OUTP and OUTN.
     - Row ``fs_error`` (top bench, worse side). Met: -0.05 % at tt, +0.24 % at slow_cold, +0.36 % at fast_hot. The model bench replays the calibration search on
       5 seeds at every corner with each seed's comparator offset, cell currents and loads
       (row ``fs_error_replay``, within 3 %), and gives the loads' match on those seeds (row
       ``load_match``, at most 0.3 %). Figures in the README's results table; the planted fault
       load_n_length_typo (one OUTN segment 1 um too long in the schematic) fails LVS of the
       drawn loads.
   * - R3
     - A switched tail gives the PMOS pair 2 V of overdrive and kicks OUTP's network but not
       a stiff VREF, a dynamic offset of several mV that a bench with stiff sources hides.
     - high
     - Current-limited tail, VREF through an rppd and MIM network matching OUTP, isolation
       switch on OUTP with a dummy on OUTN.
     - Row ``comp_offset`` (both inputs through their real networks, 10 seeds, every corner).
       Met over 10 seeds: -0.41 to 0.88 mV at tt, -0.53 to 0.76 mV at slow_cold, -0.33 to 1.07 mV at fast_hot (sigma 0.34 to 0.41 mV) against 4 mV.
   * - R4
     - One M6 per cell beside a common-centroid M1 grid adds back the gradient, and M6 and M7
       not scaled with the weight give a unary sigma of 1.2 %.
     - high
     - The unit tile is M1u with its own M6u and M7u; a cell of weight k is k tiles.
     - Rows ``dnl`` and ``inl`` over 10 seeds at every corner. Met over 10 seeds at every corner: DNL at most 0.164 LSB and INL at most 0.217 LSB in magnitude. The gradient run
       (``make gradient``, runs/gradient.md; schematic devices at the drawn tile positions, tt, no
       mismatch) gives at most 0.0023 LSB of DNL under 5 K across the array: the common-centroid
       order cancels the gradient. The per-tile compensation does not; it raises a tile's own
       coefficient from -419 to -2403 ppm/K at a fixed bias, which the order then cancels too.
   * - R5
     - The trim window was stated as plus and minus 20 %, but -20 % needs code 32.
     - medium
     - Window restated as codes 1 to 30 (-18 % to +30 %), expected codes 6 to 28.
     - Row ``trim_code`` at every corner; the top bench at the passive crossings in
       ``make crossings``. Codes 16 at tt, 11 at slow_cold and 22 at fast_hot; 24 with bcs passives at -40 C and 9 with wcs passives at 125 C (runs/crossings.md).
   * - R6
     - Without CLK, or with the bias still charging, the forced code never reached the
       switches and the search ended at code 31 with CAL_DONE high.
     - high
     - Calibration no longer needs CLK (see R14 and R19): FORCE_FS holds every cell on OUTP in
       its latch.
     - Recorded run ``make record-cal-no-clk`` (runs/cal_no_clk.md). CAL_DONE at 36 clocks, code 16, OUTP held at full scale and FORCE_FS still high with CLK held low through the run.
   * - R7
     - Identical drivers on switches scaled 1 to 16 give unequal gate edges, and the glitch
       definition leaves about 0.8 pV*s at zero skew.
     - medium
     - Each driver is the unit driver times the cell's weight.
     - Row ``glitch`` here and in the latch row's own sign-off; the dynamic bench prints the
       spread of switch-gate edges. With the array alone drawn (CI of d8b5176) the spread was
       107 ps on SN at tt and 132 ps at slow_cold, over the 100 ps budget. The latch row is now
       drawn (``layout/rhoda_latches.py``): one track plan in every slot, SP and SN over jogs
       of one length, clock branches of one length and load (design notes 10.1 to 10.9), and
       drivers of 16 (k + 14) / 30 units for the fixed wire of each gate line. With the array,
       the row and the loads extracted (CI of 1603fe3): spread 11.2 ps (SP) and 12.4 ps (SN)
       at tt, 13.2 and 14.6 ps at slow_cold; glitch 1.53 pV*s at tt against 10.
   * - R8
     - Switch drains and the comparator input add 0.5 to 1 pF per output, so settling at
       slow_cold approaches 8 ns.
     - medium
     - Output capacitance budget of 2.5 pF per output; switches sized against it.
     - The dynamic bench carries the isolated comparator and its dummy and prints the output
       capacitance; row ``settling`` here and in the loads' own sign-off. With the array, the
       latch row and the loads extracted (CI of 1603fe3) the IP's own output capacitance is
       146 fF on OUTP and 206 fF on OUTN at tt (132 and 193 fF with the array alone drawn, 89
       and 79 fF on the schematic), against the 2.5 pF budget with the 2 pF load; settling
       5.96 ns at slow_cold against 8 ns.
   * - R9
     - At fast_hot every full-swing node puts 3.6 V across hv gates and drains, above the
       kit's 3.3 V rating (its SOA checks warn above 3.0 V).
     - medium
     - None in this design: the specification allows 3.6 V. The conflict is stated in the
       datasheet, with the list of warnings.
     - Recorded run ``make record-soa`` (runs/soa.md). Every block at VDDA reports gate, drain or bulk voltages over the kit's checks at 3.6 V; listed device by device in runs/soa.md. Still open (pending).
   * - R10
     - Calibrated at 27 C and run at 125 C, the full scale rises about 2.1 % with the loads.
     - medium
     - The rows calibrate and measure at one temperature, as start-up calibration does.
     - Recorded run ``make record-drift`` (runs/drift.md), with R12. Calibrated at -40 C (code 16,
       -0.68 %) and run at 125 C the full scale is +1.55 %; the reverse goes from -0.03 % to -2.22 %.
   * - R11
     - From supplies and IREF ramping at slow_cold, OUTP settled 40 ns before the first
       comparison could go wrong; a late IREF left +8.7 % with CAL_DONE high.
     - high
     - A bias and array that start within 0.9 us, and a 14-cycle wait before the first
       comparison (margin 1.5).
     - Rows ``startup_time`` and ``trim_settling`` of the startup bench at every corner; recorded
       runs ``make record-ramp`` and ``make record-iref-late`` (runs/ramp.md). Start-up 778, 794 and 784 ns at tt, slow_cold and fast_hot against 900 ns with the extracted array (642, 669 and 663 ns on the schematic array). From ramping supplies at slow_cold the output is settled at 0.674 us, 1.38 us before the first comparison, and the calibration ends at code 11 with +0.24 %; with IREF 1 us late it is settled at 1.467 us and ends alike (runs/ramp.md).
   * - R12
     - The loads rise 2.8 % from -40 C to 125 C while the current holds, so a part calibrated
       cold and run hot reaches the 3 % limit.
     - medium
     - None within the specification's architecture, whose bias is an IREF mirror. The drift is
       measured both ways and stated with the advice to recalibrate by reset.
     - Recorded run ``make record-drift`` (runs/drift.md). About 2.2 % of drift over the range at
       tt, both ways inside 3 % (+1.55 % and -2.22 %); process, supply and mismatch not included.
   * - R13
     - With the code held, the output jumped up to 0.8 LSB after every CLK edge, and the
       settling figure was that spur's exit.
     - medium
     - A static SR latch between the flip-flop and the drivers, so the drivers' inputs change
       only with the data.
     - The dynamic bench prints the largest excursion over a period with the code held
       (budget 0.1 LSB); row ``settling``. Excursion 0.056 LSB at tt and 0.047 LSB at slow_cold with the extracted array and its VCAS shield (row ``excursion``, at most 0.1 LSB, CI of 3d152f0; 0.049 and 0.039 LSB before the shield, see R23); settling measures the step, 5.41 ns at slow_cold extracted.
   * - R14
     - One whole-circuit run took 60 minutes per corner and the sign-off about 230
       CPU-minutes, more than CI's 120 minutes on two cores.
     - high
     - Calibration without the sample clock (clock tree still, code forced at the latches), a
       shorter sequence, and a late CLK in the top bench.
     - CI's log of the sign-off. In the CI run of d4a514e (fresh clone, 8 cores, schematic array)
       the whole CI took 11 min 39 s and 64 CPU-minutes of all its processes. With the drawn and
       extracted array (CI of d8b5176) it took 18 min 14 s and 96 CPU-minutes. With the model,
       the reset test and the stock flow (CI of e6421dd) it took 23 min 58 s and 146
       CPU-minutes, the three top runs 52 of them, above the 90-minute aim (pending row
       ``ci_time``). The linearity sweep went from 55 to 17 CPU-minutes on the way (design
       notes 8.1). With the tone bench and the model's switching through the latches (R21), the
       CI of 3d152f0 took 35 min 48 s and 124 CPU-minutes, about model 39, top 31, tone 19,
       comp_offset 13, linearity 9 and dynamic 4 from the run folders' file times; the top
       bench is back to its 1 ns step with looser abstol and vntol (design notes 6.10, 6.14),
       and the comparator offset trials end before the third comparison's reset (6 to 13 %
       less per seed). With the latch row, the loads and the sleep mode the CI of a0215c1 took
       143 CPU-minutes on the machine of that day. On the machine of the next session the CI
       of 215d72b (the same benches) took 173 and the CI of 02f171d 167 CPU-minutes, with the
       top bench's 80 ns step through the start-up wait and CLK from 3.5025 us (design note
       6.15) and the loads' match without mismatch on its own bench (note 8.10); top went from
       43 to 39 CPU-minutes by the run folders' file times.
   * - R15
     - The comparator was a double-tail latch; the specification names a PMOS-input
       StrongARM.
     - medium
     - A PMOS-input StrongARM with the current-limited tail and the matched input networks.
     - Row ``comp_offset`` at every corner over 10 seeds. As for R3.
   * - R16
     - The review table was kept elsewhere than the specification names.
     - low
     - This document.
     - This document.
   * - R17
     - With a 7-cycle wait the first comparison fired before each cell's gate node had
       slewed down on its own Ib, and the code ended near 28.
     - high
     - Start-up made a bias-and-array item; 14-cycle wait.
     - Row ``startup_time``; recorded run ``make record-ramp``. As for R11.
   * - R18
     - A trim step took 66 to 83 ns of dominant time constant at fast_hot, so a 150 ns step
       was compared 1.9 % low.
     - medium
     - Three cycles per comparison (250 ns) and a dominant time constant of at most 50 ns.
     - Row ``trim_settling`` at every corner. Met: a calibration step settles to 0.1 % in 170, 141 and 216 ns at tt, slow_cold and fast_hot with the extracted array (CI of 02f171d; 171, 142 and 218 ns in the CI of a0215c1 on another machine) (154, 129 and 196 ns on the schematic array) against 250 ns.
   * - R19
     - CLK stopped high leaves the clock gate's latch closed and every flip-flop on its last
       decision; a FORCE that only sets the latch leaves data-0 cells split.
     - high
     - FORCE_FS sets the latch and disables its reset.
     - Logic bench ``cal_rtl`` (CLK parked high through reset and calibration); recorded run
       ``make record-clk-high`` (runs/clk_high.md). The logic bench passes (165 cases, CLK parked high through a reset after a conversion with code 0 held). In the recorded run every cell is on OUTP 10 ns after the reset, and the second calibration ends at cycle 36 with code 16 and -0.05 %, FORCE_FS high and the clock gate closed.
   * - R20
     - The clock gate and the SR stage lengthen CLK to switch gate to about 2.0 ns.
     - low
     - Budget of 2.0 ns with both stages counted.
     - The dynamic bench's ``clk_to_gate_ns``; row ``settling``. With the latch row drawn and
       extracted (CI of 1603fe3): CLK to switch gate 1.97 ns at tt and 2.41 ns at slow_cold,
       over the 2.0 ns budget at slow_cold (1.52 and 1.92 ns with the schematic row and its
       estimated wires). The row's wire on the clock leaves, the flip-flop and the drivers
       adds about 0.45 ns. Settling is 5.96 ns at slow_cold against the 8 ns limit. The budget
       is missed and recorded; the crossings (runs/crossings.md) were run on the schematic row.
   * - S1
     - A CLK-edge detector built as a toggle flop and sampled by CALCLK shows the same value
       at every sample, so one parity of reset release never starts the calibration.
     - medium
     - The detector was replaced by a flop set by the first CLK edge, and is gone since the
       calibration needs no CLK.
     - Logic bench ``cal_rtl`` (reset released at ten phases, CLK at five phases). 165 cases, 0 failures; the planted fault cal_force_with_cken (FORCE_FS released with CKEN) fails all 165.
   * - R21
     - The model took each cell's switching area from gates driven by sources with 0.3 ns
       ramps, from code 0 only, with one unary cell for all fifteen, and against the final value
       from the event time. Its second harmonic came from the step's own delay: SFDR 53.3 dBc
       with H2 at -53.3 dBc where the converter at transistor level gave H2 at -71.8 dBc on the
       same record, and the datasheet's 52.5 to 54.5 dBc described the model.
     - high
     - The model switches single cells through the clock tree, the latches and the drivers into
       the extracted array (each binary cell and the first and last unary cells, on and off
       at their own output levels). Each event gives the cell's delay to the output's
       midpoint crossing and its signed area against the step delayed to that crossing, and the
       model sums every cell's own step and area into the spectrum of the continuous output. A
       ``tone`` bench drives the whole signal path with a coherent record of 13 cycles in 128
       samples (quantisation floor 65.0 dBc), and the same run ends with the model's switching
       sequence, so the model predicts the record from the same netlist and corner.
     - Row ``tone_agreement`` (at most 3 dB, tt) and the reported row ``tone_sfdr``; the other
       corners are recorded (the record "Tone at transistor level at the three corners"). With
       the array, the latch row and the loads drawn and extracted, in the CI of 1603fe3 at tt:
       SFDR 65.08 dBc (the record's floor of 65.0 dBc), H2 -69.4 dBc, H3 -73.3 dBc; the model
       65.22 dBc, an agreement of 0.13 dB. ``make tone`` at slow_cold and fast_hot on the same
       netlists: 65.05 and 65.07 dBc at transistor level, agreement 0.20 and 0.08 dB. With the
       drawn row the model first disagreed by 4.0 to 5.4 dB, because it read the unary cells'
       places in the row as a trend with the output level; the last clock branch was loaded as
       the others, and the unary family now takes the mean delay and area of the cells measured
       (design notes 10.8 to 10.11). The model over 4096 samples gives 69.17 to 69.20 dBc at
       every corner and seed, that record's floor (69.2 dBc), where it gave 52.5 to 54.5 dBc
       before this finding.
   * - R22
     - CAL_DONE was a decode of the two state bits and fed the first CLK flop's D. SEARCH to
       FINAL changes both bits on one CALCLK edge (34), so a false pulse could be captured:
       one cycle of CKEN and, two CLK cycles later, one cycle of FORCE_FS low before CAL_DONE.
     - medium
     - CAL_DONE is a CALCLK flop of its own, reset low and set on the edge that enters DONE,
       and its Q drives the first CLK flop's D with no gate between. It still rises at cycle
       36, two cycles after the final code.
     - Logic bench ``cal_rtl`` and reset test ``cal_reset``; crossing check
       ``rtl/check_cdc.py`` on the synthesised netlist (``tests/test_check_cdc.py``, run by
       pytest in ``make test``); the stock flow. Local runs on 2026-12-23, not CI: at commit
       4a43ee7, ``cal_rtl`` 165 cases, 0 failures, CAL_DONE at edge 36 in every case;
       ``cal_reset`` 0 unknown outputs; the check finds one crossing and no violation (D of
       done_sync[0] from the Q of the CALCLK flop cal_done). It rejects the planted netlist
       with CAL_DONE through an AND gate, and the netlist of the previous RTL (D from an
       inverter). At commit 2d35e61, ``make flow``: 0 route violations, setup slack 7.085 ns,
       hold slack 0.116 ns, and the check passes on the routed netlist. With the flop in the synthesised
       netlist the whole circuit stopped at slow_cold and fast_hot with a time step too small
       at node iref, a numerical event that the top bench's abstol and vntol now avoid (design
       notes 6.14). In the CI of 3d152f0
       ``cal_rtl`` (0 failures), ``cal_reset`` (0), the crossing check (pytest), the flow
       (7.085 and 0.116 ns) and the top bench at every corner (code 16, 11, 22, cycle 36) pass.
   * - R23
     - After the 0 to 255 step the output still moved about 0.016 LSB a period over the held
       periods (extracted array), and the settling figure took its final value within the
       step's own period, so a longer tail stayed hidden. The top bench's settled code error
       was 0.047 to 0.050 LSB against 0.001 LSB on the schematic array.
     - low
     - The final value and the LSB come from the last of the three periods that hold 255, and
       the bench prints the change over them (``settle_tail_lsb``). Cause of the tail: in the
       drawn cascode row every SP gate coupled 0.074 fF to VCAS and the SN gates none, so a
       full-scale step left VCAS 2.8 mV off, restored with a time constant of 36 ns. A VDDA
       strip in Metal1 and poly between the cascodes and the OUTP switches removes the
       coupling.
     - Rows ``settling`` and ``excursion`` of the dynamic bench, and the known-answer test
       ``test_slow_tail_is_seen`` (a 1 LSB tail of 15 ns: 3.49 ns with the old final value,
       8.39 ns with the new). ``signoff sim signoff/rhoda.toml dynamic --samples 0``, extracted
       array, tt and slow_cold: on b3276c5 settling 4.72 and 5.40 ns; on dada7d4 (new final
       value) 4.70 and 5.37 ns with a tail of 0.016 and 0.019 LSB; on 9f2de3a (shield) 4.73 and
       5.41 ns, tail 0.0004 and 0.0011 LSB, glitch 1.33 and 1.25 pV·s, excursion 0.056 and
       0.047 LSB. The excursion was 0.049 and 0.039 LSB while the drift offset the doublet
       about 1 ns after each rising edge, which is unchanged (0.056 and 0.048 LSB against the
       level around it). On 9f2de3a ``signoff run signoff/rhoda_array.toml`` passes (DRC, LVS,
       glitch 1.33 pV·s, the planted fault caught), and ``signoff sim signoff/rhoda.toml top
       --samples 0`` gives a settled code error of 0.0018, 0.0021 and 0.0028 LSB at tt,
       slow_cold and fast_hot.
   * - R24
     - The README gave the comparator offset's bisection step as 0.0975 mV. The bench halves
       a 10 mV window 8 times, a step of 10 mV / 2^8 = 0.039 mV.
     - low
     - The figure is corrected.
     - Read against the ``comp_offset`` bench (window of VREF ± 5 mV, 8 halvings). No run
       needed.
   * - R25
     - At ss, -40 C, VDDA 3.6 V, VDDD 1.08 V the decoder's output skew is 230 ps against its
       50 ps budget (``switch_path``, no mismatch), and the crossing was not recorded.
     - low
     - None to the circuit: the latches retime the data. The decoder's last output settles
       0.77 ns after D, within the 5 ns half period before the latches sample. The crossing
       is recorded among the recorded runs at the crossings of the ranges.
     - ``switch_path`` in plain ngspice at the crossing (commit b3276c5) and at slow_cold and
       tt (commit 6c904a6), schematic, no mismatch, on 2026-12-23. At the crossing: decoder
       skew 230 ps, decoder settling 0.77 ns, switch-gate edge spread 41 ps (budget 100 ps),
       CLK to switch gate 1.77 ns (budget 2.0 ns), no function, clock-gate or force error.
       The decoder's skew is the same 230 ps at slow_cold and 146 ps at tt, so its 50 ps
       budget is missed at every point run; the gate-edge spread is 48 ps and 39 ps there.
   * - R26
     - The power was given without its data; codes alternating 0 and 255 every period draw
       over 9 mW at tt.
     - low
     - Datasheet and README name the code sequence; datasheet section 6 states the rise.
     - Documents only; no run.
   * - R27
     - In each of the array's 18 tile rows the Metal2 rails of VSS and VB1, both 0.4 um wide,
       ran 0.23 um apart, under the 0.24 um of the kit's rule M2.e (beside a line wider than
       0.39 um, over a run of more than 1.0 um). The kit's KLayout deck reported none of them.
     - high
     - The VB1 rail lies 10 nm higher, 0.24 um from VSS (design note 7.8).
     - A KLayout listing of the drawing's Metal2 spaces under 0.24 um over a run of more than
       1.0 um gave the 18 pairs before the change and, on Metal2 to Metal5 of the array, the
       latch row and the loads, none after it. The kit's deck (every rule but density, flat
       and deep) found none before either. The sign-off's drc, lvs, pex and lef of the three
       drawn configurations pass (``--only drawn``, 2026-12-26).
