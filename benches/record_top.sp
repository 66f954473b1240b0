* rhoda recorded whole-circuit runs
*==============================================================================
* record_top.sp   Whole circuit under start-up and clock faults
*==============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/rhoda_top.spice

*---- parameters, set by runs/run_deck.py -------------------------------------
* defaults: the top bench's own case
.param vdd=3.3 vddd=1.2
* supplies and IREF ramp from 0 V in 100 ns from t = 0 (1), or stand from the start (0)
.param ramp=0
* IREF starts this late (with ramp = 1)
.param iref_delay=0
* CLK runs (clk_run = 1) or is held low (0), and is parked high from t_park on
.param clk_run=1
.param t_park=1
* RST_N rises at t_rst; a second reset pulse from t_rst2 to t_rst2_end
.param t_rst=150n
.param t_rst2=1 t_rst2_end=1.1
* D runs the top bench's code sequence from t_seq; the run ends at t_stop
.param t_seq=3837.5n
.param t_stop=3.99u tmax=2n

.options klu reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12
.nodeset v(iref)=1.9

*---- supplies and references -------------------------------------------------
vdda vdda 0 pwl(0 {vdd * (1 - ramp)} 100n {vdd})
vddd vddd 0 pwl(0 {vddd * (1 - ramp)} 100n {vddd})
vrefsup refsup 0 pwl(0 {vdd * (1 - ramp)} 100n {vdd})
iiref refsup iref pwl(0 {10u * (1 - ramp)} {iref_delay + 1p} {10u * (1 - ramp)} {iref_delay + 100n} 10u)
riref refsup iref 100meg
ciref iref 0 1p
vvref vrefs 0 pwl(0 {0.25 * (1 - ramp)} 100n 0.25)
rvref vrefs vref 50

