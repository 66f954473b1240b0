=====================
RHODA design notes
=====================

Each design failure met while building RHODA is kept here with its cause and its fix. Figures
are from the schematic unless a note says otherwise.

1. Calibration logic
====================

1.1 A toggle flop on CLK cannot see a running sample clock
   A CLK-edge detector built as a toggle flop, sampled by CALCLK, showed the same value at
   every sample, because CLK runs at exactly ten times CALCLK. The first logic replaced it with
   a flop set by the first CLK edge after reset. The detector is gone since the calibration no
   longer needs the sample clock (note 1.6).

1.2 Outputs without drivers in Yosys's check
   The Liberty cells had no port directions for ``check`` after ``abc``. The kit's Liberty is
   now read with ``read_liberty -lib`` before the RTL.

1.3 The logic alone took 15.7 minutes for 4.5 us at transistor level
   A print step of 0.1 ns set the maximum time step over 108 cells of PSP transistors. A
   print step of 0.5 ns lets ngspice follow the edges with its own step control.

1.4 One phase of reset release ended the calibration one cycle late
   With the CLK-edge detector, a release less than one CLK period before a CALCLK edge delayed
   the whole sequence by one cycle (logic bench, release 97 ns after a CALCLK edge). The
   sequence no longer depends on CLK, and the logic bench checks CAL_DONE at edge 36 for ten
   phases of release.

1.5 CAL_DONE rose while the half step still decayed
   The first whole-circuit run missed ``function_tt`` (0.60 LSB against 0.5) because CAL_DONE
   rose at the edge that released TRIM_H, and the full scale was still falling by 1.3 mV during
   the code sequence. The final code is now written with TRIM_H low two cycles before CAL_DONE,
   and the trim step settles within 250 ns.

1.6 Calibration relied on the sample clock
   The forced all-ones code reached the switches only through the CLK latches, so the
   whole-circuit run had to clock the tree and 19 latches at 100 MHz through the whole
   calibration, and without CLK the calibration could not run at all. FORCE_FS now sets a
   static latch in each level-shifting latch and CKEN holds the clock tree still through the
   kit's clock gate. CAL_DONE reaches CKEN through two CLK flops, and FORCE_FS falls two CLK
   cycles later, once the latches hold real codes.

1.7 CAL_DONE was a decode of the two state bits
   In the synthesised netlist the synchroniser's first CLK flop took CAL_DONE from gates
   after the state flops. SEARCH to FINAL changes both bits on one CALCLK edge, so the decode
   could show DONE for a moment, and the first flop could capture it as one false cycle of
   CKEN and, two CLK cycles later, one cycle of FORCE_FS low. CAL_DONE is now a CALCLK flop
   of its own, set on the edge that enters DONE, so it still rises at cycle 36, and
   ``rtl/check_cdc.py`` checks in the netlist that the first flop's D comes straight from it.
   The reset test's planted slip is a patch on the reset block. Its context changed when the
   block was realigned for the new register, so the test failed until the patch was
   regenerated.

2. Integration
==============

2.1 Load-matching dummies with m stopped every whole-circuit deck
   The kit's standard-cell subcircuits take no parameters, so ``m = 14`` on one NAND2 instance
   was refused. Each dummy is its own instance.

2.2 The first gate-skew figure read 317 ps against 100 ps
   It took the spread over falling SP and rising SN edges together, and so measured the
   intended make-before-break crossover. The dynamic bench prints each edge kind apart and the
   crossover apart.

2.3 The OUTP capacitance figure came out empty
   The second small-signal analysis made a new plot and the first one's vector was gone. Each
   figure is printed right after its own analysis.

3. Level-shifting latch and clock shifter
=========================================

Notes 3.1 and 3.2 were met while the first latch was sized on its block bench; those runs
were not kept. The others come from the dynamic and switch_path benches of the latch with the
static SR stage.

3.1 A shorting device between the flip-flop's X1 and X2 left its state ambiguous at DC
   With X1 and X2 joined the two sides have no imbalance to settle on while the clock is high
   and the inputs are static. The inputs swing rail to rail, so the device was dropped.

3.2 An interlock taken from SP and SN let both switches go off together
   The interlock's PMOS turned on at about 2.6 V, while the switch turns on only below about
   0.35 V. The interlock reads SP and SN through two minimum inverters.

3.3 The output jumped up to 0.8 LSB in every cycle with the code held
   The flip-flop's set and reset returned to zero in every precharge and kicked the switch-gate
   drivers, so the settling figure (7.67 ns at slow_cold) was the exit of that spur. A static
   SR latch now sits between the flip-flop and the drivers and changes only with the data. The
   excursion over a held period is 0.04 to 0.056 LSB and settling measures the step (5.13 ns at
   slow_cold). What is left is a small doublet about 0.9 ns after each rising edge, most likely
   the flip-flop's SB and RB coupling through the latch devices.

3.4 The dynamic bench took 25 minutes at slow_cold
   The default sparse solver spent 381 of 529 s factoring the matrix in a 10 ns test, and a
   print step of 20 ps capped every time step. The bench runs KLU with a 0.1 ns print step,
   about 4 CPU-minutes a corner. Against a run with KLU and a 20 ps step, settling moved by
   0.035 ns, the glitch by 0.2 % and the excursion by 1.5 % at most.

3.5 Held periods need D held too
   D changes on the falling CLK edge in the middle of the period after a code's last sample,
   so that period is not quiet at the latch inputs. The dynamic bench holds 255 one period
   longer.

3.6 Control variables shadowed decoder nets
   In the first switch_path deck, variables named t2 and t3 hid the nodes T2 and T3, so
   measures failed and kept stale values. They were renamed.

3.7 The runt check of the clock gate flagged every leaf
   CKH falls about 1.7 ns after CLK because of the up-shift's weak pull-up, and the check's
   window started before that. The window starts at 71 ns.

3.8 The clock gate and the SR stage add 0.46 ns
   CLK to switch gate went from 1.37 to 1.83 ns at slow_cold, within the 2.0 ns budget.

3.9 Latches, drivers and tree draw 3.64 mW at tt on switch_path's sequence
   The plan budgets 3.0 mW. The sequence toggles every cell in two of five periods, and most
   of the switching power is the switch gates swinging the full VDDA. With the code held the
   path draws 1.20 mW. A smaller gate swing would cut it and would also ease design review
   R9; it was not tried. The whole circuit stays at 6.3 mW against the 9 mW limit.

