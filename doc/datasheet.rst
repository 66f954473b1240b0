===============
RHODA datasheet
===============

8-bit, 100 MS/s differential current-steering transmit DAC with start-up full-scale
calibration, on IHP SG13G2.

1. Description
==============

RHODA converts an 8-bit offset-binary code at 100 MS/s into a differential voltage for the I/Q
baseband of a sub-GHz radio. Its full scale is 1 mA per side into an on-chip 250 ohm rppd load
on each output, so each output swings from 0 to 250 mV and the differential output from
-250 mV at code 0 to +250 mV at code 255. One LSB is 3.92 uA, or 0.98 mV per side and 1.96 mV
differential. The analog part runs on sg13_hv devices from VDDA (3.3 V) and the logic on
sg13g2_stdcell gates from VDDD (1.2 V).

The converter is segmented 4/4. The top four bits drive 15 unary cells of 16 LSB through a
4-to-15 thermometer decoder, and the low four bits drive binary cells of 8, 4, 2 and 1 LSB
through gates of the same depth and load. Each of the 19 cells has a level-shifting latch in
the VDDA domain, which samples on the rising CLK edge and drives the PMOS switch pair of the
cell with complementary gates. Each switch driver is scaled with the weight of its cell, so
that the switch-gate edges of all cells arrive together.

Each current cell is built from unit tiles, and a cell of weight k holds k tiles. A tile
contains the source transistor M1u with a diode-connected PMOS M6u beside it, whose source
sits at VB2 and which is biased by the NMOS sink M7u. The gate of M1u is thus shifted by
the threshold of its neighbour, and threshold shifts that the two share cancel (D.-H. Lee et
al., "A 10-bit 75-MHz CMOS current-mode D/A converter for HDTV applications", section III). The
unit area is sized for the local mismatch, which rises by a factor of about 1.4. A cascode at
VCAS and the switch pair complete the cell. The 16 x 16 tiles (255 and one spare) are drawn in
a common-centroid order, which also cancels a linear temperature gradient across the array. A
recorded run with 5 K across the array gave at most 0.0023 LSB of DNL, while the per-tile
compensation by itself does not cancel such a gradient.

At start-up, a successive-approximation search of a 5-bit bias trim with a half step sets the
full scale against an external 250 mV reference. While it runs, all cells are held on OUTP and
a PMOS-input StrongARM comparator compares OUTP with VREF. The search needs the 10 MHz
calibration clock only, and it ends 36 calibration clocks after the reset is released.