*---- clocks, reset and data --------------------------------------------------
vclkf clkfree 0 pulse(0 {vddd * clk_run} 2.5n 0.2n 0.2n 4.8n 10n)
vpark park 0 pwl(0 0 {t_park} 0 {t_park + 0.2n} {vddd})
bclk clks 0 v = max(v(clkfree), v(park))
rclk clks clk 50
vcal calclks 0 pulse(0 {vddd} 200n 0.2n 0.2n 49.8n 100n)
rcal calclks calclk 50
vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst + 0.2n} {vddd} {t_rst2} {vddd} {t_rst2 + 0.2n} 0 {t_rst2_end} 0 {t_rst2_end + 0.2n} {vddd})
rrst rsts rst_n 50
vd0 d0s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 30n} 0 {t_seq + 30.2n} {vddd} {t_seq + 40n} {vddd} {t_seq + 40.2n} 0 {t_seq + 110n} 0 {t_seq + 110.2n} {vddd} {t_seq + 120n} {vddd} {t_seq + 120.2n} 0 {t_seq + 130n} 0 {t_seq + 130.2n} {vddd})
vd1 d1s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 40n} 0 {t_seq + 40.2n} {vddd} {t_seq + 50n} {vddd} {t_seq + 50.2n} 0 {t_seq + 110n} 0 {t_seq + 110.2n} {vddd} {t_seq + 120n} {vddd} {t_seq + 120.2n} 0 {t_seq + 130n} 0 {t_seq + 130.2n} {vddd})
vd2 d2s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 50n} 0 {t_seq + 50.2n} {vddd} {t_seq + 60n} {vddd} {t_seq + 60.2n} 0 {t_seq + 110n} 0 {t_seq + 110.2n} {vddd} {t_seq + 120n} {vddd} {t_seq + 120.2n} 0 {t_seq + 130n} 0 {t_seq + 130.2n} {vddd})
vd3 d3s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 60n} 0 {t_seq + 60.2n} {vddd} {t_seq + 70n} {vddd} {t_seq + 70.2n} 0 {t_seq + 110n} 0 {t_seq + 110.2n} {vddd} {t_seq + 120n} {vddd} {t_seq + 120.2n} 0 {t_seq + 130n} 0 {t_seq + 130.2n} {vddd})
vd4 d4s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 70n} 0 {t_seq + 70.2n} {vddd} {t_seq + 80n} {vddd} {t_seq + 80.2n} 0 {t_seq + 110n} 0 {t_seq + 110.2n} {vddd} {t_seq + 120n} {vddd} {t_seq + 120.2n} 0 {t_seq + 130n} 0 {t_seq + 130.2n} {vddd})
vd5 d5s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 80n} 0 {t_seq + 80.2n} {vddd} {t_seq + 90n} {vddd} {t_seq + 90.2n} 0 {t_seq + 110n} 0 {t_seq + 110.2n} {vddd} {t_seq + 120n} {vddd} {t_seq + 120.2n} 0 {t_seq + 130n} 0 {t_seq + 130.2n} {vddd})
vd6 d6s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 90n} 0 {t_seq + 90.2n} {vddd} {t_seq + 100n} {vddd} {t_seq + 100.2n} 0 {t_seq + 110n} 0 {t_seq + 110.2n} {vddd} {t_seq + 120n} {vddd} {t_seq + 120.2n} 0 {t_seq + 130n} 0 {t_seq + 130.2n} {vddd})
vd7 d7s 0 pwl(0 0 {t_seq + 10n} 0 {t_seq + 10.2n} {vddd} {t_seq + 20n} {vddd} {t_seq + 20.2n} 0 {t_seq + 100n} 0 {t_seq + 100.2n} {vddd} {t_seq + 110n} {vddd} {t_seq + 110.2n} 0 {t_seq + 120n} 0 {t_seq + 120.2n} {vddd})
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
rd6 d6s d6 50
rd7 d7s d7 50
* time points inside every averaging window, which a 2 ns maximum step could skip
vmark mark 0 pwl(0 0 {t_seq + 13.5n} 0 {t_seq + 14n} 0 {t_seq + 14.5n} 0 {t_seq + 23.5n} 0 {t_seq + 24n} 0 {t_seq + 24.5n} 0 {t_seq + 33.5n} 0 {t_seq + 34n} 0 {t_seq + 34.5n} 0 {t_seq + 43.5n} 0 {t_seq + 44n} 0 {t_seq + 44.5n} 0 {t_seq + 53.5n} 0 {t_seq + 54n} 0 {t_seq + 54.5n} 0 {t_seq + 63.5n} 0 {t_seq + 64n} 0 {t_seq + 64.5n} 0 {t_seq + 73.5n} 0 {t_seq + 74n} 0 {t_seq + 74.5n} 0 {t_seq + 83.5n} 0 {t_seq + 84n} 0 {t_seq + 84.5n} 0 {t_seq + 93.5n} 0 {t_seq + 94n} 0 {t_seq + 94.5n} 0 {t_seq + 103.5n} 0 {t_seq + 104n} 0 {t_seq + 104.5n} 0 {t_seq + 113.5n} 0 {t_seq + 114n} 0 {t_seq + 114.5n} 0 {t_seq + 123.5n} 0 {t_seq + 124n} 0 {t_seq + 124.5n} 0 {t_seq + 133.5n} 0 {t_seq + 134n} 0 {t_seq + 134.5n} 0 {t_seq + 143.5n} 0 {t_seq + 144n} 0 {t_seq + 144.5n} 0)
rmark mark 0 1meg
* parameters as levels that the control section can read
vtseq tseq 0 {t_seq * 1e9}
rtseq tseq 0 1meg
vtstop tstop 0 {t_stop * 1e9}
rtstop tstop 0 1meg

*---- the IP, current meters, loads -------------------------------------------
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk calclk rst_n 0 iref vref outpc outnc cal_done vdda vddd 0 rhoda_core
vip outpc outp 0
vin outnc outn 0
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p
ccd cal_done 0 10f

.tran 0.5n {t_stop} 0 {tmax}

.control
set num_threads=1
save vdda vddd outp outn cal_done calclk rst_n clk tseq tstop i(vip) i(vin)
+ xcore.trim0 xcore.trim1 xcore.trim2 xcore.trim3 xcore.trim4 xcore.force_fs xcore.cken
run
let t_stop = v(tstop)[0] * 1e-9
let t_last = time[length(time) - 1]
if t_last < t_stop * 0.999
  echo "record_top: the transient stopped at $&t_last s"
  quit 1
end
let hv = vecmax(v(vddd)) / 2
let t_seq = v(tseq)[0] * 1e-9