3.10 The decoder's output skew is 146 to 230 ps against its 50 ps budget
   switch_path gives 146 ps at tt and 230 ps at slow_cold and at ss, -40 C, VDDA 3.6 V. A
   copy of the bench that printed each output's crossing (tt, not kept) showed the delay of
   the thermometer outputs following k, from 283 ps (T4) to 427 ps (T18) after D on the step
   from 0 to 255 and the reverse on the step back, with T0 to T3 between them. Every path has
   six gates, but each k takes its own mix of NAND2 and NOR2 gates along its three stages,
   so equal depth does not give equal delay. Nothing was changed, because the latches retime
   the data. The decoder settles 0.77 ns into its 5 ns half period at slow_cold, and the
   switch-gate edges spread over at most 48 ps.

4. Bias and array
=================

4.1 Start-up took 1.85 to 2.0 us
   Each cell's gate node fell 1.3 V on its own 0.12 uA into about 65 fF, after VN and VB1 had
   come up one after the other. Ib is now three times larger (M6u and M7u keep their gm/ID and
   areas), kicks on the IREF pin, VCAS and VB1 end by themselves once the mirrors conduct, and
   VN is driven by a follower loop. Start-up takes 642 to 669 ns.

4.2 Trim steps settled with 66 to 83 ns of time constant at fast_hot
   VB2 drags the 17 pF of gate nodes through M6r, and GR carries M6r's gate. M6r now runs at
   39 uA and the replica has twice the transconductance, so the dominant time constant is 14 to
   25 ns and a calibration step settles in 129 to 196 ns.

4.3 Feeding M6r's drain current into VB1 rang
   Two integrators in one loop gave a damping ratio of about 0.5. The loop was dropped.

4.4 Short VN legs doubled their currents
   Non-critical legs at L = 2u ran at twice their current through short-channel effects, which
   doubled the power and pulled VCAS to 0.47 V at slow_cold, below M3's saturation. Every VN
   leg is a unit device at L = 8u.

4.5 The VN follower loop peaked without its own pin capacitor
   Without the IREF source's capacitance the loop peaked about two times at tt. It has its own
   capacitor on the pin.

4.6 The start-up kick ended too early or held VCAS too long
   A slow detector node kept the pin kick below the 2.12 V that the pin needs at slow_cold,
   and with a large coupling capacitor held VCAS at 0 V for 500 ns. Two inverters buffer the
   detector. Ending the pin kick on the pull-up mirror overshot VN by 0.22 V, so it ends on
   VN. A PMOS pull-down of VCAS stalled above VCAS's operating point at slow_cold, so it is an
   NMOS.

4.7 Trim linearity slipped from 0.05 % to about 0.2 %
   VB2 moves with the code, which changes the pull-up's source-drain voltage and M7u's drain
   voltage, so M6r's share drifts with the code. A cascode on the VB1 feed starved that
   current and was dropped. The row's limit is 1 %.

4.8 With IREF late, VB2 and the gates collapsed
   The VB1 kick drew more Ib than the partial pull-up could supply, the output reached 6.9 mA
   and took over 1 us to recover. A pull-up on VB2 is held by the same start-up flag.

4.9 M6r's cascode left it 0.22 V at fast_hot
   At the new M6r current the cascode was too small; at m = 6 M6r keeps 0.28 V.