The current-cell array, the row of latches and drivers and the output loads are drawn, DRC
clean and LVS matched, and every bench simulates their extracted netlists. The array is 234 um
x 299 um with its cascode and switch row. In that row a VDDA strip in Metal1 and poly separates
the cascodes from the OUTP switches, so that a full-scale step of the switch gates does not
disturb VCAS. Each load is a string of four rppd segments of 62.5 ohm (22.58 um wide, 5.16 um
long), and the eight segments lie in one row in the order A B B A B A A B between two dummies,
so that the two loads share their centroid and their second moment along the row. The OUTN
string is wired as the OUTP string turned by 180 degrees about the centre, where VSS returns
(78 um x 35 um). The latch row (291 um x 205 um) sits under the array's switch row with one
slot for each of the 19 cells in the array's column order, every slot on one track plan, and
the clock tree's five branches of four leaves hanging on Metal4 lines of one length from one
trunk. Each slot's SP and SN reach the array's pins over jogs padded to one length. A driver
has 16 (k + 14) / 30 units, rounded (8, 9, 10, 12 and 16 for weights 1, 2, 4, 8 and 16),
because each gate line carries about 14 units' worth of fixed wire, and dummy inputs keep Q and
QB at 17 unit loads. Each drawn block is handed over with a LEF view written from its layout
(its size, every pin on its own net's metal and all other metal as obstruction). The other
blocks are schematics, simulated with junction areas and estimated wire loads. The calibration
logic is synthesised to 139 sg13g2_stdcell cells and simulated as transistors. The kit's stock
OpenROAD flow places and routes it with no violation and positive slack at the slow and fast
Liberty corners, but that layout is not part of the IP's drawing.

A behavioural model in Python takes the current and output conductance of every cell, the
loads' own I-V, the trim legs and the output noise from ngspice runs at each corner and seed,
with each cell's switching delay and error area from single cells switched through the clock
tree, the latches and the drivers. It gives SFDR, INL and a replay of the calibration on each
seed. A tone bench runs the whole signal path with a short coherent record at transistor level,
and the model's prediction of that record is checked against it.

2. Block diagram and operation
==============================

2.1 Block diagram
-----------------

The blocks and their signals are shown below.

::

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

2.2 Conversion
--------------

D[7:0] is expected to change on the falling edge of CLK. The decoder outputs are budgeted to
settle within 3 ns of D at the slow corner, with at most 50 ps of skew among them, and the 19
latches sample them on the rising edge of CLK. A static SR latch after each flip-flop changes
only when the data changes, so the switch drivers see no activity in a cycle whose code is
unchanged. The switch gates move about 2 ns after the rising CLK edge, and the output settles
to 0.5 LSB well within the period (section 5), so a code sampled at one rising edge is settled
before the next. With I_FS the full-scale current (1 mA), the output currents are

  I(OUTP) = code x I_LSB and I(OUTN) = (255 - code) x I_LSB, with I_LSB = I_FS / 255.

2.3 Calibration
---------------

The calibration starts when RST_N rises and is timed in CALCLK cycles, cycle 0 being the first
rising CALCLK edge after the release. Its steps are listed below.

.. list-table:: Calibration sequence
   :header-rows: 1
   :widths: 20 80

   * - CALCLK cycles
     - Action
   * - RST_N low
     - FORCE_FS high (all cells on OUTP), CKEN low (clock tree still), trim code 16, TRIM_H
       low, CAL_DONE low
   * - 0 to 1
     - Reset release through a two-flop synchroniser
   * - 2 to 15
     - Bias and array start up at trim code 16 (1.4 us)
   * - 16 to 33
     - Six comparisons of three cycles each, for TRIM4 down to TRIM0 and then the half step
       TRIM_H, which adds one to the code if OUTP is still below VREF
   * - 34 to 35
     - The final code settles with TRIM_H low
   * - 36
     - CAL_DONE rises and the input switch of the comparator on OUTP opens

Each comparison fires in the low phase of its third cycle, 250 ns after the trim step. A trim
bit is kept while OUTP is below VREF. Trim code c sets the full scale to (48 + c)/64 of its
nominal value (code 16), so codes 1 to 30 correct an untrimmed full-scale error from -18 % to
+30 %. The half step rounds the code, which leaves a trim error of at most half a step.

CAL_DONE is the output of a CALCLK flop. It crosses into the CLK domain through two CLK
flops, the first of which takes it with no gate between, and raises CKEN, which opens the
clock gate. FORCE_FS falls two CLK cycles later, once the latches hold real codes. Without CLK
the output stays at full scale (OUTP at 250 mV, OUTN at 0 V) until CLK starts. A new reset
forces all cells back to OUTP and calibrates again.

2.4 Sleep mode
--------------

SLEEP powers the converter down between bursts and keeps its calibration. While SLEEP is high
the bias, the current-cell array and the comparator's tail draw no current, the clock gate is
closed and the calibration logic holds the trim code and CAL_DONE. IREF may stay on. Its 10 uA
then flows through the input diode of the bias, so that its pin stays near its operating point,
and it is not counted in the sleep current. When SLEEP falls, the full scale returns to its
calibrated value without a new calibration. The modes are listed below.

.. list-table:: Operating modes (tt)
   :header-rows: 1
   :widths: 16 30 24 30

   * - Mode
     - Entered by
     - Supplies (VDDA and VDDD)
     - Output
   * - Calibrating
     - RST_N rising, or SLEEP falling before CAL_DONE
     - 1.25 mA, CLK still
     - Full scale on OUTP
   * - Converting
     - CAL_DONE, with CLK running
     - 7.68 mW at 100 MS/s with the code sequence of section 6
     - The sampled code
   * - Sleep
     - SLEEP high
     - 26 nA, CLK, CALCLK and D still
     - Both outputs at VSS

The sleep current is 13 nA at slow_cold and 2.7 uA at fast_hot (125 C), most of it leakage
of the logic on VDDD there. It holds with CLK, CALCLK and D still; the sleep bench holds
neither the calibration logic nor the decoder. Inputs that keep running still switch the logic
behind them. In the recorded run "Calibration, conversion, sleep and wake" (Figure 9) CALCLK
ran at 10 MHz through the sleep and its edges added about 3.5 uA on VDDD, while between the
edges the whole circuit, calibration logic and decoder included, drew 17 nA on VDDA and 35 nA
on VDDD. In an earlier run of that deck with CLK at 100 MHz and a ramp on D through the sleep,
VDDA drew 22 uA and VDDD 22 uA (not split by block). IREF may be switched off in sleep, but it
must be back before SLEEP falls, since the wake time is counted from SLEEP's fall
with IREF present.

SLEEP is asynchronous to both clocks and reaches the bias and the comparator directly, so the
analog part powers down and up with the pin itself. The logic takes it as follows.

- In the CLK domain SLEEP crosses two flops and closes the clock gate (CKEN low) two CLK
  edges after it rises. The latches keep the code they hold and show it again at wake. CKEN
  rises two CLK edges after SLEEP falls. FORCE_FS does not change.
- After CAL_DONE, SLEEP changes nothing in the CALCLK domain, so the trim code and CAL_DONE
  are held and no calibration follows the wake.
- A SLEEP before CAL_DONE, however short, sets a flag in the CALCLK domain that restarts the
  calibration from the start of its wait. The flag is released two CALCLK edges after SLEEP
  falls, and CAL_DONE then rises 36 CALCLK cycles later, as after a reset. CALCLK must run for
  the restart to be seen.
- RST_N works in sleep as at any other time. If SLEEP is still high when RST_N rises, the
  calibration waits at the start of its wait until SLEEP falls.

The behavioural model holds no leakage and no time constant of the bias, so it gives no sleep
current or wake time. What it states of the mode is that the trim code is held, so the full
scale after a wake is the one of its calibration replay on each seed (row fs_error_replay).

The wake time is 516 ns at tt and at most 581 ns over the three corners (bench ``sleep``), and
codes sampled before then are converted with a full scale that is still settling. The timing is sketched below (not to
scale).

.. code-block:: text

   SLEEP     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________
   CLK       _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
   CKEN      ‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                  |<- 2 CLK ->|                |<- 2 CLK ->|
   I(OUTP)   ‾‾‾‾‾\___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                                             |<-- wake time -->|
   CAL_DONE  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾

3. Pins
=======

The pins of ``rhoda_top`` are listed below in the order of its subcircuit. The 250 ohm loads are
inside ``rhoda_top``.

.. list-table:: Pins of rhoda_top
   :header-rows: 1
   :widths: 14 8 10 68

   * - Pin
     - Dir
     - Domain
     - Function
   * - D0 .. D7
     - in
     - VDDD
     - Offset-binary code, D7 the MSB, changed on the falling CLK edge
   * - CLK
     - in
     - VDDD
     - 100 MHz sample clock, sampled on its rising edge
   * - CALCLK
     - in
     - VDDD
     - 10 MHz calibration clock
   * - RST_N
     - in
     - VDDD
     - Active-low reset, asserted asynchronously and released inside rhoda_cal after two
       CALCLK edges
   * - SLEEP
     - in
     - VDDD
     - Active-high power-down with the trim code held (section 2.4), asynchronous
   * - IREF
     - in
     - VDDA
     - 10 uA reference current, sunk by the bias block (the pin sits at 1.5 to 2.0 V)
   * - VREF
     - in
     - analog
     - 250 mV calibration reference, to the reference network of the comparator only
   * - OUTP, OUTN
     - out
     - analog
     - Output voltages across the two 250 ohm loads, 0 to 250 mV each
   * - CAL_DONE
     - out
     - VDDD
     - High once the trim code is final
   * - VDDA
     - supply
     -
     - Analog supply, 3.0 to 3.6 V
   * - VDDD
     - supply
     -
     - Logic supply, 1.08 to 1.32 V
   * - VSS
     - supply
     -
     - Ground of the whole IP (one substrate)

4. Operating conditions
=======================

RHODA is specified for the conditions in the table below. IREF, VREF and the clock frequencies
were simulated at their nominal values only.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
     - Above 3.3 V, see section 8.3
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - IREF
     -
     - 10
     -
     - uA
     - From 100 Mohm and 1 pF in the benches
   * - VREF
     -
     - 250
     -
     - mV
     - Through 50 ohm in the benches
   * - CLK
     -
     - 100
     -
     - MHz
     - From 50 ohm with 200 ps edges
   * - CALCLK
     -
     - 10
     -
     - MHz
     - From 50 ohm with 200 ps edges
   * - Load on each output
     -
     - 2
     -
     - pF
     - Outside the IP, beside the internal 250 ohm

The sign-off runs each bench at the three corners below. Rows that depend on mismatch run 10
fixed seeds at each corner.

.. list-table:: Sign-off corners
   :header-rows: 1
   :widths: 16 12 22 12 12 16

   * - Corner
     - MOS
     - Resistors, capacitors
     - VDDA
     - VDDD
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 125 C

5. Specifications
=================

The table gives the figures of the CI run of commit 02f171d (2026-12-24). Typ is the
figure at tt. Min and max are the extremes over the three corners and, where mismatch applies,
over the 10 seeds at each corner. A row run at fewer corners names them in its conditions.
Limits are the specification's, except those marked as a project row (a row that the project
added, judged alike) and those marked as a budget (a design target that gates nothing). Reported
rows have no limit. The source names the bench and one of three kinds of netlist. Transistors is
the whole circuit at transistor level (the ``top`` bench), with the drawn and extracted array,
latch row and loads, the other blocks as schematics and the calibration logic as synthesised
cells. Extracted is the drawn and extracted blocks of the bench with its other blocks as
schematics. Schematic is schematic netlists only. Model is the behavioural model, with its
block data simulated on the extracted array, latch row and loads and the schematic bias and
comparator in the same run. The CLK edge to switch gate delay misses its 2.0 ns budget at
slow_cold with the drawn latch row, while the settling row it serves is met (design review
R20).

