* rhoda model characterisation
*==============================================================================
* characterise.sp   Cell, load and trim data for the model
*==============================================================================
* model/bench.py replaces the two include lines below with the corner's header and netlist
* and runs this deck in the run folder. Every analysis is in this one run, so the cells, the
* loads and the 256-code transistor sweep share one mismatch draw.
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

*---- supplies and reference ---------------------------------------------------
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
vrsup refsup 0 {vdd}
iiref refsup iref 10u
riref refsup iref 100meg
ciref iref  0 1p

*---- gate functions -----------------------------------------------------------
* A swept value x moves from one whole number to the next over a fraction of a step.
* The gate that turns a switch on moves over the first part of the step and the gate that turns
* one off over the last part (early and late), so the pair makes before it breaks, as the
* latch drives it. At whole numbers every gate is exactly 0 or vdd.
.func early(f)      = min(max((f - 0.1)/0.5, 0), 1)
.func late(f)       = min(max((f - 0.4)/0.5, 0), 1)
.func whole(x)      = floor(x + 1e-9)
.func part(x)       = x + 1e-9 - floor(x + 1e-9)
.func mix(a, b, f)  = min(1, a*(1 - late(f)) + b*early(f))
.func bin(n, p)     = floor(n/p + 1e-9) - 2*floor(n/(2*p) + 1e-9)
.func above(n, t)   = n > t ? 1 : 0
.func same(n, i)    = abs(n - i) < 0.5 ? 1 : 0

* conducting to OUTP (onp) and to OUTN (onn) in code mode
.func bonp(x, p)    = mix(bin(whole(x), p), bin(whole(x) + 1, p), part(x))
.func bonn(x, p)    = mix(1 - bin(whole(x), p), 1 - bin(whole(x) + 1, p), part(x))
.func uonp(x, t)    = mix(above(whole(x), t), above(whole(x) + 1, t), part(x))
.func uonn(x, t)    = mix(1 - above(whole(x), t), 1 - above(whole(x) + 1, t), part(x))
* one cell alone, and all but that cell, for the cell sweep
.func alone(c, i)   = mix(same(whole(c), i), same(whole(c) + 1, i), part(c))
.func others(c, i)  = mix(1 - same(whole(c), i), 1 - same(whole(c) + 1, i), part(c))
* gate level: mode flags mp (cell alone on OUTP) and mn (cell alone on OUTN), else the code
.func gate(code, solo, rest) = {vdd}*(1 - ((1 - v(mp) - v(mn))*code + v(mp)*solo + v(mn)*rest))

*---- controls -----------------------------------------------------------------
* Each phase sets these by alterparam and starts afresh with reset (the mismatch draw stays).
* trim_state is 2 x trim code + half step (reset value 32: code 16, TRIM_H low); mode_p and
* mode_n put one cell alone on OUTP or on OUTN for the cell sweep.
.param code_dc = 0 trim_state = 32 mode_p = 0 mode_n = 0
* code: the DAC code, a DC value for the sweeps
vcode code 0 dc {code_dc} ac 1
vcell cell 0 dc 0
vmp   mp   0 dc {mode_p}
vmn   mn   0 dc {mode_n}

*---- trim inputs, VDDD level through 50 ohm -----------------------------------
* plain sources set by parameter: behavioural ones here left every operating point but the
* all-low one without convergence
.param trim_bit0 = {floor(trim_state/2) - 2*floor(trim_state/4)}
.param trim_bit1 = {floor(trim_state/4) - 2*floor(trim_state/8)}
.param trim_bit2 = {floor(trim_state/8) - 2*floor(trim_state/16)}
.param trim_bit3 = {floor(trim_state/16) - 2*floor(trim_state/32)}
.param trim_bit4 = {floor(trim_state/32) - 2*floor(trim_state/64)}
.param trim_half = {trim_state - 2*floor(trim_state/2)}
vt0 t0s 0 dc {vddd*trim_bit0}
vt1 t1s 0 dc {vddd*trim_bit1}
vt2 t2s 0 dc {vddd*trim_bit2}
vt3 t3s 0 dc {vddd*trim_bit3}
vt4 t4s 0 dc {vddd*trim_bit4}
vth ths 0 dc {vddd*trim_half}
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50
rt3 t3s t3 50
rt4 t4s t4 50
rth ths th 50
xbias iref t0 t1 t2 t3 t4 th 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias

