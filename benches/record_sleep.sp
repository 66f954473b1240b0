* rhoda recorded sleep run
*==============================================================================
* record_sleep.sp   Calibration, conversion, sleep and wake, whole circuit
*==============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
* The drawn blocks' extracted netlists come first, so their definitions stand and the
* schematics' are ignored (make extract builds them).
.include ../build/extracted/rhoda_array.merged.spice
.include ../build/extracted/rhoda_latches.merged.spice
.include ../build/extracted/rhoda_load.spice
.include ../ip/rhoda_top.spice

*---- parameters, set by runs/run_deck.py -------------------------------------
.param vdd=3.3 vddd=1.2
* SLEEP high from t_sleep for t_nap; CLK and D held low while it is high (clk_still = 1) or
* running on (0)
.param t_sleep=4.6u t_nap=2u clk_still=1
.param t_stop=8u tmax=2n

.options klu reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e12
.nodeset v(iref)=1.9

*---- supplies and references -------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefsup refsup 0 {vdd}
iiref refsup iref 10u
riref refsup iref 100meg
ciref iref 0 1p
vvref vrefs 0 0.25
rvref vrefs vref 50

*---- clocks, reset, sleep -----------------------------------------------------
vclk clkfree 0 pulse(0 {vddd} 3352.5n 0.2n 0.2n 4.8n 10n)
vrun run 0 pwl(0 1 {t_sleep - 10n} 1 {t_sleep - 9.9n} {1 - clk_still} {t_sleep + t_nap} {1 - clk_still}
+ {t_sleep + t_nap + 0.1n} 1)
rrun run 0 1meg
bclk clks 0 v = v(clkfree) * v(run)
rclk clks clk 50
vcal calclks 0 pulse(0 {vddd} 200n 0.2n 0.2n 49.8n 100n)
rcal calclks calclk 50
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 50
vslp slps 0 pwl(0 0 {t_sleep} 0 {t_sleep + 0.2n} {vddd} {t_sleep + t_nap} {vddd} {t_sleep + t_nap + 0.2n} 0)
rslp slps sleep 50

*---- data: a ramp of 32 codes in steps of 8, one code a CLK period ------------
* D changes on falling CLK edges; D0 to D2 stay low.
vd3 d3f 0 pulse(0 {vddd} 3357.5n 0.2n 0.2n 9.8n 20n)
bd3 d3s 0 v = v(d3f) * v(run)
vd4 d4f 0 pulse(0 {vddd} 3367.5n 0.2n 0.2n 19.8n 40n)
bd4 d4s 0 v = v(d4f) * v(run)
vd5 d5f 0 pulse(0 {vddd} 3387.5n 0.2n 0.2n 39.8n 80n)
bd5 d5s 0 v = v(d5f) * v(run)
vd6 d6f 0 pulse(0 {vddd} 3427.5n 0.2n 0.2n 79.8n 160n)
bd6 d6s 0 v = v(d6f) * v(run)
vd7 d7f 0 pulse(0 {vddd} 3507.5n 0.2n 0.2n 159.8n 320n)
bd7 d7s 0 v = v(d7f) * v(run)
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
rd6 d6s d6 50
rd7 d7s d7 50
rd0 d0 0 50
rd1 d1 0 50
rd2 d2 0 50
* parameters as levels that the control section can read
vtslp tslp 0 {t_sleep * 1e9}
rtslp tslp 0 1meg
vtnap tnap 0 {t_nap * 1e9}
rtnap tnap 0 1meg

*---- the IP, current meters, loads -------------------------------------------
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk calclk rst_n sleep iref vref outpc outnc cal_done vdda vddd 0 rhoda_core
vip outpc outp 0
vin outnc outn 0
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p
ccd cal_done 0 10f

.tran 0.5n {t_stop} 0 {tmax}

.control
set num_threads=1
save vdda vddd outp outn cal_done rst_n sleep i(vdda) i(vddd) tslp tnap
+ xcore.trim0 xcore.trim1 xcore.trim2 xcore.trim3 xcore.trim4 xcore.cken xcore.force_fs
run
let t_last = time[length(time) - 1]
let hv = vecmax(v(vddd)) / 2
let t_sleep = v(tslp)[0] * 1e-9
let t_wake = t_sleep + v(tnap)[0] * 1e-9

*---- calibration, and the code after the wake --------------------------------
meas tran t_done when v(cal_done)=$&hv rise=1
meas tran n_done_rise when v(cal_done)=$&hv rise=last
let t_b = t_sleep - 5n
let t_a = t_last - 5n
meas tran b0 find v(xcore.trim0) at=$&t_b
meas tran b1 find v(xcore.trim1) at=$&t_b
meas tran b2 find v(xcore.trim2) at=$&t_b
meas tran b3 find v(xcore.trim3) at=$&t_b
meas tran b4 find v(xcore.trim4) at=$&t_b
meas tran a0 find v(xcore.trim0) at=$&t_a
meas tran a1 find v(xcore.trim1) at=$&t_a
meas tran a2 find v(xcore.trim2) at=$&t_a
meas tran a3 find v(xcore.trim3) at=$&t_a
meas tran a4 find v(xcore.trim4) at=$&t_a
let trim_before = (b0 gt hv) + 2 * (b1 gt hv) + 4 * (b2 gt hv) + 8 * (b3 gt hv) + 16 * (b4 gt hv)
let trim_after = (a0 gt hv) + 2 * (a1 gt hv) + 4 * (a2 gt hv) + 8 * (a3 gt hv) + 16 * (a4 gt hv)
meas tran done_min min v(cal_done) from=$&t_done to=$&t_last
let cal_done_held = done_min gt hv

*---- supply currents ---------------------------------------------------------
let t1 = t_sleep - 320n
meas tran ia_on avg i(vdda) from=$&t1 to=$&t_sleep
meas tran id_on avg i(vddd) from=$&t1 to=$&t_sleep
let t1 = t_wake - 100n
meas tran ia_sl avg i(vdda) from=$&t1 to=$&t_wake
meas tran id_sl avg i(vddd) from=$&t1 to=$&t_wake
let on_current_ma = -(ia_on + id_on) * 1e3
let sleep_current_ua = -(ia_sl + id_sl) * 1e6

*---- the ramp before the sleep and after the wake ----------------------------
let vd = v(outp) - v(outn)
* one period of the ramp before the sleep and whole periods later, 1 ns before a CLK edge
let t1 = 3351.5n + 10n * floor((t_sleep - 330n - 3352.5n) / 10n)
meas tran lvb find vd at=$&t1
let k = 1
let lva = 0
let t2 = t1
while t2 < t_wake + 1u
  let t2 = t1 + 320n * k
  let k = k + 1
end
meas tran lva find vd at=$&t2
let level_change_lsb = (lva - lvb) / (0.5 / 255)

echo "cal_done_ns = $&t_done"
echo "trim_before = $&trim_before"
echo "trim_after = $&trim_after"
echo "cal_done_held = $&cal_done_held"
echo "on_current_ma = $&on_current_ma"
echo "sleep_current_ua = $&sleep_current_ua"
echo "level_before_v = $&lvb"
echo "level_after_v = $&lva"
echo "level_change_lsb = $&level_change_lsb"
linearize outp outn sleep cal_done xcore.cken i(vdda) i(vddd)
wrdata record_sleep.txt v(outp) v(outn) v(sleep) v(cal_done) v(xcore.cken) i(vdda) i(vddd)
.endc
.end