.. list-table:: Specifications (CI of 02f171d, signoff run)
   :header-rows: 1
   :widths: 20 22 8 10 8 7 10 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Full-scale error after calibration
     - Worse of OUTP and OUTN against 250 mV
     - -0.05
     - -0.05
     - +0.32
     - %
     - -3 to 3
     - top, transistors
   * - Full-scale error before calibration
     - Trim code 16
     - -8.22
     - -0.04
     - +8.59
     - %
     - reported
     - top, transistors
   * - Full-scale current after calibration
     - OUTP at code 255
     - 0.921
     - 1.000
     - 1.093
     - mA
     - reported
     - top, transistors
   * - Calibration time
     - From reset release to CAL_DONE
     - 36
     - 36
     - 36
     - CALCLK cycles
     - 48 max
     - top, transistors
   * - Trim code after calibration
     -
     - 11
     - 16
     - 22
     -
     - 1 to 30
     - top, transistors
   * - Settled code error
     - Code sequence at 100 MS/s, end-point line
     - 0.0024
     - 0.0024
     - 0.0058
     - LSB
     - 0.5 max
     - top, transistors
   * - Power
     - tt only, VDDA and VDDD, converting the code sequence at 100 MS/s
     -
     - 7.68
     -
     - mW
     - 9 max
     - top, transistors
   * - DNL, largest magnitude
     - 10 seeds a corner
     - 0.051
     - 0.055 to 0.106
     - 0.116
     - LSB
     - 0.6 max
     - linearity, extracted
   * - INL, largest magnitude
     - 10 seeds a corner, end-point line
     - 0.069
     - 0.073 to 0.203
     - 0.206
     - LSB
     - 1.0 max (stretch 0.5)
     - linearity, extracted
   * - Settling time to 0.5 LSB
     - Code 0 to 255, slow_cold only
     -
     -
     - 5.96
     - ns
     - 8 max
     - dynamic, extracted
   * - Glitch area
     - Code 127 to 128, tt only
     -
     - 1.53
     -
     - pV·s
     - 10 max
     - dynamic, extracted
   * - Excursion with the code held
     - Codes 0 and 255, tt and slow_cold
     - 0.015
     - 0.020
     - 0.020
     - LSB
     - 0.1 max, project row
     - dynamic, extracted
   * - CLK edge to switch gate
     - tt and slow_cold
     -
     - 1.97
     - 2.41
     - ns
     - 2.0 max, budget
     - dynamic, extracted
   * - Output capacitance of the IP
     - tt, OUTP and OUTN, 2 pF load not included
     -
     - 146, 206
     -
     - fF
     - 500 max, budget
     - dynamic, extracted
   * - Comparator offset
     - 10 seeds a corner, input networks and kickback included
     - -1.15
     - -0.80 to 1.70
     - 2.17
     - mV
     - -4 to 4
     - comp_offset, schematic
   * - Trim code accuracy
     - All 32 codes against (48 + c)/64 of code 16
     - 0.17
     - 0.21
     - 0.26
     - %
     - 1 max, project row
     - bias_trim, extracted
   * - Start-up time
     - Supplies and IREF ramping from 0 V in 100 ns, to 0.1 %
     - 626
     - 626
     - 702
     - ns
     - 900 max, project row
     - startup, extracted
   * - Trim step settling
     - Calibration steps, to 0.1 %
     - 141
     - 170
     - 216
     - ns
     - 250 max, project row
     - startup, extracted
   * - Sleep current
     - VDDA and VDDD after 2 us of sleep, CLK and D still, IREF not counted
     - 0.013
     - 0.026
     - 2.66
     - uA
     - 1 max at tt, project row
     - sleep, extracted
   * - Wake time
     - From SLEEP falling to the full scale within 0.1 %, no new calibration
     - 499
     - 516
     - 581
     - ns
     - 1000 max, project row
     - sleep, extracted

   * - SFDR
     - 409/4096 x 100 MHz, 4096 samples, 5 seeds
     - 64.13
     - 64.79 to 69.26
     - 69.26
     - dBc
     - 48 min (stretch 56)
     - model
   * - SFDR, transistor level
     - 13 cycles in 128 samples (10.16 MHz), record floor 65.0 dBc, tt only
     -
     - 65.08
     -
     - dBc
     - reported
     - tone, extracted
   * - Tone agreement
     - Model against transistors on the same record and run, tt only
     -
     - 0.13
     -
     - dB
     - 3 max, project row
     - tone, model against extracted
   * - Model agreement
     - Largest abs INL(model) - INL(transistors), same seed, 5 seeds
     - 0.0000004
     - 0.000003
     - 0.001
     - LSB
     - 0.15 max
     - model against extracted
   * - Full-scale error, calibration replayed
     - Worse side, each seed's offset, cells and loads, 5 seeds
     - -1.09
     -
     - +0.28
     - %
     - ±3, project row
     - model
   * - I/Q gain ratio, sigma
     - Two instances on one VREF, every pair of seeds, separate run (below)
     - 0.54
     - 0.69
     - 1.06
     - %
     - reported
     - model
   * - Image rejection, gain only
     - No phase error, at 3 sigma of the I/Q gain ratio, separate run
     - 36.0
     - 39.7
     - 41.9
     - dB
     - reported
     - model
   * - Image rejection, worst pair
     - No phase error, pair of seeds with the largest gain ratio, separate run
     - 41.5
     - 41.6
     - 46.2
     - dB
     - reported
     - model
   * - Load match
     - abs R(OUTP)/R(OUTN) - 1, 5 seeds at tt
     - 0.042
     -
     - 0.147
     - %
     - 0.3 max, project row
     - model
   * - Load match as drawn
     - abs R(OUTP)/R(OUTN) - 1, no mismatch, tt
     - 0.00003
     -
     -
     - %
     - 0.3 max, project row
     - load_iv, extracted
   * - Output noise
     - Code 128, 10 kHz to 50 MHz, estimate from .noise
     - 22.6
     - 23.4
     - 24.6
     - uV rms
     - reported
     - model
   * - Logic reset
     - Outputs unknown after reset from an unknown start
     -
     - 0
     -
     - outputs
     - 0 max
     - cal_reset, RTL in Icarus
   * - Logic routing
     - Violations after routing, stock OpenROAD flow
     -
     - 0
     -
     - violations
     - 0 max
     - cal_flow
   * - Logic setup slack
     - Slow and fast Liberty corners, 5 % derate
     - 6.974
     -
     -
     - ns
     - 0 min
     - cal_flow
   * - Logic hold slack
     - Slow and fast Liberty corners, 5 % derate
     - 0.113
     -
     -
     - ns
     - 0 min
     - cal_flow

