* rhoda linearity bench
*==============================================================================
* linearity.sp   Static transfer at all 256 codes
*==============================================================================
* Each switch gate follows the code through a behavioural source, as the decoder and latch
* would set it, behind the latch driver's own resistance (2 kOhm / k for a cell of k units).

.param vdd=3.3 vddd=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/rhoda_array.spice
.include ../ip/rhoda_bias.spice
.include ../ip/rhoda_load.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref dc 10u
rirf vdda iref 100meg
cirf iref 0 1p

* trim code 16 (10000), TRIM_H low, through 50 ohm
vt0 t0s 0 dc 0
vt1 t1s 0 dc 0
vt2 t2s 0 dc 0
vt3 t3s 0 dc 0
vt4 t4s 0 dc {vddd}
vth ths 0 dc 0
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50
rt3 t3s t3 50
rt4 t4s t4 50
rth ths th 50
xb iref t0 t1 t2 t3 t4 th 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias

* Code bits blend linearly over the middle 0.8 of each step, and the sweep goes in eighths of
* a code, so no point moves a gate by more than a fifth of the swing. Whole-code steps fell
* back to gmin stepping at one point in three (six times the run time), and quarter steps
* still did at slow_cold (265 s a run, 40 s in eighths). At whole codes every gate is exactly
* 0 or vdd.
.func blend(x) = min(max((x - floor(x) - 0.1)/0.8, 0), 1)
.func bitv(n, p) = floor(n/p + 1e-9) - 2*floor(n/(2*p) + 1e-9)
.func bit(x, p) = bitv(floor(x + 1e-9), p)*(1 - blend(x + 1e-9)) + bitv(floor(x + 1e-9) + 1, p)*blend(x + 1e-9)
.func above(n, t) = n > t ? 1 : 0
.func therm(x, t) = above(floor(x + 1e-9), t)*(1 - blend(x + 1e-9)) + above(floor(x + 1e-9) + 1, t)*blend(x + 1e-9)

* the code as a voltage (swept)
vcode code 0 dc 0
* switch gates: SPi = vdd when cell i is off OUTP, SNi = vdd when it is on OUTP
bp0 sp0s 0 v = {vdd}*(1 - bit(v(code), 1))
bn0 sn0s 0 v = {vdd}*bit(v(code), 1)
rp0 sp0s sp0 2000
rn0 sn0s sn0 2000
bp1 sp1s 0 v = {vdd}*(1 - bit(v(code), 2))
bn1 sn1s 0 v = {vdd}*bit(v(code), 2)
rp1 sp1s sp1 1000
rn1 sn1s sn1 1000
bp2 sp2s 0 v = {vdd}*(1 - bit(v(code), 4))
bn2 sn2s 0 v = {vdd}*bit(v(code), 4)
rp2 sp2s sp2 500
rn2 sn2s sn2 500
bp3 sp3s 0 v = {vdd}*(1 - bit(v(code), 8))
bn3 sn3s 0 v = {vdd}*bit(v(code), 8)
rp3 sp3s sp3 250
rn3 sn3s sn3 250
bp4 sp4s 0 v = {vdd}*(1 - therm(v(code), 15.5))
bn4 sn4s 0 v = {vdd}*therm(v(code), 15.5)
rp4 sp4s sp4 125
rn4 sn4s sn4 125
bp5 sp5s 0 v = {vdd}*(1 - therm(v(code), 31.5))
bn5 sn5s 0 v = {vdd}*therm(v(code), 31.5)
rp5 sp5s sp5 125
rn5 sn5s sn5 125
bp6 sp6s 0 v = {vdd}*(1 - therm(v(code), 47.5))
bn6 sn6s 0 v = {vdd}*therm(v(code), 47.5)
rp6 sp6s sp6 125
rn6 sn6s sn6 125
bp7 sp7s 0 v = {vdd}*(1 - therm(v(code), 63.5))
bn7 sn7s 0 v = {vdd}*therm(v(code), 63.5)
rp7 sp7s sp7 125
rn7 sn7s sn7 125
bp8 sp8s 0 v = {vdd}*(1 - therm(v(code), 79.5))
bn8 sn8s 0 v = {vdd}*therm(v(code), 79.5)
rp8 sp8s sp8 125
rn8 sn8s sn8 125
bp9 sp9s 0 v = {vdd}*(1 - therm(v(code), 95.5))
bn9 sn9s 0 v = {vdd}*therm(v(code), 95.5)
rp9 sp9s sp9 125
rn9 sn9s sn9 125
bp10 sp10s 0 v = {vdd}*(1 - therm(v(code), 111.5))
bn10 sn10s 0 v = {vdd}*therm(v(code), 111.5)
rp10 sp10s sp10 125
rn10 sn10s sn10 125
bp11 sp11s 0 v = {vdd}*(1 - therm(v(code), 127.5))
bn11 sn11s 0 v = {vdd}*therm(v(code), 127.5)
rp11 sp11s sp11 125
rn11 sn11s sn11 125
bp12 sp12s 0 v = {vdd}*(1 - therm(v(code), 143.5))
bn12 sn12s 0 v = {vdd}*therm(v(code), 143.5)
rp12 sp12s sp12 125
rn12 sn12s sn12 125
bp13 sp13s 0 v = {vdd}*(1 - therm(v(code), 159.5))
bn13 sn13s 0 v = {vdd}*therm(v(code), 159.5)
rp13 sp13s sp13 125
rn13 sn13s sn13 125
bp14 sp14s 0 v = {vdd}*(1 - therm(v(code), 175.5))
bn14 sn14s 0 v = {vdd}*therm(v(code), 175.5)
rp14 sp14s sp14 125
rn14 sn14s sn14 125
bp15 sp15s 0 v = {vdd}*(1 - therm(v(code), 191.5))
bn15 sn15s 0 v = {vdd}*therm(v(code), 191.5)
rp15 sp15s sp15 125
rn15 sn15s sn15 125
bp16 sp16s 0 v = {vdd}*(1 - therm(v(code), 207.5))
bn16 sn16s 0 v = {vdd}*therm(v(code), 207.5)
rp16 sp16s sp16 125
rn16 sn16s sn16 125
bp17 sp17s 0 v = {vdd}*(1 - therm(v(code), 223.5))
bn17 sn17s 0 v = {vdd}*therm(v(code), 223.5)
rp17 sp17s sp17 125
rn17 sn17s sn17 125
bp18 sp18s 0 v = {vdd}*(1 - therm(v(code), 239.5))
bn18 sn18s 0 v = {vdd}*therm(v(code), 239.5)
rp18 sp18s sp18 125
rn18 sn18s sn18 125

xa sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18
+ vb2 vb1 vcas outp outn vdda 0 rhoda_array

* loads with a current meter on OUTP, 2 pF each as in the specification
vmp outp outpl 0
xl outpl outn 0 rhoda_load
clp outp 0 2p
cln outn 0 2p

.options reltol=1e-5
.control
set num_threads=1
save v(outp) v(outn) i(vmp) v(code)
dc vcode 0 255 0.125
if length(v(outp)) < 2041
  echo "linearity: the sweep stopped early"
  quit 1
end
let ifs = i(vmp)[2040]*1000
echo "ifs_ma = $&ifs"
wrdata linearity.txt v(outp) v(outn)
.endc
.end
