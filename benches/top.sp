* rhoda top bench
*==============================================================================
* top.sp   Whole circuit: reset, calibration, codes at 100 MS/s
*==============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/rhoda_top.spice
.param vdd=3.3 vddd=1.2

* KLU and reltol 1e-3 cut the run time several times against the sign-off's own options, and
* every figure is read in a settled window far above abstol and vntol. Keep ngspice's own
* trtol: at 10 it let a trim flop of the logic flip without a clock edge at fast_hot. With the
* default abstol and vntol the run stopped on a time step too small at a trim step, and with
* 1e-10 and 1e-5 at slow_cold and fast_hot at node iref once CAL_DONE came from its own flop.
* rshunt keeps the matrix regular while the trim shifters' weak latches switch.
.options klu reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e12
* starting guess for the IREF pin, which lies at 1.5 .. 2.0 V over the corners; the operating
* point at slow_cold fails without it
.nodeset v(iref)=1.9

*---- supplies and references -------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* IREF from its own supply, so the power figure holds the IP's supplies alone
vrefsup refsup 0 {vdd}
iiref refsup iref 10u
riref refsup iref 100meg
ciref iref 0 1p
vvref vrefs 0 0.25
rvref vrefs vref 50

*---- clocks, reset and data, 50 ohm and 200 ps edges -------------------------
* RST_N rises at 150 ns, CALCLK edge 0 is at 200 ns, CAL_DONE follows edge 36 (3.8 us) and
* the cells are released 3 to 4 CLK cycles later. D changes on falling CLK edges: code j of
* the sequence from 3837.5 ns + 10 ns j.
* CLK starts at 3.5025 us, 4.5 cycles before the last comparison (CKC from 3.55 us), so that
* comparison and the release run with CLK toggling into the closed clock gate. A running CLK
* doubles the simulation time of the still circuit, and the calibration does not need it; the
* recorded clk_high run calibrates with CLK running.
vclk clks 0 pulse(0 {vddd} 3502.5n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
vcal calclks 0 pulse(0 {vddd} 200n 0.2n 0.2n 49.8n 100n)
rcal calclks calclk 50
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 50
vd0 d0s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3867.5n 0 3867.7n {vddd} 3877.5n {vddd} 3877.7n 0 3947.5n 0 3947.7n {vddd} 3957.5n {vddd} 3957.7n 0 3967.5n 0 3967.7n {vddd})
vd1 d1s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3877.5n 0 3877.7n {vddd} 3887.5n {vddd} 3887.7n 0 3947.5n 0 3947.7n {vddd} 3957.5n {vddd} 3957.7n 0 3967.5n 0 3967.7n {vddd})
vd2 d2s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3887.5n 0 3887.7n {vddd} 3897.5n {vddd} 3897.7n 0 3947.5n 0 3947.7n {vddd} 3957.5n {vddd} 3957.7n 0 3967.5n 0 3967.7n {vddd})
vd3 d3s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3897.5n 0 3897.7n {vddd} 3907.5n {vddd} 3907.7n 0 3947.5n 0 3947.7n {vddd} 3957.5n {vddd} 3957.7n 0 3967.5n 0 3967.7n {vddd})
vd4 d4s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3907.5n 0 3907.7n {vddd} 3917.5n {vddd} 3917.7n 0 3947.5n 0 3947.7n {vddd} 3957.5n {vddd} 3957.7n 0 3967.5n 0 3967.7n {vddd})
vd5 d5s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3917.5n 0 3917.7n {vddd} 3927.5n {vddd} 3927.7n 0 3947.5n 0 3947.7n {vddd} 3957.5n {vddd} 3957.7n 0 3967.5n 0 3967.7n {vddd})
vd6 d6s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3927.5n 0 3927.7n {vddd} 3937.5n {vddd} 3937.7n 0 3947.5n 0 3947.7n {vddd} 3957.5n {vddd} 3957.7n 0 3967.5n 0 3967.7n {vddd})
vd7 d7s 0 pwl(0 0 3847.5n 0 3847.7n {vddd} 3857.5n {vddd} 3857.7n 0 3937.5n 0 3937.7n {vddd} 3947.5n {vddd} 3947.7n 0 3957.5n 0 3957.7n {vddd})
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
rd6 d6s d6 50
rd7 d7s d7 50
* time points inside every averaging window, which a 2 ns maximum step could skip
vmark mark 0 pwl(0 0 3851n 0 3851.5n 0 3852n 0 3861n 0 3861.5n 0 3862n 0 3871n 0 3871.5n 0 3872n 0 3881n 0 3881.5n 0 3882n 0 3891n 0 3891.5n 0 3892n 0 3901n 0 3901.5n 0 3902n 0 3911n 0 3911.5n 0 3912n 0 3921n 0 3921.5n 0 3922n 0 3931n 0 3931.5n 0 3932n 0 3941n 0 3941.5n 0 3942n 0 3951n 0 3951.5n 0 3952n 0 3961n 0 3961.5n 0 3962n 0 3971n 0 3971.5n 0 3972n 0 3981n 0 3981.5n 0 3982n 0)
rmark mark 0 1meg