The same CI run passed the self-checking bench of the calibration logic (192 cases, the SLEEP
cases among them, RTL in Icarus), and the seven planted faults of its four sign-off
configurations were caught. The crossings and the whole-circuit runs with other passives below
were made before the latch row and the loads were drawn and before the sleep mode. Outside
CI, the shortest bench of each block was run once at the crossings of the ranges, on schematic
netlists (the record "The crossings of the specification's ranges"). The worst figures there
are a settling time of 5.60 ns, a CLK to switch gate delay of 2.30 ns and a start-up time of
831 ns, all slow and hot. With typical devices, the whole circuit gave +0.64 % after
calibration with bcs passives at -40 C and -0.55 % with wcs passives at 125 C.

The three I/Q rows do not come from the CI run. They come from the model bench run outside CI on
commit 963947e, with 10 seeds at tt and 5 at slow_cold and fast_hot (the record "I/Q gain match
of two calibrated instances"). With 5 seeds, the sigma at those two corners is a rough estimate.

6. Definitions
==============

Each figure is defined below as its bench measures it. Voltages are differential
(OUTP - OUTN) unless a definition says otherwise.

LSB, end-point line
   The LSB is (V255 - V0)/255, where V0 and V255 are the settled outputs at codes 0 and 255.
   The end-point line runs through V0 and V255.

INL
   The linearity bench sets the bias to trim code 16 and drives each switch gate to 0 V or
   VDDA through the output resistance of the latch driver (2 kohm/k for a cell of weight k). It
   sweeps the code as a DC operating point in quarter codes and keeps the 256 whole codes. With v[k] the
   output at code k, INL[k] = (v[k] - (v[0] + k LSB)) / LSB. The figure is the largest
   magnitude over the 256 codes.

DNL
   From the same sweep, DNL[k] = (v[k] - v[k-1]) / LSB - 1 for k = 1 to 255. The figure is the
   largest magnitude.

Settling time
   The dynamic bench steps D from code 0 to code 255 at 100 MS/s, with the trim code held at
   16, the isolated comparator on OUTP and its dummy on OUTN and 2 pF on each output. The
   reference edge is the rising CLK edge that samples 255, taken where the CLK pin crosses the
   middle of its swing. Code 255 is held for three periods. The final value is the time
   average of the output over the last 1 ns of the third, just before the code changes, and the
   LSB comes from that average and the one over the last 1 ns before the reference edge. The
   settling time runs from the CLK edge to the last exit of the output from the final value
   +- 0.5 LSB within the three periods, interpolated between time points. The measurement fails
   if the output is still outside the band at the end of the hold, or if any of the three
   periods ends more than 2 LSB away from code 255. The bench also prints the change of the
   settled level from the end of the first period to the end of the third (``settle_tail_lsb``),
   which shows a tail that outlasts one period.

Glitch area
   The dynamic bench steps the code from 127 to 128. The old and new values are the averages over
   the last 1 ns before the sampling edge and before the next edge. The window is one CLK period
   from the sampling edge. The ideal output steps from the old to the new value at the first
   time the output crosses their midpoint, and the glitch area is the integral of the magnitude
   of the output minus the ideal output over the window. The measurement fails unless the step
   is within 0.5 LSB of one LSB.

Excursion with the code held
   For the periods that hold code 0 and code 255 with D still, the largest magnitude of the
   output minus its time average over the period, in LSB.

Full-scale error
   The ``top`` bench runs reset, calibration and the code sequence 0, 255, 0, 1, 2, 4, 8, 16, 32,
   64, 128, 127, 128, 255. The error of each side is its voltage against 250 mV, (V/250 mV - 1)
   x 100 %, for OUTP at the last code 255 and for OUTN at the first code 0, each averaged over
   1 ns ending 0.5 ns before the next sampling edge. The figure is the error of the worse side,
   with its sign. The error before calibration is OUTP at trim code 16, averaged over the
   10 ns before the first comparison. The full-scale current is the current into the OUTP load at code 255.

Settled code error
   Each code of the same sequence is averaged over 1 ns ending 0.5 ns before the next sampling
   edge and compared with the end-point line through the first code 0 and the last code 255. The
   figure is the largest magnitude in LSB.

Calibration time
   The number of whole CALCLK periods from the first rising CALCLK edge after RST_N rises to the
   rise of CAL_DONE, both taken at VDDD/2.

Power
   The average of VDDA x I(VDDA) + VDDD x I(VDDD) over the 14 periods of the code sequence. The
   IREF and VREF sources are fed apart and are not included.
   Power rises with the number of cells that switch in a period. Codes alternating between 0
   and 255 every period draw more than the specification's 9 mW at tt.

Comparator offset
   The comparator runs with its level shifters and real input networks, clocked at 10 MHz. OUTP
   is driven through 250 ohm rppd with 2 pF, as the array presents it, OUTN alike at 250 mV and
   VREF at 250 mV. Each trial is one transient from reset with OUTP held at one level and three
   comparisons, with CMP read 1 ns before the comparator clock falls on the third, where the
   calibration samples it, so the kickback of each comparison is inside the trial. After end trials at VREF - 5 mV and VREF + 5 mV, eight halvings find the trip
   point to 0.04 mV. The offset is the trip point minus VREF, with its sign.

Start-up time and trim step settling
   The ``startup`` bench ramps VDDA, VDDD and IREF from 0 V in 100 ns with the array at
   all-ones, then steps the trim code (16 to 24, 24 to 16, 16 to 8 and the half step). Each
   figure is the time until the full-scale current stays within 0.1 % of its operating point.

Sleep current and wake time
   The ``sleep`` bench holds the bias, decoder, clock tree, latch row, array, comparator and
   loads at trim code 16 with the comparator isolated, CLK stopped and the clock gate closed,
   as the logic leaves them in sleep, and FORCE_FS high, so that every cell is on OUTP as with
   a held code 255. SLEEP rises 20 ns into the run and falls 2 us later. The sleep current is
   the sum of the VDDA and VDDD currents over the last 100 ns of the sleep, without IREF's
   10 uA. The wake time runs from SLEEP's fall to the last exit of OUTP from a band of 0.1 %
   about its value at the operating point before the sleep.

SFDR
   SFDR is the ratio of the fundamental to the largest other spectral component from DC
   (excluded) to 50 MHz, in dBc, of the differential output for a coherent tone of 409/4096 x 100 MHz (about
   9.985 MHz) over a record of 4096 samples at 100 MS/s. The tone is coherent (409 whole cycles
   in the record), so no window is applied.

Model agreement
   The model bench sweeps the 256 codes of the extracted array with its bias and loads (the
   ``linearity`` set-up), then characterises in the same run each cell alone on OUTP and on
   OUTN at two output levels (its current i0 and output conductance g), the loads' I-V and the
   full-scale current of each trim leg. The model solves V = R(sum of i0 - g V) for each output
   at each code. The figure is the largest difference of the two INL curves, both against their
   own end-point lines.

SFDR of the model
   The model gives the continuous differential output over one record of the 409/4096 tone at
   each corner and seed. Each sample's change of the static level is shared among the cells
   that switch, in proportion to their signed weights. Each share steps at its cell's own delay
   and carries its cell's own error area, both taken at the cell's output level from a
   switching run of the same corner and seed (``model/switching.sp``): the clock tree, the 19
   latches and their drivers into the extracted array, with one cell switching at a clock edge.
   Each binary cell is switched on and off, and the first and last unary cells at their own
   output levels. The delay is from the CLK edge to the output's crossing of the midpoint
   of the step, and the area is the signed error against the step delayed to that crossing.
   The unary cells share one layout and driver, and their delays and areas differ with their
   place in the row and the array rather than with the output level, so every unary cell takes
   the mean delay and area of the two measured and its own step height at its output level. A step h and an area A at time t add
   exp(-j omega t) (h / (j omega) + A) / (N T) to the spectral bin at omega.

SFDR at transistor level
   The ``tone`` bench drives the whole signal path (decoder, clock tree, latches, extracted
   array, bias, isolated comparator, loads with 2 pF each) at trim code 16 with a record of 13
   cycles in 128 samples (10.16 MHz), amplitude 125.25 codes about 127.375, after 8 warm-up
   samples that repeat the record's end. The spectrum is that of the continuous differential
   output over exactly one record, from the CLK edge of the record's first sample, resampled at
   64 points a sample, in bins 1 to 64 (DC excluded, up to 50 MHz), with no window. SFDR, H2
   and H3 are given in dBc beside the same analysis of the ideal codes held one period each,
   the record's quantisation floor (SFDR 65.0 dBc). The record's amplitude, offset and phase
   were chosen for the highest floor that ideal 8-bit codes give on 128 samples.

Tone agreement
   The tone bench's run ends with the model's switching sequence, and the model predicts the
   record from those events, with its static levels built from the same events. The figure is
   the largest difference between the model and the transistors of SFDR, and of H2 and H3 where
   either of the two stands above the record's floor.

Calibration replay
   The model repeats the search of the calibration logic (five bits from code 16, then the half
   step) on the model's OUTP at all ones, with the comparator tripping at VREF plus that seed's
   offset from the comparator bench run in the same model bench. The figure is the worse side's
   full-scale error at the final code.

I/Q gain ratio and image rejection
   Two instances calibrated against one VREF form an I/Q pair, and every pair of distinct seeds
   at one corner is taken as one such pair. The gain g of a seed is its differential full scale
   after the calibration replay, (V255 - V0) / (2 x 250 mV), from the model's transfer at the
   final trim code. The gain error of a pair is epsilon = g_high / g_low - 1. The sigma of the
   ratio is sqrt(2) times the sample standard deviation of the seeds' gains over their mean.
   With no phase error between I and Q, the image rejection is

   IRR = 20 log10(2 / abs(epsilon))

   taken at epsilon = 3 sigma of the ratio and at the worst pair.

7. Typical performance curves
=============================

Figure 1 shows INL and DNL against code for the 10 mismatch seeds at tt.

.. figure:: img/linearity_tt.png
   :width: 600

   Figure 1. INL and DNL at tt, 10 seeds, with the limits dotted. Extracted array and loads with
   the bias as schematic, from the ``linearity`` runs of the CI of a0215c1. Drawn by
   ``python3 -m rhoda.plot_linearity`` from those run folders.

Figure 2 shows the full-scale step at slow_cold that sets the settling time.

.. figure:: img/settling_slow_cold.png
   :width: 600

   Figure 2. Code 0 to 255 at slow_cold, with the trim code held at 16 (so one LSB is
   2.13 mV), and the error against the final value with the 0.5 LSB band. Extracted array, latch
   row and loads, other blocks as schematics, from the ``dynamic`` run at slow_cold of the CI of
   a0215c1. The run gave 5.96 ns. Drawn by
   ``python3 -m rhoda.plot_dynamic``.

Figure 3 shows the whole circuit through reset, calibration and the code sequence at tt.

.. figure:: img/top_tt.png
   :width: 600

   Figure 3. OUTP and OUTN, the trim code and CAL_DONE through calibration, then the
   differential output of the code sequence at 100 MS/s. Transistors, whole circuit (extracted
   array, latch row and loads, other blocks as schematics, the calibration logic as synthesised
   cells), from the ``top`` run at tt of the CI of a0215c1. Drawn by ``python3 -m rhoda.plot_top``.

Figure 4 shows the drawn current-cell array.

.. figure:: img/layout.png
   :width: 480

   Figure 4. The array of 16 x 16 unit tiles in a ring of dummies, the Metal2 trunks below it and
   the cascode and switch row along the output buses. Drawn by ``python3 -m rhoda.plot_layout``
   from ``make layout`` on commit 9f2de3a. The drawing is DRC clean and LVS matched in
   ``signoff run signoff/rhoda_array.toml`` on that commit.

Figure 5 shows the model's spectrum of the 4096-sample test tone and Figure 6 its INL against
the transistors on the same seed.

.. figure:: img/spectrum_tt.png
   :width: 600

   Figure 5. Model spectrum at tt, seed 1, over 4096 samples. The largest spurs are the
   record's quantisation (69.2 dBc for ideal codes), and the harmonics from mismatch and
   switching lie below them. From the ``model`` run at tt, seed 1, of the CI of a0215c1, drawn by
   ``make model-plots``.

.. figure:: img/model_inl_tt.png
   :width: 600

   Figure 6. INL of the model and of the transistor sweep (extracted blocks) in the same run, tt,
   seed 1. Same run and drawing as Figure 5.

Figure 7 shows the tone bench's record at tt: the circuit, the model's prediction from the
same run and the ideal codes.

.. figure:: img/tone_tt.png
   :width: 600

   Figure 7. Spectrum of the continuous differential output over one record of 13 cycles in
   128 samples at tt, in dBc. Transistors with the extracted array, latch row and loads and the
   other blocks as schematics, the model from the same run's switching events, and the ideal
   codes (the record's floor). From the ``tone`` run of the CI of 1603fe3 (SFDR 65.08 dBc,
   model 65.22 dBc), drawn by ``python3 -m rhoda.plot_tone``. The slow_cold and fast_hot runs are
   in the record "Tone at transistor level at the three corners".

Figure 8 shows the three drawn blocks placed together.

.. figure:: img/layout_blocks.png
   :width: 520

   Figure 8. The array with the latch row under its switch row, SP and SN meeting at the
   array's lower edge, and the loads beside them (placed at x = 285 um, y = -120 um for the
   figure). In the loads, eight rppd segments (SalBlock) lie between two dummies, OUTP's string
   runs on the Metal3 tracks above the row and OUTN's below it, and VSS returns through the
   Metal4 strap at the centre. Drawn by ``python3 -m rhoda.plot_layout --gds
   build/layout/rhoda_array.gds --gds build/layout/rhoda_latches.gds --gds
   build/layout/rhoda_load.gds@285,-120`` from ``make layout`` on commit 1603fe3.