*---- switch gates, through the latch driver's 2 kOhm / k ----------------------
bp0  sp0s  0 v = gate(bonp(v(code), 1), alone(v(cell), 0), others(v(cell), 0))
bn0  sn0s  0 v = gate(bonn(v(code), 1), others(v(cell), 0), alone(v(cell), 0))
bp1  sp1s  0 v = gate(bonp(v(code), 2), alone(v(cell), 1), others(v(cell), 1))
bn1  sn1s  0 v = gate(bonn(v(code), 2), others(v(cell), 1), alone(v(cell), 1))
bp2  sp2s  0 v = gate(bonp(v(code), 4), alone(v(cell), 2), others(v(cell), 2))
bn2  sn2s  0 v = gate(bonn(v(code), 4), others(v(cell), 2), alone(v(cell), 2))
bp3  sp3s  0 v = gate(bonp(v(code), 8), alone(v(cell), 3), others(v(cell), 3))
bn3  sn3s  0 v = gate(bonn(v(code), 8), others(v(cell), 3), alone(v(cell), 3))
bp4  sp4s  0 v = gate(uonp(v(code), 15.5), alone(v(cell), 4), others(v(cell), 4))
bn4  sn4s  0 v = gate(uonn(v(code), 15.5), others(v(cell), 4), alone(v(cell), 4))
bp5  sp5s  0 v = gate(uonp(v(code), 31.5), alone(v(cell), 5), others(v(cell), 5))
bn5  sn5s  0 v = gate(uonn(v(code), 31.5), others(v(cell), 5), alone(v(cell), 5))
bp6  sp6s  0 v = gate(uonp(v(code), 47.5), alone(v(cell), 6), others(v(cell), 6))
bn6  sn6s  0 v = gate(uonn(v(code), 47.5), others(v(cell), 6), alone(v(cell), 6))
bp7  sp7s  0 v = gate(uonp(v(code), 63.5), alone(v(cell), 7), others(v(cell), 7))
bn7  sn7s  0 v = gate(uonn(v(code), 63.5), others(v(cell), 7), alone(v(cell), 7))
bp8  sp8s  0 v = gate(uonp(v(code), 79.5), alone(v(cell), 8), others(v(cell), 8))
bn8  sn8s  0 v = gate(uonn(v(code), 79.5), others(v(cell), 8), alone(v(cell), 8))
bp9  sp9s  0 v = gate(uonp(v(code), 95.5), alone(v(cell), 9), others(v(cell), 9))
bn9  sn9s  0 v = gate(uonn(v(code), 95.5), others(v(cell), 9), alone(v(cell), 9))
bp10 sp10s 0 v = gate(uonp(v(code), 111.5), alone(v(cell), 10), others(v(cell), 10))
bn10 sn10s 0 v = gate(uonn(v(code), 111.5), others(v(cell), 10), alone(v(cell), 10))
bp11 sp11s 0 v = gate(uonp(v(code), 127.5), alone(v(cell), 11), others(v(cell), 11))
bn11 sn11s 0 v = gate(uonn(v(code), 127.5), others(v(cell), 11), alone(v(cell), 11))
bp12 sp12s 0 v = gate(uonp(v(code), 143.5), alone(v(cell), 12), others(v(cell), 12))
bn12 sn12s 0 v = gate(uonn(v(code), 143.5), others(v(cell), 12), alone(v(cell), 12))
bp13 sp13s 0 v = gate(uonp(v(code), 159.5), alone(v(cell), 13), others(v(cell), 13))
bn13 sn13s 0 v = gate(uonn(v(code), 159.5), others(v(cell), 13), alone(v(cell), 13))
bp14 sp14s 0 v = gate(uonp(v(code), 175.5), alone(v(cell), 14), others(v(cell), 14))
bn14 sn14s 0 v = gate(uonn(v(code), 175.5), others(v(cell), 14), alone(v(cell), 14))
bp15 sp15s 0 v = gate(uonp(v(code), 191.5), alone(v(cell), 15), others(v(cell), 15))
bn15 sn15s 0 v = gate(uonn(v(code), 191.5), others(v(cell), 15), alone(v(cell), 15))
bp16 sp16s 0 v = gate(uonp(v(code), 207.5), alone(v(cell), 16), others(v(cell), 16))
bn16 sn16s 0 v = gate(uonn(v(code), 207.5), others(v(cell), 16), alone(v(cell), 16))
bp17 sp17s 0 v = gate(uonp(v(code), 223.5), alone(v(cell), 17), others(v(cell), 17))
bn17 sn17s 0 v = gate(uonn(v(code), 223.5), others(v(cell), 17), alone(v(cell), 17))
bp18 sp18s 0 v = gate(uonp(v(code), 239.5), alone(v(cell), 18), others(v(cell), 18))
bn18 sn18s 0 v = gate(uonn(v(code), 239.5), others(v(cell), 18), alone(v(cell), 18))
rp0  sp0s  sp0  2000
rn0  sn0s  sn0  2000
rp1  sp1s  sp1  1000
rn1  sn1s  sn1  1000
rp2  sp2s  sp2  500
rn2  sn2s  sn2  500
rp3  sp3s  sp3  250
rn3  sn3s  sn3  250
rp4  sp4s  sp4  125
rn4  sn4s  sn4  125
rp5  sp5s  sp5  125
rn5  sn5s  sn5  125
rp6  sp6s  sp6  125
rn6  sn6s  sn6  125
rp7  sp7s  sp7  125
rn7  sn7s  sn7  125
rp8  sp8s  sp8  125
rn8  sn8s  sn8  125
rp9  sp9s  sp9  125
rn9  sn9s  sn9  125
rp10 sp10s sp10 125
rn10 sn10s sn10 125
rp11 sp11s sp11 125
rn11 sn11s sn11 125
rp12 sp12s sp12 125
rn12 sn12s sn12 125
rp13 sp13s sp13 125
rn13 sn13s sn13 125
rp14 sp14s sp14 125
rn14 sn14s sn14 125
rp15 sp15s sp15 125
rn15 sn15s sn15 125
rp16 sp16s sp16 125
rn16 sn16s sn16 125
rp17 sp17s sp17 125
rn17 sn17s sn17 125
rp18 sp18s sp18 125
rn18 sn18s sn18 125

