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

3. Level-shifting latch
=======================

These were met while the first latch was sized on its block bench; those runs were not kept.

3.1 A shorting device between the flip-flop's X1 and X2 left its state ambiguous at DC
   With X1 and X2 joined the two sides have no imbalance to settle on while the clock is high
   and the inputs are static. The inputs swing rail to rail, so the device was dropped.

3.2 An interlock taken from SP and SN let both switches go off together
   The interlock's PMOS turned on at about 2.6 V, while the switch turns on only below about
   0.35 V. The interlock reads SP and SN through two minimum inverters.

4. Whole-circuit bench
======================

4.1 The whole-circuit run took hours
   About 2700 PSP transistors are evaluated at every time step, and the clock tree set the step
   through all of the calibration. The top bench runs KLU with reltol 1e-3 and trtol 10; its
   figures are read in settled windows.

4.2 The operating point failed at slow_cold with reltol 1e-3
   Newton started far from the reference diode stack at the high-impedance IREF pin. A
   ``.nodeset v(iref)=1.9`` start guess fixed it.

4.3 A ``let`` with ``>`` wrote a file
   In ngspice's control language ``>`` redirects output. The bench uses ``gt`` and ``lt``.

4.4 The run at tt stopped at 0.92 us with "timestep too small"
   The operating points with and without the start guess agreed to 0.1 uV, so the stop was a
   numerical event. 1 Tohm from every node to ground (``rshunt``) keeps the matrix regular
   while the trim shifters' weak latches switch.