4.10 The bias draws 0.77 mW at tt
   The plan budgets 0.4 mW. Most of it is the VB2 pull-up (133 uA), the replica (31 uA) and the
   VB1 feed (20 uA). A leaner point (a third of M6r's current at twice the Ib) saves about
   50 uA but puts the trim step at about 225 ns at fast_hot.

5. Comparator
=============

5.1 The pair in triode passed the latch's offset through
   With the pair's wells on TAIL (1.2 V) the pair was in triode once the cross-coupled pair
   conducted, and one seed fell outside 5 mV (sigma about 2.5 mV). The pair's wells are on
   VDDA, so the body effect lifts TAIL to 1.8 V.

5.2 Well coupling decided against a 5 mV input
   With the cross-coupled PMOS wells on their own sources, gate-to-well capacitance coupled DP
   into ON before conduction. Their wells are on TAIL.

5.3 Drains driven to -0.6 V at tail turn-on
   The pair's channels drew their charge from DP and DN and forward-biased the reset drains.
   The reset is released about 2.5 ns after the tail, through 4u switches.

5.4 Small isolation switches turned kickback into offset
   The pair's gates follow TAIL by about 0.1 V while deciding, and the on-resistance mismatch
   of 0.6u/0.45u switches turned that kick into 0.6 mV of sigma. The switches are 4u/4u
   (0.1 mV) and the inner MIMs 3.75 pF.

5.5 The decision took 19.8 ns at fast_hot
   A 150 uA tail and a 20u/2u latch NMOS were too slow. With 250 uA and L = 1u it takes 12.3 ns.

5.6 Time step too small at the latch flip
   With one inverter per side the NAND latch flipped on a 1 ns current-limited edge and 3 of 40
   bench runs stopped. Three inverters per side; none of 40 stopped.

5.7 Cutting the tail after the decision made the offset worse
   As in the first comparator it stopped TAIL's swing, but it left a differential residue and
   sigma went from 0.33 to 0.61 mV. It is not used.

5.8 The operating point failed at slow_cold
   The tail node is held only by leakage while idle and the NAND latch had a floating inner
   node, so about one operating point in 70 to 100 failed. SB and RB moved to the bottom of the
   NAND stacks, and the bench adds 10 Tohm from every node to ground. None of 1100 operating
   points failed since.

5.9 The bench read a failed trial as the previous one
   A transient that failed at its operating point left the previous plot in place. Each
   trial destroys the old plot and presets its end time.

5.10 Trials of two comparisons moved the offsets by up to 0.6 mV
   Toward the CI time, each trial of the bisection was cut from three comparisons at one level
   to two, ending at 199 ns in place of 299 ns (``signoff sim signoff/rhoda.toml comp_offset
   --corner tt``, ten seeds, both decks side by side). The bench took 217 s of CPU against
   314 s, but the offsets moved on every seed, by up to 0.6 mV (seed 4: -0.25 mV with three
   comparisons, -0.84 mV with two; seed 10: 1.70 and 1.11 mV). The decision at a level thus
   still depends on the comparisons before it at the same level, and three comparisons are
   kept. How far a fourth would move the figure was not run.

6. Whole-circuit bench
======================

6.1 The whole-circuit run took hours
   About 2700 PSP transistors are evaluated at every time step, and the clock tree set the step
   through all of the calibration. The top bench runs KLU with reltol 1e-3 and trtol 10; its
   figures are read in settled windows.

6.2 The operating point failed at slow_cold with reltol 1e-3
   Newton started far from the reference diode stack at the high-impedance IREF pin. A
   ``.nodeset v(iref)=1.9`` start guess fixed it.

6.3 A ``let`` with ``>`` wrote a file
   In ngspice's control language ``>`` redirects output. The bench uses ``gt`` and ``lt``.

6.4 The run at tt stopped at 0.92 us with "timestep too small"
   The operating points with and without the start guess agreed to 0.1 uV, so the stop was a
   numerical event. 1 Tohm from every node to ground (``rshunt``) keeps the matrix regular
   while the trim shifters' weak latches switch.

6.5 One whole-circuit run took 25 minutes even with the clock tree still
   With CLK running into the closed clock gate the run needed about 33 time points per CLK
   period (gear, 2 ns maximum step, 5.4 minutes per simulated microsecond on this machine with
   other runs sharing it), against half that with CLK stopped. The calibration does not need
   CLK, so the top bench starts CLK 0.45 us before CAL_DONE, where the last comparison and the
   release still run with CLK toggling into the closed gate. The recorded clk_high run
   calibrates with CLK running from the start.

6.6 A 2 ns maximum step left 1 ns averaging windows empty
   Some settled windows of the code sequence held no time point, and the averages failed. A
   flat source with corners at every window forces time points there.

6.7 Trap integration calibrated to the wrong code
   With method=trap the tt run ended at code 14 (-3.2 %) where gear gives code 16. Gear stays.

6.8 A trim flop flipped without a clock edge at fast_hot
   The first comparison at fast_hot kept the wrong top bit, so the search ended at code 16
   with -8.2 %, with the old and the new comparator alike. The TRIM4 flop's state node went
   from 0 to 1.32 V in one 0.36 ns step while the comparator switched and CALCLK was low.
   trtol = 10 let that step through the truncation-error check. With ngspice's own trtol the
   flop holds and the run is no slower.

6.9 Time step too small at a trim step
   Without trtol = 10 the tt run stopped at 2.9 us, a CALCLK edge with a trim step ("trouble
   with node clk"), and with an earlier bias at 3.3 us ("node iref"). A 1 ns maximum step, or
   abstol 1e-10 and vntol 1e-5, ran through; more Newton iterations (itl4 = 50) did not. The
   bench uses the looser abstol and vntol, which lie far below every figure it reads.

6.10 An 80 ns step through the start-up wait stopped the run once the circuit changed
   In the tt run with the extracted array, 3,274 of 8,724 time points lay at the 1 ns maximum
   step, about 95 in every 100 ns from reset to CLK's start, and the run took 682 s. ngspice
   takes tstep as the maximum step unless nostepsizelimit is set, and it reads that variable
   again when a stopped transient resumes. Reset and the start-up wait were run with an 80 ns
   step up to 1.75 us (CALCLK edge 15, 300 ns before the first comparison) and 1 ns after it.
   Alone this took 604, 650 and 665 s at tt, slow_cold and fast_hot against 682, 717 and 730 s
   with every figure the same. With the array's VCAS shield and CAL_DONE from its own flop the
   CI run of 5ebb622 then stopped at tt at 2.061 us and at fast_hot at 2.961 us with "timestep
   too small" at node iref. The bench went back to the 1 ns step over the whole run.

6.11 The 80 ns step between comparisons stopped the tt run
   With the 80 ns step also from 40 ns after each trim step to the CALCLK edge before the next
   comparison, and 1 ns only from 2.0 us, the tt run stopped at 2.061 us, 11 ns after the first
   comparison, with "timestep too small" at node iref, although the step there was held to
   1 ns. Whether IREF converges at a comparison depends on the steps that lead into it.

6.12 A later CLK start moved the power figure and saved little
   CLK was started 150 ns later (3.5025 us, still before the last comparison), which leaves
   out 30 CLK cycles into the closed gate. The runs took 566 s at tt, 650 s at slow_cold and
   655 s at fast_hot against 604, 650 and 665 s, and power_mw moved in its fifth digit (6.29883
   to 6.29845 mW at tt) while every other figure stayed the same. CLK still starts at 3.3525 us.

6.13 A 2 ns step with looser tolerances was slower
   After the 80 ns step of the start-up wait, a 2 ns step from 1.75 us with abstol 1e-9 and
   vntol 1e-4 (the pair that ran through in note 7.5) took 629 s at tt and 679 s at fast_hot,
   against 604 and 665 s with 1 ns, and moved power_mw (6.29843 mW at tt) and code_error_lsb
   (0.04995 LSB at tt). Why it was slower was not looked into. The bench keeps 1 ns, abstol
   1e-10 and vntol 1e-5.

6.14 Time step too small at node iref at slow_cold and fast_hot
   With CAL_DONE from its own CALCLK flop (design review R22) and the array's VCAS shield, the
   CI run of b095f75 stopped the top bench at slow_cold at 2.358 us and at fast_hot at
   2.961 us with "timestep too small" at node iref, with the 1 ns step and abstol 1e-10, vntol
   1e-5 (tt ran through). abstol 1e-9 with vntol 1e-4, the pair that also ran through in note
   7.5, ran all three corners through: -0.049 %, +0.235 % and +0.361 % after calibration, codes
   16, 11 and 22, as the runs with the tighter pair gave where they ran (tt of that CI run,
   slow_cold of the run before it). The settled code error at tt moved from 0.00182 to
   0.00177 LSB and the power from 6.29865 to 6.2983 mW. The bench now takes that pair.

6.15 The 80 ns step through the wait and a later CLK ran through at every corner
   Toward the CI time, the two cuts of notes 6.10 and 6.12 were run again with the tolerances
   of note 6.14 (abstol 1e-9, vntol 1e-4), the three drawn blocks extracted and the sleep mode
   in the circuit: an 80 ns maximum step to 1.75 us and 1 ns after it, and CLK from 3.5025 us,
   still 4.5 cycles before the last comparison's CKC at 3.55 us. ``signoff sim
   signoff/rhoda.toml top`` at each corner, five runs side by side on this machine, took 934,
   941 and 969 s of CPU at tt, slow_cold and fast_hot against 1048, 1042 and 1066 s for the
   bench as it was. Codes (16, 11, 22), full-scale errors (-0.046, +0.151, +0.319 %) and the
   untrimmed errors were the same, the power moved in its fifth digit (7.68288 to 7.68253 mW at
   tt) and the settled code error at fast_hot from 0.00280 to 0.00275 LSB. The bench takes both.
   CLK from 3.6525 us saved about 30 s more a corner, but would leave the last comparison with
   CLK still, and was not kept.

6.16 The 80 ns step between the comparisons stopped the run again
   With the tolerances of note 6.14, an 80 ns step on to 3.5 us stopped the top bench at
   slow_cold at 2.5 us with "timestep too small" at node iref, on a CALCLK edge with a trim
   step, and at fast_hot at 3.5 us, a CALCLK edge, at node calclk. An 80 ns step only outside 1
   ns windows from 10 ns before each comparison's CKC to 40 ns after the next trim step stopped
   slow_cold at 2.9 us in the same way. The comparisons keep the 1 ns step throughout, as in
   note 6.11.

7. Drawn array
==============

7.1 GatPoly notches at every M6u gate contact
   The first DRC run of the array gave 648 Gat.b errors, two at each tile. The poly connector
   from the M6u gate to its contact pad was shorter than the pad, so the union left 0.12 um
   notches. The connector now spans the whole height of the pad.

7.2 Metal2 notches between via pads
   The local Metal2 lines of the switch rows were 0.36 um tall, with 0.4 um via pads standing
   0.02 um out of them, and two pads 0.17 um apart made 40 M2.b errors. Every Metal2 line that
   carries vias is now as tall as the pads.

7.3 The SN gates of cells 0 and 1 were open
   The first LVS run left one gate each on SN0 and SN1. In blocks of one and two fingers the
   Metal1 gate line ended at the last finger, short of the via stack at 2.7 um into the block.
   The gate lines now reach 2.9 um in every block.

7.4 The extracted array doubled the dynamic bench
   Magic gives every tile and finger as its own device, 1,737 in all, and the 207 dummies with
   the junctions of the whole rail net. The dynamic bench took 288 s at tt on that netlist
   against 141 s on the schematic array. layout/merge_extracted.py takes parallel devices
   together as m, as the schematic has them, and drops the shorted dummies. The merged netlist
   holds every extracted capacitor and gives the same glitch (1.358 pV*s) and settling
   (4.70 ns) as Magic's own, in 141 s.

7.5 The whole circuit stopped at fast_hot with the extracted array
   The first CI run with the extracted array stopped the top bench at fast_hot at 2.36 us with
   "timestep too small" at node iref, during the calibration. A 1 ns maximum step ran through
   (13.1 minutes at fast_hot), and so did abstol 1e-9 with vntol 1e-4 (11.7 minutes), both with
   the same figures (+0.39 %, code 22). The bench takes the 1 ns step over the whole run, which
   leaves the tolerances as they were (note 6.10).

7.6 The SP gates kicked VCAS at every full-scale step
   With the extracted array the output still moved by about 0.016 LSB a period while a code was
   held after a full-scale step, and the top bench's settled code error was 0.047 to 0.050 LSB
   against 0.001 LSB on the schematic array. In the cascode row the OUTP switches sit 2.1 um
   below the cascodes, so Magic gave every SP gate 0.074 fF of poly and Metal1 sidewall
   coupling to VCAS (1.2 fF over the row). The SN gates lie beyond the side halo behind the
   OUTP switches and gave none, so the opposite swings did not cancel. A 0 to 255 step left
   VCAS 2.8 mV low, and the bias restored it with a time constant of 36 ns. VCAS moves every
   M1 drain, and the drains couple to the gate nodes, so the output was 0.07 LSB off at the end
   of the step's period (tt). A VDDA strip in Metal1 and poly now runs between the cascodes and
   the OUTP switches. The same step moves VCAS by 0.03 mV, the output is within 0.001 LSB at
   the end of its period, and the top bench's settled code error is 0.0018, 0.0021 and
   0.0028 LSB at tt, slow_cold and fast_hot.

7.7 Two drawings at once, one of them failed
   Two ``make synth extract`` runs started together in two checkouts of the project, and one
   stopped in ``layout/rhoda_array.py`` with FileNotFoundError on /tmp/via_stack_code_pre.py, a
   file of one fixed name that the two runs shared. Alone, the same run drew and extracted the
   array. Where that file is written was not traced. The array is drawn by one process at a
   time, as ``make test`` does.

7.8 The VSS and VB1 rails stood 0.23 um apart
   In each of the 18 tile rows the Metal2 rails of VSS and VB1, both 0.4 um wide, ran side by
   side along the whole row 0.23 um apart, under the 0.24 um that the kit's rule M2.e asks
   beside a line wider than 0.39 um over a run of more than 1.0 um. The kit's KLayout deck
   reported none of the 18, as the sign-off runs it and as run on its own with every rule but
   density, flat and deep. The VB1 rail now lies 10 nm higher, 0.24 um from VSS; the sign-off's
   DRC, LVS, extraction and LEF of the three drawn blocks pass.

8. Model and benches
====================

8.1 The linearity sweep fell back to gmin stepping at one code in three
   With the extracted array the 256-code DC sweep took 109 s a run at tt (51,605 iterations,
   85 points by gmin stepping), and the 30 runs of the sign-off about 55 CPU-minutes. Every
   whole-code step moved the switch gates of several cells by the whole swing at once. The
   bench now sweeps in eighths of a code, and each gate follows its code bit over the middle of
   the step, so that no point moves a gate by more than a fifth of the swing. Quarter steps
   gave the same outputs at every whole code to within 1 nV in 9 s at tt, but still fell back
   to gmin stepping at slow_cold (265 s a run); eighths took 40 s there.

8.2 Trim states by behavioural sources did not converge
   In the model's characterisation the trim inputs were first behavioural sources of one swept
   value. Every operating point but the all-low one failed (gmin and source stepping both), and
   the fallback transient operating point put the bias in its zero-current state, so every
   full-scale current but the first read about 7 pA. Plain sources set by parameter converge
   (eight states in 10 s). A DC sweep of the trim with them still needed 550 iterations a
   point, so each state is an operating point of its own and the model adds the legs. The
   sum of the legs meets the all-on state within 0.03 % at every corner and seed. The
   bench now fails where ngspice reports failed source stepping, and the model where a trim
   leg adds no current.

8.3 Operating points after the sweeps did not converge
   After the load sweeps the trim operating points and the noise analysis failed to converge
   from the state left behind. Each phase of the characterisation now starts afresh with
   reset, and its settings are parameters changed by alterparam. The mismatch draw stays
   across reset: the model's INL, built from cells characterised after three resets, meets the
   transistor sweep's within 0.001 LSB on every seed.

8.4 The switching transient of all 15 unary cells took 76 s
   At reltol 1e-5, the value the static sweeps need, the transient took twice the time points,
   and switching every cell on and off alone took 195 ns of simulation. At tt the 15 unary
   cells' impulses agreed within 0.2 % (from -27.38 to -27.35 pV*s on and from 22.23 to
   22.59 pV*s off), so the first unary cell stood for all of them. That transient switched the
   four binary cells and that one unary cell, at reltol 1e-4, in 55 ns. It was replaced by the
   switching through the latches (8.6).

8.5 The settling figure could not see a tail longer than one period
   The dynamic bench took the final value of the 0 to 255 step from the last 1 ns of the step's
   own period, so a tail slower than the period moved the final value along with the output
   and never left the band. The VCAS kick of note 7.6 went unseen in this way. The final value
   and the LSB now come from the end of the third period that holds 255, and the bench prints
   the change of the settled level over those periods (``settle_tail_lsb``). The tail read
   0.016 LSB at tt and 0.019 LSB at slow_cold before the shield and 0.0004 and 0.0011 LSB with
   it.

8.6 The model's SFDR came from impulses that the circuit does not make
   The model drove the switch gates from sources with 0.3 ns ramps, from code 0 only, and took
   each area against the final value from the event time, so most of an area was the step's
   own delay. Its on and off areas differed by 18 %, which made a second harmonic of about
   -53 dBc, where the converter at transistor level gives -67 dBc on the tone bench's record
   (design review R21). The model now switches single cells through the clock tree, the latches
   and the drivers into the extracted array (``model/switching.sp``), takes each cell's delay to
   the output's midpoint crossing and its area against the step delayed to that crossing, and
   builds the spectrum of the continuous output from each cell's own step time and area.

8.7 Every cell switched alone took 12 CPU-minutes a run
   The first switching sequence turned every cell on and off at several base codes, 62 events
   in 64 periods, and took 12.3 CPU-minutes at tt with the sign-off's reltol of 1e-4. The
   model bench runs 16 times in the sign-off. That run showed the 15 unary cells within 6 ps of
   each other in delay and within 2 % in area, in a linear trend with the output level, while
   the binary cells differ from each other and from the unary cells by up to 460 ps in delay.
   The sequence now switches each binary cell on and off and the first, middle and last unary
   cells, and the unary cells take their values at their own base code from that family. At
   reltol 1e-3 a period takes half the time, and the delays moved by at most 5 ps.

8.8 The model's record spectrum took 52 s a run
   A loop over 4096 samples with a complex exponential over 2048 bins at each switching cell
   took longer than the switching transient. All events of a record now go through one array
   operation, with the same figures, in under 5 s.

8.9 The middle unary cell dropped from the switching sequence
   The switching transient ran 16 times in the sign-off at about 75 s each, so it weighed on the
   CI time. The middle unary cell's on and off steps and the jump to its base code took 30 ns
   of 173. Without them (the first and last unary cells at code 0 and 224 remain) the tt run
   took 74 s against 86 s for the old sequence, both with other runs sharing the machine. The
   model's SFDR stayed at 69.22 dBc, H2 moved from -76.48 to -76.47 dBc and H3 from -75.41 to
   -75.58 dBc, and on the tone bench at tt the agreement moved from 0.112 to 0.113 dB with the
   transistor figures unchanged. A maximum step of 0.5 ns in the same transient cut 14 % but
   moved the model's H2 by 1 dB and, in the tone bench, its H3 by 4 dB, and was not kept.

8.10 The loads' match without mismatch has a bench of its own
   The row load_sizing (the loads as sized, no mismatch, tt) read the model's load_match_pct,
   so the sign-off ran the whole model bench once more without mismatch for that one figure
   (about 220 s of CPU at tt: 43 s of characterisation, 125 s of switching, 29 s of comparator,
   ``signoff sim signoff/rhoda.toml model --corner tt --samples 0``). The bench ``load_iv``
   takes the same I-V on the loads alone, each from 0 to 1.2 mA with the other idle, and the
   same chord resistance, in about 2 s. On the extracted loads it gives 249.94 ohm on both
   sides and a match of 2.7e-5 %, where the model's run without mismatch printed 0 % (both
   curves equal to ten digits at 1.2 mA). The array's output resistance (above 10 Gohm), which the
   model's I-V has in parallel, is left out. The row load_match on the five seeds stays on the
   model.

