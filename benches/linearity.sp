* linearity: static transfer of the DAC at all 256 codes (DNL, INL).
*
* Circuit: rhoda_bias (trim code 16 = 10000, TRIM_H low: the trim inputs are VDDD-level sources
*   through 50 ohm) + rhoda_array + rhoda_load (2 pF per output as in the specification).
*   IREF: 10 uA with 100 MOhm and 1 pF in parallel.
*   The stimulus source VCODE carries the code as a voltage; a DC sweep steps it 0..255. Each
*   switch gate is driven from the code by a behavioural stimulus source (the decoder and latch
*   as a truth table: binary cells i = 0..3 follow D0..D3, unary cell 3 + k is on while
*   D[7:4] >= k, i.e. code > 16 k - 0.5), levels 0 / vdd, through the driver's output resistance 2 kOhm / k for a cell
*   of weight k (the latch's driver is the unit driver times k).
* Prints: ifs_ma = current into OUTP at code 255, in mA. Writes linearity.txt (code, v(outp),
*   code, v(outn)), from which rhoda/linearity.py computes dnl_lsb and inl_lsb (differential
*   output, end-point line).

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
xb iref t0 t1 t2 t3 t4 th vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias

* the code as a voltage (swept)
vcode code 0 dc 0
* switch gates: SPi = vdd when cell i is off OUTP, SNi = vdd when it is on OUTP
bp0 sp0s 0 v = {vdd}*(1 - (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)))
bn0 sn0s 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
rp0 sp0s sp0 2000
rn0 sn0s sn0 2000
bp1 sp1s 0 v = {vdd}*(1 - (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)))
bn1 sn1s 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
rp1 sp1s sp1 1000
rn1 sn1s sn1 1000
bp2 sp2s 0 v = {vdd}*(1 - (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)))
bn2 sn2s 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
rp2 sp2s sp2 500
rn2 sn2s sn2 500
bp3 sp3s 0 v = {vdd}*(1 - (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)))
bn3 sn3s 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rp3 sp3s sp3 250
rn3 sn3s sn3 250
bp4 sp4s 0 v = {vdd}*(1 - (v(code) > 15.5 ? 1 : 0))
bn4 sn4s 0 v = {vdd}*(v(code) > 15.5 ? 1 : 0)
rp4 sp4s sp4 125
rn4 sn4s sn4 125
bp5 sp5s 0 v = {vdd}*(1 - (v(code) > 31.5 ? 1 : 0))
bn5 sn5s 0 v = {vdd}*(v(code) > 31.5 ? 1 : 0)
rp5 sp5s sp5 125
rn5 sn5s sn5 125
bp6 sp6s 0 v = {vdd}*(1 - (v(code) > 47.5 ? 1 : 0))
bn6 sn6s 0 v = {vdd}*(v(code) > 47.5 ? 1 : 0)
rp6 sp6s sp6 125
rn6 sn6s sn6 125
bp7 sp7s 0 v = {vdd}*(1 - (v(code) > 63.5 ? 1 : 0))
bn7 sn7s 0 v = {vdd}*(v(code) > 63.5 ? 1 : 0)
rp7 sp7s sp7 125
rn7 sn7s sn7 125
bp8 sp8s 0 v = {vdd}*(1 - (v(code) > 79.5 ? 1 : 0))
bn8 sn8s 0 v = {vdd}*(v(code) > 79.5 ? 1 : 0)
rp8 sp8s sp8 125
rn8 sn8s sn8 125
bp9 sp9s 0 v = {vdd}*(1 - (v(code) > 95.5 ? 1 : 0))
bn9 sn9s 0 v = {vdd}*(v(code) > 95.5 ? 1 : 0)
rp9 sp9s sp9 125
rn9 sn9s sn9 125
bp10 sp10s 0 v = {vdd}*(1 - (v(code) > 111.5 ? 1 : 0))
bn10 sn10s 0 v = {vdd}*(v(code) > 111.5 ? 1 : 0)
rp10 sp10s sp10 125
rn10 sn10s sn10 125
bp11 sp11s 0 v = {vdd}*(1 - (v(code) > 127.5 ? 1 : 0))
bn11 sn11s 0 v = {vdd}*(v(code) > 127.5 ? 1 : 0)
rp11 sp11s sp11 125
rn11 sn11s sn11 125
bp12 sp12s 0 v = {vdd}*(1 - (v(code) > 143.5 ? 1 : 0))
bn12 sn12s 0 v = {vdd}*(v(code) > 143.5 ? 1 : 0)
rp12 sp12s sp12 125
rn12 sn12s sn12 125
bp13 sp13s 0 v = {vdd}*(1 - (v(code) > 159.5 ? 1 : 0))
bn13 sn13s 0 v = {vdd}*(v(code) > 159.5 ? 1 : 0)
rp13 sp13s sp13 125
rn13 sn13s sn13 125
bp14 sp14s 0 v = {vdd}*(1 - (v(code) > 175.5 ? 1 : 0))
bn14 sn14s 0 v = {vdd}*(v(code) > 175.5 ? 1 : 0)
rp14 sp14s sp14 125
rn14 sn14s sn14 125
bp15 sp15s 0 v = {vdd}*(1 - (v(code) > 191.5 ? 1 : 0))
bn15 sn15s 0 v = {vdd}*(v(code) > 191.5 ? 1 : 0)
rp15 sp15s sp15 125
rn15 sn15s sn15 125
bp16 sp16s 0 v = {vdd}*(1 - (v(code) > 207.5 ? 1 : 0))
bn16 sn16s 0 v = {vdd}*(v(code) > 207.5 ? 1 : 0)
rp16 sp16s sp16 125
rn16 sn16s sn16 125
bp17 sp17s 0 v = {vdd}*(1 - (v(code) > 223.5 ? 1 : 0))
bn17 sn17s 0 v = {vdd}*(v(code) > 223.5 ? 1 : 0)
rp17 sp17s sp17 125
rn17 sn17s sn17 125
bp18 sp18s 0 v = {vdd}*(1 - (v(code) > 239.5 ? 1 : 0))
bn18 sn18s 0 v = {vdd}*(v(code) > 239.5 ? 1 : 0)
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
dc vcode 0 255 1
if length(v(outp)) < 256
  echo "linearity: the sweep stopped early"
  quit 1
end
let ifs = i(vmp)[255]*1000
echo "ifs_ma = $&ifs"
wrdata linearity.txt v(outp) v(outn)
.endc
.end