Figure 9 shows the whole circuit through calibration, conversion, a sleep of 2 us and the
wake.

.. figure:: img/sleep_run.png
   :width: 600

   Figure 9. SLEEP, CAL_DONE and CKEN, the outputs and both supply currents at tt: calibration,
   a ramp at 100 MS/s, 2 us of sleep with CLK and D held (CALCLK running) and the ramp again
   after the wake, with the trim code held at 16. Transistors, with the array, the latch row
   and the loads extracted and the other blocks as schematics. From ``make record-sleep`` on
   commit 215d72b (the record "Calibration, conversion, sleep and wake"), drawn by
   ``python3 -m rhoda.plot_sleep``.

8. Application notes
====================

8.1 Power-up and reset
----------------------

VDDA, VDDD and IREF must be valid, and CALCLK running, before RST_N is released. The calibration
waits 14 CALCLK cycles (1.4 us) for the bias and array to start, and the first comparison fires
1.85 us after the first CALCLK edge. Bias and array start within 0.9 us at the sign-off corners
and at the crossings of the ranges. With supplies and IREF ramping from 0 V in 100 ns and
RST_N released at the end of the ramp, the output was settled 0.674 us after the start at
slow_cold, and calibration ended at code 11 with +0.24 %. With IREF 1 us late it was settled at
1.467 us and ended alike (the record "Calibration from ramping supplies"). An IREF later than
about 1.5 us would still be settling at the first comparison, and that case was not run.