*---- the last calibration ----------------------------------------------------
meas tran t_rst when v(rst_n)=$&hv rise=last
meas tran t_c0 when v(calclk)=$&hv rise=1 from=$&t_rst
let t_done = -1
meas tran t_done when v(cal_done)=$&hv rise=last
if t_done < t_c0
  echo "record_top: CAL_DONE did not rise after the last reset"
  let cal_clocks = -1
else
  let cal_clocks = floor((t_done - t_c0) / 100n + 1e-3)
end
let t1 = t_c0 + 1839n
let t2 = t_c0 + 1849n
meas tran v_untrim avg v(outp) from=$&t1 to=$&t2
let fs_error_untrimmed_pct = (v_untrim / 0.25 - 1) * 100
let t_end = t_stop - 5n
meas tran tb0 find v(xcore.trim0) at=$&t_end
meas tran tb1 find v(xcore.trim1) at=$&t_end
meas tran tb2 find v(xcore.trim2) at=$&t_end
meas tran tb3 find v(xcore.trim3) at=$&t_end
meas tran tb4 find v(xcore.trim4) at=$&t_end
meas tran force_end find v(xcore.force_fs) at=$&t_end
meas tran cken_end find v(xcore.cken) at=$&t_end
let trim_code = (tb0 gt hv) + 2 * (tb1 gt hv) + 4 * (tb2 gt hv) + 8 * (tb3 gt hv) + 16 * (tb4 gt hv)
echo "cal_clocks = $&cal_clocks"
echo "trim_code = $&trim_code"
echo "fs_error_untrimmed_pct = $&fs_error_untrimmed_pct"
echo "force_end_v = $&force_end"
echo "cken_end_v = $&cken_end"

*---- the output --------------------------------------------------------------
let t1 = t_stop - 50n
let t2 = t_stop
meas tran clk_high max v(clk) from=$&t1 to=$&t2
meas tran clk_low min v(clk) from=$&t1 to=$&t2
if clk_high - clk_low gt hv
  * CLK running: the code sequence as the top bench judges it
  let vd = v(outp) - v(outn)
  compose seq values 0 255 0 1 2 4 8 16 32 64 128 127 128 255
  let n = length(seq)
  let vset = vector(n)
  let j = 0
  while j < n
    let t1 = t_seq + 10n * j + 13.5n
    let t2 = t1 + 1n
    meas tran vj avg vd from=$&t1 to=$&t2
    let vset[j] = vj
    let j = j + 1
  end
  let v0 = vset[0]
  let v255 = vset[n - 1]
  let lsb = (v255 - v0) / 255
  let code_error_lsb = vecmax(abs((vset - v0) / lsb - seq))
  let t1 = t_seq + 143.5n
  let t2 = t1 + 1n
  meas tran vp255 avg v(outp) from=$&t1 to=$&t2
  let t1 = t_seq + 13.5n
  let t2 = t1 + 1n
  meas tran vn0 avg v(outn) from=$&t1 to=$&t2
  let ep = (vp255 / 0.25 - 1) * 100
  let en = (vn0 / 0.25 - 1) * 100
  let fs_error_pct = ep
  if abs(en) > abs(ep)
    let fs_error_pct = en
  end
  echo "fs_error_pct = $&fs_error_pct"
  echo "code_error_lsb = $&code_error_lsb"
else
  * CLK stopped: the cells must stay at full scale on OUTP
  let t1 = t_stop - 15n
  let t2 = t_stop - 5n
  meas tran vp_end avg v(outp) from=$&t1 to=$&t2
  meas tran vn_end avg v(outn) from=$&t1 to=$&t2
  let fs_error_pct = (vp_end / 0.25 - 1) * 100
  let outn_end_mv = vn_end * 1000
  echo "fs_error_pct = $&fs_error_pct"
  echo "outn_end_mv = $&outn_end_mv"
end
linearize outp outn cal_done xcore.trim0 xcore.trim1 xcore.trim2 xcore.trim3 xcore.trim4
wrdata record.txt v(outp) v(outn) v(cal_done) v(xcore.trim0) v(xcore.trim1) v(xcore.trim2) v(xcore.trim3) v(xcore.trim4)
.endc
.end