* the IP: core, 0 V sources reading the output currents, loads; 2 pF on each output
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk calclk rst_n 0 iref vref outpc outnc cal_done vdda vddd 0 rhoda_core
vip outpc outp 0
vin outnc outn 0
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p
ccd cal_done 0 10f

.control
set num_threads=1
save vdda vddd outp outn cal_done calclk rst_n i(vdda) i(vddd) i(vip) i(vin)
+ xcore.trim0 xcore.trim1 xcore.trim2 xcore.trim3 xcore.trim4 xcore.force_fs
* The maximum step is 80 ns (a fiftieth of the run) through reset and the start-up wait, to
* 1.75 us (CALCLK edge 15, 300 ns before the first comparison), and 1 ns from there on: ngspice
* takes tstep as the maximum step unless nostepsizelimit is set, and reads that again when a
* stopped transient resumes. The 80 ns step between the comparisons stopped the run with a
* time step too small, at node iref at slow_cold and at node calclk at fast_hot (design note
* 6.16).
set nostepsizelimit
stop when time > 1.75u
tran 1n 3.99u
unset nostepsizelimit
delete all
resume
let vd = v(outp) - v(outn)
let pw = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
let hv = vecmax(v(vddd)) / 2

*---- calibration -------------------------------------------------------------
* cycle 0 is the first CALCLK rise after RST_N's, CAL_DONE's rise ends it
meas tran t_rst when v(rst_n)=$&hv rise=1
meas tran t_c0 when v(calclk)=$&hv rise=1 from=$&t_rst
meas tran t_done when v(cal_done)=$&hv rise=1
let cal_clocks = floor((t_done - t_c0) / 100n + 1e-3)
* untrimmed: OUTP at code 16 in the 10 ns before the first comparison (CKC after edge 18)
let t1 = t_c0 + 1839n
let t2 = t_c0 + 1849n
meas tran v_untrim avg v(outp) from=$&t1 to=$&t2
let fs_error_untrimmed_pct = (v_untrim / 0.25 - 1) * 100
* trim code at the end
meas tran tb0 find v(xcore.trim0) at=3.98u
meas tran tb1 find v(xcore.trim1) at=3.98u
meas tran tb2 find v(xcore.trim2) at=3.98u
meas tran tb3 find v(xcore.trim3) at=3.98u
meas tran tb4 find v(xcore.trim4) at=3.98u
let trim_code = (tb0 gt hv) + 2 * (tb1 gt hv) + 4 * (tb2 gt hv) + 8 * (tb3 gt hv) + 16 * (tb4 gt hv)

*---- code sequence -----------------------------------------------------------
* code j is sampled 5 ns after it is applied and judged over the last nanosecond before the
* next sampling edge
compose seq values 0 255 0 1 2 4 8 16 32 64 128 127 128 255
let n = length(seq)
let vset = vector(n)
let j = 0
while j < n
  let t1 = 3837.5n + 10n * j + 13.5n
  let t2 = t1 + 1n
  meas tran vj avg vd from=$&t1 to=$&t2
  let vset[j] = vj
  let j = j + 1
end
let v0 = vset[0]
let v255 = vset[n - 1]
let lsb = (v255 - v0) / 255
let code_error_lsb = vecmax(abs((vset - v0) / lsb - seq))

*---- full scale and power ----------------------------------------------------
* full scale per side, OUTP at code 255 (last) and OUTN at code 0 (first)
meas tran vp255 avg v(outp) from=3981n to=3982n
meas tran vn0 avg v(outn) from=3851n to=3852n
meas tran ip255 avg i(vip) from=3981n to=3982n
meas tran in255 avg i(vin) from=3981n to=3982n
let ep = (vp255 / 0.25 - 1) * 100
let en = (vn0 / 0.25 - 1) * 100
let fs_error_pct = ep
if abs(en) > abs(ep)
  let fs_error_pct = en
end
let ifs_ma = (ip255 + in255) * 1e3
meas tran pavg avg pw from=3847.5n to=3987.5n
let power_mw = pavg * 1e3
echo "fs_error_pct = $&fs_error_pct"
echo "fs_error_untrimmed_pct = $&fs_error_untrimmed_pct"
echo "ifs_ma = $&ifs_ma"
echo "cal_clocks = $&cal_clocks"
echo "trim_code = $&trim_code"
echo "power_mw = $&power_mw"
echo "code_error_lsb = $&code_error_lsb"
* waveforms for the plot of make sim (1 ns grid; not a figure of the bench)
linearize outp outn cal_done xcore.trim0 xcore.trim1 xcore.trim2 xcore.trim3 xcore.trim4
wrdata top.txt v(outp) v(outn) v(cal_done) v(xcore.trim0) v(xcore.trim1) v(xcore.trim2) v(xcore.trim3) v(xcore.trim4)
.endc
.end
