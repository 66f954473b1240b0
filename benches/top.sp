* RHODA top: the whole circuit at transistor level, reset, calibration, then codes at 100 MS/s
*
* Drives: VDDA = {vdd}, VDDD = {vddd}; CLK (100 MHz), CALCLK (10 MHz), RST_N and D[7:0] from
* VDDD-level sources through 50 ohm with 200 ps edges; IREF = 10 uA from a source of 100 MOhm
* || 1 pF; VREF = 250 mV through 50 ohm; 2 pF on each output. RST_N rises at 150 ns; the first
* CALCLK rising edge with RST_N high is at 200 ns (cycle 0). D changes on CLK's falling edges.
* After the calibration (done at cycle 45, 4.7 us) the code sequence
*   0 255 0 1 2 4 8 16 32 64 128 127 128 255
* runs at 100 MS/s from 4727.5 ns, one code per CLK period: every bit weight and the major carry.
*
* Prints (transistors, whole circuit):
*   fs_error_pct             full-scale error after calibration, worse of OUTP at code 255 and
*                            OUTN at code 0, against 250 mV, in % (signed)
*   fs_error_untrimmed_pct   OUTP against 250 mV in cycle 9, at the reset trim code 16, forced 0xFF
*   ifs_ma                   full-scale current after calibration (OUTP + OUTN at code 255), mA
*   cal_clocks               CALCLK cycles from cycle 0 to CAL_DONE's rise
*   trim_code                TRIM[4:0] left by the calibration
*   power_mw                 VDDA and VDDD power averaged over the code sequence, mW
*   code_error_lsb           worst settled error of the sequence against the end-point line of
*                            its codes 0 and 255 (the first 0 and the last 255), LSB
* The core and the loads are the two instances of rhoda_top, placed here apart so that 0 V
* sources in the output wires read the load currents.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/rhoda_top.spice
.param vdd=3.3 vddd=1.2
* Simulator settings of this bench alone (they follow the sign-off's own options line): the KLU
* solver, reltol 1e-3 and trtol 10 cut the run time about 6 times against SPARSE with reltol
* 1e-4 (the first 0.6 us of this circuit at tt, other runs sharing the machine: about 4.5 min,
* against 20 min for the first 0.36 us; the 100 MHz clock tree and latches set the time step
* while calibration runs). Every figure is read in a settled window (an average over the last
* nanosecond of a code, or a level), where these tolerances act on the time step only.
* rshunt (1 TOhm from every node to ground, 1e-4 of the IREF source's own 100 MOhm) keeps the
* matrix regular while the weak latches of the trim shifters switch.
.options klu reltol=1e-3 trtol=10 rshunt=1e12
* A starting guess for the operating point's Newton iteration, not a held value: the IREF pin
* (the reference diode stack) lies at 1.53 .. 1.96 V over the corners. Without it, the operating
* point at slow_cold fails with reltol 1e-3 (gmin and source stepping both give up at this node).
.nodeset v(iref)=1.9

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
vclk clks 0 pulse(0 {vddd} 2.5n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
vcal calclks 0 pulse(0 {vddd} 200n 0.2n 0.2n 49.8n 100n)
rcal calclks calclk 50
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 50
vd0 d0s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4757.5n 0 4757.7n {vddd} 4767.5n {vddd} 4767.7n 0 4837.5n 0 4837.7n {vddd} 4847.5n {vddd} 4847.7n 0 4857.5n 0 4857.7n {vddd})
vd1 d1s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4767.5n 0 4767.7n {vddd} 4777.5n {vddd} 4777.7n 0 4837.5n 0 4837.7n {vddd} 4847.5n {vddd} 4847.7n 0 4857.5n 0 4857.7n {vddd})
vd2 d2s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4777.5n 0 4777.7n {vddd} 4787.5n {vddd} 4787.7n 0 4837.5n 0 4837.7n {vddd} 4847.5n {vddd} 4847.7n 0 4857.5n 0 4857.7n {vddd})
vd3 d3s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4787.5n 0 4787.7n {vddd} 4797.5n {vddd} 4797.7n 0 4837.5n 0 4837.7n {vddd} 4847.5n {vddd} 4847.7n 0 4857.5n 0 4857.7n {vddd})
vd4 d4s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4797.5n 0 4797.7n {vddd} 4807.5n {vddd} 4807.7n 0 4837.5n 0 4837.7n {vddd} 4847.5n {vddd} 4847.7n 0 4857.5n 0 4857.7n {vddd})
vd5 d5s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4807.5n 0 4807.7n {vddd} 4817.5n {vddd} 4817.7n 0 4837.5n 0 4837.7n {vddd} 4847.5n {vddd} 4847.7n 0 4857.5n 0 4857.7n {vddd})
vd6 d6s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4817.5n 0 4817.7n {vddd} 4827.5n {vddd} 4827.7n 0 4837.5n 0 4837.7n {vddd} 4847.5n {vddd} 4847.7n 0 4857.5n 0 4857.7n {vddd})
vd7 d7s 0 pwl(0 0 4737.5n 0 4737.7n {vddd} 4747.5n {vddd} 4747.7n 0 4827.5n 0 4827.7n {vddd} 4837.5n {vddd} 4837.7n 0 4847.5n 0 4847.7n {vddd})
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
save vdda vddd outp outn cal_done calclk rst_n i(vdda) i(vddd) i(vip) i(vin)
+ xcore.trim0 xcore.trim1 xcore.trim2 xcore.trim3 xcore.trim4
tran 0.5n 4.9u
let vd = v(outp) - v(outn)
let pw = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
let hv = vecmax(v(vddd)) / 2
* calibration: cycle 0 is the first CALCLK rise after RST_N's, CAL_DONE's rise ends it
meas tran t_rst when v(rst_n)=$&hv rise=1
meas tran t_c0 when v(calclk)=$&hv rise=1 from=$&t_rst
meas tran t_done when v(cal_done)=$&hv rise=1
let cal_clocks = floor((t_done - t_c0) / 100n + 1e-3)
* untrimmed: OUTP in cycle 9 (the last 10 ns before the cycle-10 edge), code 16, forced 0xFF
let t1 = t_c0 + 890n
let t2 = t_c0 + 899n
meas tran v_untrim avg v(outp) from=$&t1 to=$&t2
let fs_error_untrimmed_pct = (v_untrim / 0.25 - 1) * 100
* trim code at the end
meas tran tb0 find v(xcore.trim0) at=4.89u
meas tran tb1 find v(xcore.trim1) at=4.89u
meas tran tb2 find v(xcore.trim2) at=4.89u
meas tran tb3 find v(xcore.trim3) at=4.89u
meas tran tb4 find v(xcore.trim4) at=4.89u
let trim_code = (tb0 gt hv) + 2 * (tb1 gt hv) + 4 * (tb2 gt hv) + 8 * (tb3 gt hv) + 16 * (tb4 gt hv)
* the code sequence: code j is applied at 4727.5 ns + 10 ns j, sampled 5 ns later and judged
* over the last nanosecond before the next sampling edge
compose seq values 0 255 0 1 2 4 8 16 32 64 128 127 128 255
let n = length(seq)
let vset = vector(n)
let j = 0
while j < n
  let t1 = 4727.5n + 10n * j + 13.5n
  let t2 = t1 + 1n
  meas tran vj avg vd from=$&t1 to=$&t2
  let vset[j] = vj
  let j = j + 1
end
let v0 = vset[0]
let v255 = vset[n - 1]
let lsb = (v255 - v0) / 255
let code_error_lsb = vecmax(abs((vset - v0) / lsb - seq))
* full scale per side after calibration: OUTP at code 255 (last), OUTN at code 0 (first)
meas tran vp255 avg v(outp) from=4871n to=4872n
meas tran vn0 avg v(outn) from=4741n to=4742n
meas tran ip255 avg i(vip) from=4871n to=4872n
meas tran in255 avg i(vin) from=4871n to=4872n
let ep = (vp255 / 0.25 - 1) * 100
let en = (vn0 / 0.25 - 1) * 100
let fs_error_pct = ep
if abs(en) > abs(ep)
  let fs_error_pct = en
end
let ifs_ma = (ip255 + in255) * 1e3
meas tran pavg avg pw from=4737.5n to=4877.5n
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
