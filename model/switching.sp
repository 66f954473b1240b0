* rhoda model switching characterisation
*==============================================================================
* switching.sp   Single cells switched through the latches and drivers
*==============================================================================
* model/bench.py replaces the include lines with the corner's header and netlist.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/rhoda_bias.spice
.include ../ip/rhoda_clkls.spice
.include ../ip/rhoda_latches.spice
.include ../ip/rhoda_array.spice
.include ../ip/rhoda_comp.spice
.include ../ip/rhoda_load.spice
.param vdd=3.3 vddd=1.2
* reltol 1e-3 halves the run against the sign-off's 1e-4. It moved no delay by more than 5 ps,
* a unary area by 1 % and a binary one by 6 % (tt, extracted array, first 18 events).
.options klu reltol=1e-3

*---- supplies ----------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

*---- references and static controls ------------------------------------------
* trim code 16, comparator isolated and idle, clock enabled
vrefsup refsup 0 {vdd}
iiref   refsup iref 10u
riref   refsup iref 100meg
ciref   iref 0 1p
vvref   vrefs 0 0.25
rvref   vrefs vref 50
vhigh   highs 0 {vddd}
rtrim4  highs trim4 50
rdone   highs done 50
rcken   highs cken 50
vlow    lows 0 0
rtrim0  lows trim0 50
rtrim1  lows trim1 50
rtrim2  lows trim2 50
rtrim3  lows trim3 50
rtrimh  lows trimh 50
rckc    lows ckc 50
rforce  lows force 50

*---- clock and latch inputs, 200 ps edges through 50 ohm ---------------------
* CLK rises at 2.5 + 10 n ns. Each latch input is set on the falling edge before the rising
* edge that samples it, as the decoder sets it. The section below is written by
* python3 -m model.switching --write-deck model/switching.sp.
vclk clks 0 pulse(0 {vddd} 2.4n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
*---- drive: generated, do not edit ----
vt0 t0s 0 pwl(
+ 0n 0 7.4n 0 7.6n {vddd} 47.4n {vddd} 47.6n 0
+ )
rt0 t0s t0 50
vtb0 tb0s 0 pwl(
+ 0n {vddd} 7.4n {vddd} 7.6n 0 47.4n 0 47.6n {vddd}
+ )
rtb0 tb0s tb0 50
vt1 t1s 0 pwl(
+ 0n 0 17.4n 0 17.6n {vddd} 57.4n {vddd} 57.6n 0
+ )
rt1 t1s t1 50
vtb1 tb1s 0 pwl(
+ 0n {vddd} 17.4n {vddd} 17.6n 0 57.4n 0 57.6n {vddd}
+ )
rtb1 tb1s tb1 50
vt2 t2s 0 pwl(
+ 0n 0 27.4n 0 27.6n {vddd} 67.4n {vddd} 67.6n 0
+ )
rt2 t2s t2 50
vtb2 tb2s 0 pwl(
+ 0n {vddd} 27.4n {vddd} 27.6n 0 67.4n 0 67.6n {vddd}
+ )
rtb2 tb2s tb2 50
vt3 t3s 0 pwl(
+ 0n 0 37.4n 0 37.6n {vddd} 77.4n {vddd} 77.6n 0
+ )
rt3 t3s t3 50
vtb3 tb3s 0 pwl(
+ 0n {vddd} 37.4n {vddd} 37.6n 0 77.4n 0 77.6n {vddd}
+ )
rtb3 tb3s tb3 50
vt4 t4s 0 pwl(
+ 0n 0 87.4n 0 87.6n {vddd} 97.4n {vddd} 97.6n 0 107.4n 0 107.6n {vddd}
+ )
rt4 t4s t4 50
vtb4 tb4s 0 pwl(
+ 0n {vddd} 87.4n {vddd} 87.6n 0 97.4n 0 97.6n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb4 tb4s tb4 50
vt5 t5s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt5 t5s t5 50
vtb5 tb5s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb5 tb5s tb5 50
vt6 t6s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt6 t6s t6 50
vtb6 tb6s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb6 tb6s tb6 50
vt7 t7s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt7 t7s t7 50
vtb7 tb7s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb7 tb7s tb7 50
vt8 t8s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt8 t8s t8 50
vtb8 tb8s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb8 tb8s tb8 50
vt9 t9s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt9 t9s t9 50
vtb9 tb9s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb9 tb9s tb9 50
vt10 t10s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt10 t10s t10 50
vtb10 tb10s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb10 tb10s tb10 50
vt11 t11s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt11 t11s t11 50
vtb11 tb11s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb11 tb11s tb11 50
vt12 t12s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt12 t12s t12 50
vtb12 tb12s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb12 tb12s tb12 50
vt13 t13s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt13 t13s t13 50
vtb13 tb13s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb13 tb13s tb13 50
vt14 t14s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt14 t14s t14 50
vtb14 tb14s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb14 tb14s tb14 50
vt15 t15s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt15 t15s t15 50
vtb15 tb15s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb15 tb15s tb15 50
vt16 t16s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt16 t16s t16 50
vtb16 tb16s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb16 tb16s tb16 50
vt17 t17s 0 pwl(
+ 0n 0 107.4n 0 107.6n {vddd}
+ )
rt17 t17s t17 50
vtb17 tb17s 0 pwl(
+ 0n {vddd} 107.4n {vddd} 107.6n 0
+ )
rtb17 tb17s tb17 50
vt18 t18s 0 pwl(
+ 0n 0 117.4n 0 117.6n {vddd} 127.4n {vddd} 127.6n 0
+ )
rt18 t18s t18 50
vtb18 tb18s 0 pwl(
+ 0n {vddd} 117.4n {vddd} 117.6n 0 127.4n 0 127.6n {vddd}
+ )
rtb18 tb18s tb18 50
*---- end of drive ----

*---- circuit -----------------------------------------------------------------
xbias iref trim0 trim1 trim2 trim3 trim4 trimh 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias
xclk clk cken force ckr frc frcb vdda vddd 0 rhoda_clkls
xlat ckr frc frcb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18
+ vdda 0 rhoda_latches
xarr sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 vb2 vb1 vcas outp outn vdda 0 rhoda_array
xcmp outp outn vref ckc done 0 vbpc cmp vdda vddd 0 rhoda_comp
ccmp cmp 0 10f
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p

.control
set num_threads=1
save outp outn clk
tran 0.1n 143n
let vdiff = v(outp) - v(outn)
wrdata switching.txt vdiff v(clk)
.endc
.end