9. Drawn loads
==============

9.1 Metal3 endcap errors at the output tracks
   The first DRC run of the loads gave 8 M3.c1 errors, four at each output. The Metal3 piece
   from the cell's edge to the first segment ended at the centre of that segment's Metal2 stub,
   so half of the 2 x 4 Via2 array lay outside it. The piece now reaches the far side of the
   stub, as the tracks between segments do.

9.2 The first LEF put every shape 6.2 um too high
   ``layout/write_lef.py`` first wrote the shapes relative to the lower-left corner of the
   bounding box, with ORIGIN as the position of the cell's own origin. The lef check read the
   shapes in the cell's own coordinates and found every pin off its net and 55 pieces of metal
   uncovered. The writer now keeps the cell's coordinates and gives ORIGIN as the shift that
   brings the bounding box's corner to the placement point, and the check passes on both
   blocks.

9.3 The model's operating points failed at the strings' inner nodes
   With the loads as strings, the model bench at tt failed on four runs in six (the nominal run
   and seeds 2 to 4): ngspice reported singular matrices at the nodes between rppd segments, and
   one operating point of the characterisation failed gmin and source stepping. The same deck
   with the schematic strings gave the same warnings and happened to converge. These inner
   nodes meet only rppd terminals, while each single resistor before had a source or the array
   on both ends. The sign-off's ngspice options now carry rshunt=1e12, which gives every node
   1 Tohm to ground (3.6 pA at most). All six runs then converged without a warning, and the
   dynamic bench at slow_cold moved from 5.411 to 5.412 ns.

