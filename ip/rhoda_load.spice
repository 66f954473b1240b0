* rhoda_load: the two output loads of RHODA.
*
* Function: one kit rppd resistor of 250 ohm from each output to VSS. At full scale
*   (1.0 mA into one side) the output reaches 250 mV. The outputs' 2 pF loads are outside.
*
* Ports (in this order, as docs/interfaces.md lists them):
*   OUTP  in/out analog  positive output, 0 .. 0.25 V
*   OUTN  in/out analog  negative output, 0 .. 0.25 V
*   VSS   ground (also the resistors' substrate terminal)
*
* Budget (RHODA plan, block table, rhoda_load row; design review R2): 3 sigma match <= 0.3 %.
*
* Sizes and reasons: rppd is 260 ohm/sq typical (234 bcs, 286 wcs), tc1 = 170 ppm/K.
*   250 ohm in one square of about 22 x 22 um: R = rsh x l / (w + 0.006u) + 2 x 35 ohm um / w
*   (the kit's head resistance rzspec / w = 1.6 ohm per end) -> w = 22u, l = 20.89u gives
*   250.0 ohm at tt, 27 C (simulated). The large area (460 um^2) keeps the kit's rsh mismatch
*   (smm_rsh) far below the 0.3 % budget.
.subckt rhoda_load OUTP OUTN VSS
xrp OUTP VSS VSS rppd w=22u l=20.89u b=0 m=1
xrn OUTN VSS VSS rppd w=22u l=20.89u b=0 m=1
.ends rhoda_load