*---- array and loads ----------------------------------------------------------
xarr sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18
+ vb2 vb1 vcas outp outn vdda 0 rhoda_array
* vsp and vsn: current meters, and offsets of the output voltage in the cell sweep
vsp   outp outpl dc 0
vsn   outn outnl dc 0
xload outpl outnl 0 rhoda_load
cop   outp 0 2p
con   outn 0 2p
* test currents into the outputs for the loads' own I-V, zero elsewhere
iprp  0 outp dc 0
iprn  0 outn dc 0

.options reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(outpl) v(outnl) i(vsp) i(vsn) v(code) v(cell)

*---- full-scale current of each trim leg alone, and all legs -------------------
* A DC sweep of the trim crosses each state only by gmin stepping (550 iterations a point), so
* each state is an operating point of its own, and the model adds the legs.
alterparam code_dc = 255
foreach state 0 1 2 4 8 16 32 63
  alterparam trim_state = $state
  reset
  op
  let ifs = i(vsp)
  echo "trim_point $state $&ifs"
end

*---- output noise at mid code ---------------------------------------------------
alterparam trim_state = 32
alterparam code_dc = 128
reset
noise v(outp, outn) vcode dec 10 10k 50meg
let noise_vrms = onoise_total
echo "noise_point $&noise_vrms"

*---- transistor sweep, all codes ----------------------------------------------
alterparam code_dc = 0
reset
dc vcode 0 255 0.25
wrdata codes.txt v(code) v(outp) v(outn)

*---- each cell alone, at two output levels ------------------------------------
alterparam mode_p = 1
reset
dc vcell 0 18 0.25 vsp 0 0.25 0.25
wrdata cells_p.txt v(cell) v(outp) i(vsp)
alterparam mode_p = 0
alterparam mode_n = 1
reset
dc vcell 0 18 0.25 vsn 0 0.25 0.25
wrdata cells_n.txt v(cell) v(outn) i(vsn)

*---- the loads' own I-V, every cell steered away ------------------------------
alterparam mode_n = 0
reset
dc iprp 0 1.2m 0.1m
wrdata load_p.txt v(outpl) i(vsp)
alterparam code_dc = 255
reset
dc iprn 0 1.2m 0.1m
wrdata load_n.txt v(outnl) i(vsn)

.endc
.end
