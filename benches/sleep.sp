* rhoda sleep bench
*==============================================================================
* sleep.sp   Sleep current and wake time
*==============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/rhoda_bias.spice
.include ../ip/rhoda_decoder.spice
.include ../ip/rhoda_clkls.spice
.include ../ip/rhoda_latches.spice
.include ../ip/rhoda_array.spice
.include ../ip/rhoda_comp.spice
.include ../ip/rhoda_load.spice
.param vdd=3.3 vddd=1.2
.options klu
.param tsleep=2u
.csparam tsleep={tsleep}

*---- supplies ----------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

*---- references and static controls ------------------------------------------
* Trim code 16, comparator isolated and idle, CLK stopped and the clock gate closed, as the
* logic leaves them in sleep. FORCE holds every cell on OUTP: the switch gates are those of a
* held code 255, and the operating point in sleep needs no latch state.
vrefsup refsup 0 {vdd}
iiref   refsup iref 10u
riref   refsup iref 100meg
ciref   iref 0 1p
vvref   vrefs 0 0.25
rvref   vrefs vref 50
vhigh   highs 0 {vddd}
rtrim4  highs trim4 50
rdone   highs done 50
rforce  highs force 50
vlow    lows 0 0
rtrim0  lows trim0 50
rtrim1  lows trim1 50
rtrim2  lows trim2 50
rtrim3  lows trim3 50
rtrimh  lows trimh 50
rckc    lows ckc 50
rcken   lows cken 50
rclk    lows clk 50
rd0     highs d0 50
rd1     highs d1 50
rd2     highs d2 50
rd3     highs d3 50
rd4     highs d4 50
rd5     highs d5 50
rd6     highs d6 50
rd7     highs d7 50

*---- SLEEP -------------------------------------------------------------------
* low for the awake operating point, then tsleep of sleep from 20 ns
vsleep sleeps 0 pwl(0 0 20n 0)
rsleep sleeps sleep 50

*---- circuit -----------------------------------------------------------------
xbias iref trim0 trim1 trim2 trim3 trim4 trimh sleep vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias
xdec d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 vddd 0 rhoda_decoder
xclk clk cken force ckr frc frcb vdda vddd 0 rhoda_clkls
xlat ckr frc frcb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18
+ vdda 0 rhoda_latches
xarr sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 vb2 vb1 vcas outp outn vdda 0 rhoda_array
xcmp outp outn vref ckc done sleep vbpc cmp vdda vddd 0 rhoda_comp
ccmp cmp 0 10f
* The comparator's SR latch holds a decision. Left free, the operating point finds its balanced
* state, which draws current through the latch and the down-shift until something upsets it.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p

.control
set num_threads=1

*---- awake -------------------------------------------------------------------
op
let vfs = v(outp)
let vdl = v(vddd)
set vfs = $&vfs

*---- sleep from 20 ns for tsleep, then wake ----------------------------------
let tw = 20.1n + tsleep
let tw1 = tw + 0.1n
let tm = tw - 100n
let tend = tw + 1.2u
alter @vsleep[pwl] = [ 0 0 20n 0 20.2n $&vdl $&tw $&vdl $&tw1 0 ]
save outp i(vdda) i(vddd) iref xbias.vn xbias.vnm xbias.vpu vb2 vcas vb1
tran 5n $&tend
let tw = 20.1n + tsleep
let tm = tw - 100n
meas tran iaa avg i(vdda) from=5n to=19n
meas tran ida avg i(vddd) from=5n to=19n
let awake_current_ua = -(iaa + ida) * 1e6
echo "awake_current_ua = $&awake_current_ua"
meas tran ia avg i(vdda) from=$&tm to=$&tw
meas tran id avg i(vddd) from=$&tm to=$&tw
let sleep_current_ua = -(ia + id) * 1e6
let sleep_vdda_ua = -ia * 1e6
let sleep_vddd_ua = -id * 1e6
echo "sleep_vdda_ua = $&sleep_vdda_ua"
echo "sleep_vddd_ua = $&sleep_vddd_ua"
echo "sleep_current_ua = $&sleep_current_ua"

* wake time: SLEEP's half swing to the last exit from the 0.1 % band about the awake full scale
let err = abs(v(outp) / $vfs - 1)
meas tran tlast when err=1e-3 cross=LAST
let wake_time_ns = (tlast - tw - 0.05n) * 1e9
echo "wake_time_ns = $&wake_time_ns"
let n = length(err)
let fs_after_pct = (v(outp)[n - 1] / $vfs - 1) * 100
echo "fs_after_pct = $&fs_after_pct"
wrdata sleep.txt v(outp) i(vdda) i(vddd) v(iref) v(xbias.vn) v(xbias.vnm) v(xbias.vpu) v(vb2) v(vcas) v(vb1)
.endc
.end
