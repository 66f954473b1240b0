* RHODA cal_no_clk: the whole circuit at transistor level with CLK held low (design review R6)
*
* A recorded run, not a sign-off bench (make record-cal-no-clk; record in runs/cal_no_clk.md).
* The same circuit and drives as benches/top.sp, but CLK stays low through its 50 ohm and D
* stays 0: the CLK-edge detector of rhoda_cal never sees CLK, so the calibration must not
* start. RST_N rises at 150 ns; CALCLK runs from 200 ns. A clocked calibration is done by
* 4.7 us (cycle 45); this run lasts 6 us.
*
* Prints (transistors, whole circuit, tt):
*   cal_done_max_v     highest CAL_DONE voltage over the run (V; low = below VDDD/2)
*   trim_code_final    TRIM[4:0] at the end (reset code 16 expected)
*   trim_moves         number of TRIM bits whose voltage crossed VDDD/2 after reset release
*   ckc_max_v          highest comparator clock voltage after reset release (no comparison)
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/rhoda_top.spice
.param vdd=3.3 vddd=1.2

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* references: IREF from its own supply so that the power figure holds only the IP's supplies
vrefsup refsup 0 {vdd}
iiref refsup iref 10u
riref refsup iref 100meg
ciref iref 0 1p
vvref vrefs 0 0.25
rvref vrefs vref 50
* clocks, reset and data through 50 ohm, 200 ps edges
* CLK held low through its 50 ohm for the whole run (the fault case of design review R6)
vclk clks 0 0
rclk clks clk 50
vcal calclks 0 pulse(0 {vddd} 200n 0.2n 0.2n 49.8n 100n)
rcal calclks calclk 50
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 50
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
vd6 d6s 0 0
vd7 d7s 0 0
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
rd6 d6s d6 50
rd7 d7s d7 50

* the IP: core, 0 V sources reading the output currents, loads; 2 pF on each output
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk calclk rst_n iref vref outpc outnc cal_done vdda vddd 0 rhoda_core
vip outpc outp 0
vin outnc outn 0
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p
ccd cal_done 0 10f

.control
set num_threads=1
save vdda vddd cal_done rst_n calclk xcore.ckc
+ xcore.trim0 xcore.trim1 xcore.trim2 xcore.trim3 xcore.trim4
tran 0.5n 6u
let hv = vecmax(v(vddd)) / 2
meas tran t_rst when v(rst_n)=$&hv rise=1
meas tran cal_done_max_v max v(cal_done)
meas tran ckc_max_v max v(xcore.ckc) from=$&t_rst to=6u
let trim_moves = 0
let trim_code_final = 0
let w = 1
foreach b trim0 trim1 trim2 trim3 trim4
  meas tran bmax max v(xcore.$b) from=$&t_rst to=6u
  meas tran bmin min v(xcore.$b) from=$&t_rst to=6u
  meas tran bend find v(xcore.$b) at=5.99u
  let trim_moves = trim_moves + ((bmax gt hv) & (bmin lt hv))
  let trim_code_final = trim_code_final + w * (bend gt hv)
  let w = 2 * w
end
echo "cal_done_max_v = $&cal_done_max_v"
echo "trim_code_final = $&trim_code_final"
echo "trim_moves = $&trim_moves"
echo "ckc_max_v = $&ckc_max_v"
.endc
.end