10. Drawn latch row
===================

The figures in these notes come from ``signoff sim signoff/rhoda_latches.toml dynamic`` with
the extracted latch row and the extracted array, every other block as schematic. The spread of
switch-gate edges must stay within 100 ps at tt and slow_cold (design review R7).

10.1 The first drawn row spread the SN edges over 2.2 ns
   The first row that passed DRC and LVS gave 448 ps of SP spread and 2217 ps of SN spread at
   tt, with 4.20 ns from CLK to the last gate. Each slot's tracks had been packed on their
   own, so every slot had other wire neighbours (the flip-flop node SB carried 17 fF in one slot
   and 28 fF in the next), and each gate line carried about 23 fF of fixed wire, with VDDA and
   VSS tracks beside it as shields, which the one-unit driver of cell 0 drove alone. Every slot
   now takes one track plan, and the SP and SN tracks have empty tracks beside them over the
   drivers in place of the shields. The spread fell to 237 and 1506 ps.

10.2 Drivers of k + 10 units left the cells of 8 and 16 early
   With k + 10 driver units the cells of 1, 2 and 4 agreed within 10 ps on SN at tt, and the
   cells of 8 and 16 came 43 and 117 ps early. Their 18 and 26 units had been drawn with wider
   fingers to fit the slot, and a wider finger gives more current per micrometre than the unit
   finger, which the schematic's m = u does not show. Drivers are now drawn with unit fingers
   only, so the cell of 16 keeps 16 units and the smaller cells get their fixed share in
   proportion, u = 16 (k + 10) / 26 rounded. The spread was 15.7 and 38.2 ps at tt and 18.6 and
   50.1 ps at slow_cold.

