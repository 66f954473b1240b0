======================
RHODA block interfaces
======================

The IP is split into one leaf block a file in ``ip/``. ``rhoda_core`` (everything but the
loads) and ``rhoda_top`` (the core with its loads) are the upper levels, and the pins of
``rhoda_top`` are listed in the RHODA datasheet, section 3. Cell index i of the latches
and the array is 0 to 3 for the binary cells of weight 1, 2, 4 and 8 LSB (bits D0 to D3) and 4
to 18 for the 15 unary cells of 16 LSB (thermometer outputs T1 to T15 of D[7:4]).

1. Leaf blocks
==============

Each leaf block's subcircuit line is given with a note on the ports that are not obvious.

``rhoda_cal CALCLK RST_N SLEEP CMP CLK TRIM0 .. TRIM4 TRIM_H CKC CAL_DONE CKEN FORCE_FS VDDD VSS``
   Synthesised from ``rtl/rhoda_cal.sv``. CKC clocks the comparator (high = evaluate).
   CKEN opens the clock gate and FORCE_FS holds every cell on OUTP; both are in the CLK domain.
   SLEEP is asynchronous to both clocks. After CAL_DONE it leaves TRIM, TRIM_H, CAL_DONE and
   FORCE_FS as they are, and CKEN falls at the second CLK edge after SLEEP rises and rises
   again at the second CLK edge after it falls, so the latches show their held code at wake.
   With CLK stopped, CKEN does not move. Before CAL_DONE, a SLEEP of any length restarts the
   calibration, and CAL_DONE rises at CALCLK edge 36 counted from the first edge that finds
   SLEEP low, as it does from the release of RST_N.

``rhoda_bias IREF TRIM0 .. TRIM4 TRIM_H SLEEP VB2 VB1 VCAS VBPC VDDA VDDD VSS``
   Trim code c sets the full scale to (48 + c)/64 of nominal, code 16 being 1.0 mA; TRIM_H adds
   half a step. VBPC is the gate of a 10 uA diode PMOS W=4u L=1u for the comparator's tail.
   SLEEP high (VDDD level) stops every mirror and holds VB1 at VSS and VPU, VCAS at VDDA, so
   the array's cascodes are off. IREF then flows through the input diode to VSS.

``rhoda_decoder D0 .. D7 T0 .. T18 TB0 .. TB18 VDDD VSS``
   Ti = 1 steers cell i to OUTP, and TBi is its complement. All 19 outputs pass six gates. Each
   output drives one latch input (an sg13_hv_nmos gate of W=3u L=0.45u, about 7 fF) and a
   wire of about 40 um of Metal2 (5 fF), the load for its timing budget in the RHODA
   datasheet, section 2.2.

``rhoda_clkls CLK CKEN FORCE CKR FRC FRCB VDDA VDDD VSS``
   CLK passes the kit's clock gate (enable CKEN), a level shifter and the root buffer onto
   CKR, the clock trunk of the latch row. FORCE is shifted to VDDA as FRC and FRCB.

``rhoda_latches CKR FRC FRCB T0 .. T18 TB0 .. TB18 SP0 .. SP18 SN0 .. SN18 VDDA VSS``
   The row of 19 latches and switch drivers in the array's column order, with the clock tree's
   five branches and their leaves (one leaf per latch). Latch i samples Ti at the rising edge
   of its leaf. SPi low steers cell i to OUTP, SNi low to OUTN. FRC high steers every cell to
   OUTP whatever the flip-flops hold. The unit latch is ``rhoda_lsl`` in the same file, with
   parameter k, the cell's weight.

``rhoda_array SP0 .. SP18 SN0 .. SN18 VB2 VB1 VCAS OUTP OUTN VDDA VSS``
   VB2 feeds the sources of the compensation diodes, VB1 the gates of the Ib sinks and VCAS
   the cascodes.

``rhoda_comp OUTP OUTN VREF CKC DONE SLEEP VBPC CMP VDDA VDDD VSS``
   CMP = 1 when OUTP > VREF at the last evaluation, held until the next one. DONE high opens
   the isolation switch on OUTP and its dummy on OUTN. SLEEP high pulls VBPC to VDDA, so the
   tail is off whatever CKC does.

``rhoda_load OUTP OUTN VSS``
   Two loads of 250 ohm to VSS, each a string of four rppd segments drawn interleaved with
   the other's. VSS is the one return point at the centre of the drawing.
