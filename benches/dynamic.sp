* rhoda dynamic bench
*==============================================================================
* dynamic.sp   Full-scale settling, held-code excursion, major-carry glitch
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

* KLU in place of the default sparse solver. At slow_cold the default solver spent 70 % of the
* run factoring the matrix and the run took ten times as long as at tt.
.options klu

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

*---- clock and data, 200 ps edges through 50 ohm -----------------------------
* CLK rises at 2.5 + 10 n ns. D changes on falling edges, so the latches sample code 0 at edges
* 0 .. 2, 255 at edges 3 .. 5, 127 at edge 6 and 128 from edge 7. D stays still through the
* periods after edges 1 and 4, which hold 0 and 255.
vclk clks 0 pulse(0 {vddd} 2.4n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
vdl  dls 0 pwl(0 0 27.4n 0 27.6n {vddd} 67.4n {vddd} 67.6n 0)
vdh  dhs 0 pwl(0 0 27.4n 0 27.6n {vddd} 57.4n {vddd} 57.6n 0 67.4n 0 67.6n {vddd})
rd0  dls d0 50
rd1  dls d1 50
rd2  dls d2 50
rd3  dls d3 50
rd4  dls d4 50
rd5  dls d5 50
rd6  dls d6 50
rd7  dhs d7 50

*---- circuit -----------------------------------------------------------------
xbias iref trim0 trim1 trim2 trim3 trim4 trimh 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias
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
xcmp outp outn vref ckc done 0 vbpc cmp vdda vddd 0 rhoda_comp
ccmp cmp 0 10f
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p

*---- output capacitance probes, ac only --------------------------------------
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac 0

.control
set num_threads=1
save vdda vddd outp outn clk sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18
* The print step also caps ngspice's time step. At 0.1 ns the step control follows the edges;
* a 20 ps cap took 60 % more time points and moved no figure by more than 0.04 ns or 2 %.
tran 0.1n 84n
let vdiff = v(outp) - v(outn)
wrdata dynamic.txt vdiff v(clk)

*---- switch-gate edges of the 0 to 255 step ----------------------------------
let hv = vecmax(v(vdda)) / 2
let hvd = vecmax(v(vddd)) / 2
meas tran t_edge when v(clk)=$&hvd rise=4
meas tran tp0 when v(sp0)=$&hv fall=1 from=32n to=42n
meas tran tp1 when v(sp1)=$&hv fall=1 from=32n to=42n
meas tran tp2 when v(sp2)=$&hv fall=1 from=32n to=42n
meas tran tp3 when v(sp3)=$&hv fall=1 from=32n to=42n
meas tran tp4 when v(sp4)=$&hv fall=1 from=32n to=42n
meas tran tp5 when v(sp5)=$&hv fall=1 from=32n to=42n
meas tran tp6 when v(sp6)=$&hv fall=1 from=32n to=42n
meas tran tp7 when v(sp7)=$&hv fall=1 from=32n to=42n
meas tran tp8 when v(sp8)=$&hv fall=1 from=32n to=42n
meas tran tp9 when v(sp9)=$&hv fall=1 from=32n to=42n
meas tran tp10 when v(sp10)=$&hv fall=1 from=32n to=42n
meas tran tp11 when v(sp11)=$&hv fall=1 from=32n to=42n
meas tran tp12 when v(sp12)=$&hv fall=1 from=32n to=42n
meas tran tp13 when v(sp13)=$&hv fall=1 from=32n to=42n
meas tran tp14 when v(sp14)=$&hv fall=1 from=32n to=42n
meas tran tp15 when v(sp15)=$&hv fall=1 from=32n to=42n
meas tran tp16 when v(sp16)=$&hv fall=1 from=32n to=42n
meas tran tp17 when v(sp17)=$&hv fall=1 from=32n to=42n
meas tran tp18 when v(sp18)=$&hv fall=1 from=32n to=42n
meas tran tn0 when v(sn0)=$&hv rise=1 from=32n to=42n
meas tran tn1 when v(sn1)=$&hv rise=1 from=32n to=42n
meas tran tn2 when v(sn2)=$&hv rise=1 from=32n to=42n
meas tran tn3 when v(sn3)=$&hv rise=1 from=32n to=42n
meas tran tn4 when v(sn4)=$&hv rise=1 from=32n to=42n
meas tran tn5 when v(sn5)=$&hv rise=1 from=32n to=42n
meas tran tn6 when v(sn6)=$&hv rise=1 from=32n to=42n
meas tran tn7 when v(sn7)=$&hv rise=1 from=32n to=42n
meas tran tn8 when v(sn8)=$&hv rise=1 from=32n to=42n
meas tran tn9 when v(sn9)=$&hv rise=1 from=32n to=42n
meas tran tn10 when v(sn10)=$&hv rise=1 from=32n to=42n
meas tran tn11 when v(sn11)=$&hv rise=1 from=32n to=42n
meas tran tn12 when v(sn12)=$&hv rise=1 from=32n to=42n
meas tran tn13 when v(sn13)=$&hv rise=1 from=32n to=42n
meas tran tn14 when v(sn14)=$&hv rise=1 from=32n to=42n
meas tran tn15 when v(sn15)=$&hv rise=1 from=32n to=42n
meas tran tn16 when v(sn16)=$&hv rise=1 from=32n to=42n
meas tran tn17 when v(sn17)=$&hv rise=1 from=32n to=42n
meas tran tn18 when v(sn18)=$&hv rise=1 from=32n to=42n
compose tgp values tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18
compose tgn values tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18
let gate_skew_sp_ps = (vecmax(tgp) - vecmin(tgp)) * 1e12
let gate_skew_sn_ps = (vecmax(tgn) - vecmin(tgn)) * 1e12
compose gskew values gate_skew_sp_ps gate_skew_sn_ps
let gate_skew_ps = vecmax(gskew)
let gate_cross_ps = (mean(tgn) - mean(tgp)) * 1e12
compose tga values tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18
let clk_to_gate_ns = (vecmax(tga) - t_edge) * 1e9
echo "gate_skew_sp_ps = $&gate_skew_sp_ps"
echo "gate_skew_sn_ps = $&gate_skew_sn_ps"
echo "gate_skew_ps = $&gate_skew_ps"
echo "gate_cross_ps = $&gate_cross_ps"
echo "clk_to_gate_ns = $&clk_to_gate_ns"

*---- output capacitance, 2 pF bench load included ----------------------------
ac lin 1 10meg 10meg
let cout_p_pf = imag(1 / v(outp)) / (2 * pi * 10e6) * 1e12
let cout_ip_p_pf = cout_p_pf - 2
echo "cout_p_pf = $&cout_p_pf"
echo "cout_ip_p_pf = $&cout_ip_p_pf"
alter iacp ac = 0
alter iacn ac = 1
ac lin 1 10meg 10meg
let cout_n_pf = imag(1 / v(outn)) / (2 * pi * 10e6) * 1e12
let cout_ip_n_pf = cout_n_pf - 2
echo "cout_n_pf = $&cout_n_pf"
echo "cout_ip_n_pf = $&cout_ip_n_pf"
.endc
.end