10.3 The clock leaf drove 37 fF
   Each leaf inverter is sized for 7 fF of latch input and 3 fF of wire, and its drawn clock line
   ran from the bottom of the slot to the flip-flop's tail device above the set-reset latch,
   37 fF in all. CLK to gate took 2.22 ns at tt and settling 6.17 ns at slow_cold. The up-shift
   and the flip-flop's NMOS devices now sit beside the leaves, which brings the clock line to
   12 fF, SB from 33 to 17 fF and Q from 45 to 27 fF. CLK to gate fell to 1.95 ns at tt, but the
   SN spread rose to 79 ps at tt and 99.9 ps at slow_cold. In the five slots with a branch
   inverter the trunk ran on the track next to the leaf's line and added 3.4 fF to it, and
   those cells came 19 ps late. The cell of 1 still came 50 ps after the cells of 16.

10.4 Driver units and the trunk's track
   The trunk and the leaf's clock line now have fixed tracks ten apart, the dummy leaf's line is
   drawn as long as a latch's, and the fixed share is 14 units, u = 16 (k + 14) / 30 rounded
   (8, 9, 10, 12 and 16 units for the cells of 1, 2, 4, 8 and 16). The SN spread came to
   35.1 ps at tt and 43.0 ps at slow_cold.

10.5 The extracted row added about 10 % to the dynamic bench
   Magic's netlist of the row, its parallel fingers merged, holds the schematic's 926 devices
   and 3,845 capacitors, and the dynamic bench took about 10 % longer than with the schematic
   row (the run times varied by as much between two runs of one netlist). Every coupling under
   0.5 fF between two signal nets now goes to VSS at both of its ends, which keeps each net's
   capacitance and leaves about 1,700 capacitors. A run took 7 % less time than with every
   coupling, and the SN spread moved from 35.1 to 40.4 ps at tt.

10.6 The interlock's nets ran across the driver regions
   The interlock's inverters stood at the two far ends of the driver regions, so SPB, SPD, SNB
   and SND each carried 29 to 33 fF of wire. They now stand on both sides of the border between
   the driver regions, with the drivers' upper pull-ups at the top, which takes SPB and SNB to
   25 and 23 fF. The SN spread fell to 30.2 ps at tt and 35.8 ps at slow_cold, and SN still rose
   504 ps after SP fell at tt (296 ps on the schematic row). Interlock inverters of twice the
   unit width gave 528 ps, so the overlap is not the interlock's, and they were taken back.

10.7 The model's second harmonic rose from -76.5 to -57.7 dBc
   The model bench (``signoff sim signoff/rhoda.toml model --corner tt --samples 0``) gave an
   SFDR of 57.7 dBc with the drawn row, set by H2, against 69.2 dBc and an H2 of -76.5 dBc with
   the schematic row of the commit before this block (the same command on an export of that
   commit). The unary cells' off edges came 77 ps after their on edges, against 16 ps before
   them. The flip-flop's RB and the latch's QB, which carry the off transition, had been packed
   among the other tracks and drew 10 and 13 fF more than SB and Q. Each pair now has fixed
   tracks between empty ones, which brings SB and RB to 15.0 and 16.6 fF and Q and QB to 30.9 and
   33.6 fF. The unary cells' on edges now come 16 ps after their off edges, as on the schematic
   row, and the model gives 66.6 dBc with an H2 of -66.6 dBc. Between their on and off edges the
   binary cells differ as they did on the schematic row, within 12 ps. The dynamic bench gave
   the figures in the table below.

   ======================  ======  =========
   Figure                  tt      slow_cold
   ======================  ======  =========
   SP spread, ps           14.7    17.2
   SN spread, ps           16.0    18.6
   CLK to last gate, ns    1.94    2.38
   Glitch area, pV*s       1.53    1.42
   Settling, ns            5.17    5.91
   ======================  ======  =========

   With the schematic row (no wire loads, the same driver units) the same bench gave 1.40 pV*s
   of glitch area at tt and 1.26 ns from CLK to the last gate. The remaining 10 dB of H2 against
   the schematic row was not traced; the binary cells' on areas are 12 to 24 % smaller than
   there.