CLK is not needed while calibrating. The output stays at full scale from the reset until two CLK
cycles after CAL_DONE has crossed into the CLK domain, so it carries no data for about 3.7 us
after reset release. A low pulse on RST_N recalibrates at any time. With CLK stopped high, all
cells were back on OUTP 10 ns after RST_N fell, and the second calibration ended at cycle 36 with
the code of the first (the record "Calibration with CLK parked high").

8.2 Gain drift over temperature
-------------------------------

The calibration trims the full scale at the die temperature at reset release. Afterwards the
full scale follows the rppd loads, which rise 2.1 % from -40 C to 125 C (extracted loads at
tt), less a small fall of the cell current. The drift was measured at tt by calibrating the
whole circuit at one end of the range and measuring the full scale at that trim code at the
other end (design review R12, the record "Calibration at one temperature end, conversion at the
other"). The results are listed below. They were recorded with the earlier loads of one rppd
device each, which rose 2.8 % over the same range, and have not been rerun with the segmented
loads, whose contact heads (negative temperature coefficient) make 5 % of each load.

.. list-table:: Full-scale drift after calibration (tt, transistors, schematic)
   :header-rows: 1
   :widths: 20 15 25 25 15

   * - Calibrated at
     - Trim code
     - Error at that temperature
     - Error at the other end
     - Drift
   * - -40 C
     - 16
     - -0.68 %
     - +1.55 % at 125 C
     - +2.22 %
   * - 125 C
     - 15
     - -0.03 %
     - -2.22 % at -40 C
     - -2.19 %

Both directions stay inside 3 % at tt, with 0.8 % left for process, supply and mismatch, which
these runs do not include. A recalibration by RST_N is recommended when the die temperature has
moved by more than about 50 C (about 0.7 % of drift) since the last calibration.

8.3 Voltage stress at 3.6 V
---------------------------

The specification allows VDDA up to 3.6 V, while the kit rates sg13_hv devices at 3.3 V. Its
safe-operating-area checks warn above 3.0 V between gate and source, gate and drain, gate and
bulk or drain and source, and above 1.6 V from drain or source to bulk. This conflict is not
mended. At fast_hot (VDDA 3.6 V, 125 C) all blocks on VDDA report warnings (design review R9,
the record "Device stress at fast_hot"). The counts of devices that report each quantity are
listed below. Only evaluations inside a transient were counted, and the whole circuit was not
run with the checks on.

.. list-table:: Devices over the kit's checks at fast_hot (schematic)
   :header-rows: 1
   :widths: 34 10 8 8 8 8 8 8

   * - Block
     - Devices
     - Vgs
     - Vgd
     - Vgb
     - Vds
     - Vdb
     - Vsb
   * - 19 level-shifting latches
     - 684
     - 361
     - 608
     - 418
     - 228
     - 323
     - 76
   * - Clock gate, shifter and tree
     - 69
     - 34
     - 69
     - 34
     - 35
     - 35
     - 0
   * - Array
     - 76
     - 0
     - 19
     - 19
     - 0
     - 76
     - 38
   * - Bias
     - 58
     - 10
     - 26
     - 19
     - 15
     - 47
     - 14
   * - Comparator, isolated
     - 54
     - 29
     - 51
     - 31
     - 22
     - 25
     - 2
   * - Comparator, deciding
     - 58
     - 34
     - 52
     - 37
     - 27
     - 34
     - 5

The latches, switch drivers, clock tree, trim shifters and the logic of the comparator swing the
full VDDA, so their gates see up to 3.6 V, and the switch gates of the array (SP, SN) do the
same. Nearly all hv devices whose drain or source sits far from the well report drain or source
to bulk above 1.6 V, which would also happen at 3.0 V (not run). The current sources M1 and
compensation diodes M6 of the array report nothing. Switch gates that swing only as far as needed to turn a
switch off would relieve part of this stress, and they have not been made. Operation above 3.3 V
is outside the kit's rating, and the lifetime of the devices there has not been assessed.