10.8 The model and the transistors disagreed on H2 by 4.5 dB
   With the drawn row the tone bench (``signoff sim signoff/rhoda.toml tone --corner tt
   --samples 0``, commit a23870a) gave an SFDR of 64.95 dBc at transistor level, at the record's
   floor of 64.99 dBc, with an H2 of -68.2 dBc. The model, built in the same run from the
   single-cell events after the record, gave an H2 of -63.8 dBc, so the agreement row read 4.46
   dB against its 3 dB (0.11 dB with the schematic row in the CI run of 3d152f0). A switching
   run that turned every unary cell on and off in turn (codes 0 to 240 and back in steps of
   16, the model's deck at tt) showed cells 16, 17 and 18, the last clock branch, 6 to 28 ps
   ahead of the other unary cells, and cell 18 the furthest. The model takes the unary family
   from cells 4 and 18 and reads the gap as a trend with the output level. Built from every
   unary cell of that run the model gave an H2 of -65.8 dBc, 2.4 dB from the transistors, so the
   early branch set the miss. Its cause and fix are in note 10.9.

10.9 The last clock branch was 3.5 fF light
   The extracted branch lines carried 34.2 fF each and BR4, whose fourth leaf is the dummy,
   30.7 fF. A gate of 1.5 um on BR4 in the dummy slot made the three cells 12 to 17 ps late. A
   gate of 0.3 um, the smallest, with its wire brought BR4 to the others, and the walk above
   gave cells 16 to 18 within the other unary cells' spread (on edges 2172 to 2182 ps, off edges
   2148 to 2170 ps). With that row the model at tt gave an SFDR of 69.21 dBc and an H2 of
   -74.0 dBc, the tone bench 64.97 dBc at transistor level (H2 -70.05 dBc) against 65.05 dBc
   from the model, an agreement of 0.08 dB, and the dynamic bench (row, array and loads
   extracted) a spread of gate edges of 12.4 ps at tt and 14.6 ps at slow_cold. The device sat
   first in the dummy slot's NMOS band, where its gate stack came 0.15 um from the BR track's
   (M3.b), and now sits second.

10.10 The row's own sign-off stopped at slow_cold on its operating point
   With the loads as rppd strings, ``signoff/rhoda_latches.toml``, which then simulated the
   schematic loads without rshunt, stopped the dynamic bench at slow_cold with "timestep too
   small" at node iref before the first time point. The latch row's and the loads'
   configurations now simulate the array, the row and the loads extracted, as the models
   configuration does, and every configuration carries rshunt (note 9.3).

10.11 The model read the unary cells' places as a trend with the output level
   The tone runs of the drawn blocks at slow_cold and fast_hot (``make tone``, after note 10.9)
   gave the model an H2 of -63.7 and -64.1 dBc against -69.1 and -68.1 dBc at transistor level,
   agreements of 5.4 and 4.0 dB. The walk of note 10.8 at slow_cold put the unary cells' on
   edges in a pattern by their slot in a clock group (the first two of each group about 10 ps
   after the last two) and cell 18 20 ps ahead of cell 4, with no trend along the codes. The
   model interpolated the family's delay and area between cells 4 and 18 along the base code
   and so turned their places into an error that grows with the output. Every unary cell now
   takes the mean delay and area of the two cells measured, and keeps its own step height at
   its output level. On the same three runs the agreement is 0.08, 0.20 and 0.08 dB at tt,
   slow_cold and fast_hot, and the model's H2 -69.5, -72.9 and -69.0 dBc.

10.12 The drawn row raised the power to 7.58 mW
   The CI run of 1603fe3, the first with the row, the array and the loads all extracted, gave
   7.58 mW at tt converting at 100 MS/s, against 6.30 mW with the schematic row and its
   estimated wires (CI of 3d152f0), and over the plan's 7.0 mW budget, inside the 9 mW limit.
   The row carries 6.2 pF of wire, and the clock leaves, the flip-flops' SB and RB and the
   drivers' interlock nodes among it switch every period: 1.28 mW at 3.3 V and 100 MHz is
   about 1.2 pF switched each period. The row was not changed for it.

10.13 Grounding every coupling of the row saved no time
   Toward the CI time, the row's netlist was merged with every coupling between two signal nets
   moved to VSS at both ends (466 capacitors in place of 1,625, each net's total kept). The
   dynamic bench of ``signoff/rhoda_latches.toml`` at tt took 243 s of CPU against 231 s with
   the couplings under 0.5 fF alone moved, run side by side, and the spread of gate edges rose
   from 12.4 to 17.9 ps. The couplings are not what the row costs, and the netlist keeps them.

10.14 Where the top bench's added time goes
   The top bench at tt took 916 s of CPU with the array, the latch row and the loads extracted
   (commit cc7bf68), 821 s with the latch row as its schematic (no wire estimates) and 826 s
   with the loads as their schematic, three runs side by side on this machine with 8,771,
   8,739 and 8,786 time points. Each drawn block costs about a tenth of the run at the same
   number of time points, so the cost is in each point. The loads' extracted netlist holds,
   besides the eight segments, two shorted dummy segments and nine floating nets that Magic
   ties to ground through 1e15 ohm. A copy of the netlist without the floating nets, and one
   with their capacitors taken to VSS, kept 59 and 81 fF of the 198 fF of wiring that Magic
   finds, and the sign-off refuses a netlist with less than half, so neither was simulated.
   Whether the floating nets raise the Newton iterations was not looked into; these runs are
   the starting point for the CI time (pending row ci_time).

11. Sleep mode
==============

11.1 The operating point with SLEEP high did not converge
   The first sleep bench took the transient's operating point with SLEEP high, as a long sleep
   would leave the circuit. ngspice failed it at tt through gmin stepping, source stepping and
   the transient operating point, with NaN on most nodes. In sleep VB2, GR and the gate nodes
   of the cells hang on leakage alone. The bench now starts awake and goes to sleep in the
   transient, and its sleep current is the supply current averaged over the last 100 ns of a
   2 us sleep. A 50 us sleep gave 24 nA against 26 nA at tt, and the same wake time within
   1 ns at tt and at slow_cold (schematic bias and comparator, drawn blocks extracted).

11.2 With VN grounded, IREF's pin took 170 ns to return
   The first power-down grounded VN and sank IREF to VSS straight from Y, so the pin fell to
   one VGS, about 1 V below its operating point. At wake the 10 uA source recharged the pin's
   1.7 pF before the follower could lift VN, and VN was back only some 180 ns after SLEEP fell
   at fast_hot. Now Mrm is made a diode in sleep and keeps the pin and VN near their operating
   point, and only the mirrors' gate line VNM is parted from VN and grounded. At wake VNM takes
   its charge from the follower within about 40 ns.

11.3 Wake took 850 to 944 ns, limited by VB1 and VCAS
   With the reference kept up, the wake time after a 2 us sleep was 873 ns at tt, 848 ns at
   slow_cold and 944 ns at fast_hot. VCAS slewed back from VDDA on its 9.8 uA into about
   1.2 pF (220 ns at fast_hot), and VB1 came back from VSS with a time constant near 100 ns,
   because its line carries the gates of all 255 M7u tiles (about 12 pF) against a diode of
   120 uS. The output's last approach followed VB1. The VB1 reference (Mxb and Mmd) and the
   VCAS branch (Mcl, Mct, Mcc) were doubled at the same current densities, so VB1, VCAS and Ib
   are unchanged. The wake time fell to 518, 500 and 582 ns, and the start-up from the supply
   ramp to 626, 702 and 642 ns (from 778, 794 and 784 ns). The two branches draw 29 uA more.

11.4 The comparator's SR latch sat at its balanced point
   At fast_hot the sleep bench read 395 uA in sleep, 348 uA of it from VDDA and 47 uA from
   VDDD, and the excess vanished at wake. The operating point had put the comparator's NAND
   latch at its balanced state (Q and QB both at 1.59 V), which draws current through the
   latch and through both pull-downs of the down-shift, and the transient kept it there until
   the wake upset it. A .nodeset was released by the operating point and did not hold. The
   bench now sets the latch with .ic (Q low), as any earlier decision leaves it.

11.5 The power-down devices sit in the bias
   Every static current of the VDDA domain comes from a mirror on VNM or from VPU, so the
   switches on VN, VNM, Y, Mf's drain, VPU, VB1 and VCAS stop the bias and the array together.
   The array's current stops because VCAS goes to VDDA and turns every cascode off. That
   pull-up sits in the bias beside the VCAS generator, so the drawn array keeps its tiles and
   its pins. The comparator holds its own tail off by pulling VBPC to VDDA. The start-up
   chain is opened and SU grounded, because with IREF switched off in sleep S would otherwise
   rise and its kicks would draw current from VDDA.

11.6 The model bench failed on two seeds at fast_hot
   The CI run of f44f367 gave no model figures at fast_hot on seeds 4 and 5. The new devices
   of the comparator and the bias change the order of the mismatch draws, so every seed drew
   new values (the comparator bench's offsets moved to -1.15 .. 2.17 mV at fast_hot). On those
   two seeds the comparator gave no rising decision in the decision-time trial, which steps the
   input from 1 mV below the trip point found by the bisection to 1 mV above it, and the
   failed measure printed an error line that the model's ngspice wrapper takes for a failed
   run. The model needs the offset alone, so its copy of the comparator deck now leaves that
   trial out (``decision_trial = 0``). The comparator bench keeps it, and its 30 runs decided
   in 12.0 to 12.7 ns at fast_hot. Not investigated in this step: why a seed of the model's
   draw misses a decision at 1 mV after a comparison on the other side, which points to a
   memory of more than 1 mV from one comparison to the next.

11.7 An ngspice note split a printed line of the model
   On the rerun, seed 4 at fast_hot then failed on the line "noise_point Note: Starting
   dynamic gmin stepping". The noise analysis needed gmin stepping, and ngspice's note, written
   to stderr, landed inside the printed line in the shared log. The model's wrapper now keeps
   stderr in a file of its own (``NAME.err``) and parses the printed lines only, while the
   error checks read both.

11.8 The recorded run's sleep current included the clock's restart
   The first recorded run with CLK and D held in sleep (make record-sleep) printed 170 uA of
   sleep current. CLK and D started again 10 ns before SLEEP fell, inside the 100 ns window
   that the deck averages, and the first data edges switched every latch's input stage on VDDA
   (about 1 mA for some nanoseconds). Over the quiet part of the window the run drew 17 nA on
   VDDA and 35 nA on VDDD, the whole circuit with the calibration logic. CLK and D now start
   again with SLEEP's fall, and the run was made again.

11.20 SLEEP became an inner net of the logic's subcircuit
   With SLEEP added to the module, ``make synth`` wrote the SPICE subcircuit without it. The
   converter ``rtl/v2spice.py`` takes the port order from a fixed list, and a port missing from
   the list became the inner net ``nsleep``, which would have left the sleep flag and the CLK
   synchroniser floating in every deck. The list now carries SLEEP after RST_N, and the
   converter refuses a netlist whose ports differ from it.

11.21 The crossing check failed the SLEEP synchroniser
   The first CLK flop of the SLEEP synchroniser takes the pin itself, and ``rtl/check_cdc.py``
   failed it as a crossing with D driven by a port. On the routed netlist of the stock flow an
   input buffer also sits between the pin and that flop. The check now takes a list of
   asynchronous pins (SLEEP by default), whose first flop passes with D on the pin straight or
   through buffers alone. Any gate that inverts or combines still fails it, and the CAL_DONE
   crossing is judged as before. The tests plant a SLEEP pin through an AND gate and through an
   inverter, which fail, and through a buffer, which passes.

11.22 A SLEEP at the edge that raises CAL_DONE could hold a broken code
   This was found on reading the restart against the end of FINAL, not in a run, because the
   RTL bench cannot show a flop that misses its setup time. The sleep flag is set
   asynchronously, so on the CALCLK edge that would raise CAL_DONE some flops may restart and
   others not. With the code reset on that edge and the hold decided by the state, the edge
   could leave CAL_DONE high over a half-reset code, or the state at DONE with CAL_DONE low,
   which no later restart would leave. The hold is now decided by CAL_DONE itself, and on that
   one edge the restart keeps the code, which is already final there. The next edge still sees
   the flag (it is released two edges after SLEEP falls at the earliest) and resets the code,
   so in this case alone TRIM returns to 10000 one CALCLK period after the other registers.
   A 3 ns SLEEP just before CAL_DONE then failed the bench's check that TRIM is 10000 at the
   first edge of the new run. The bench now accepts the kept code on exactly the edge where
   its sleep monitor found it, and only if it equals the code before that edge.
