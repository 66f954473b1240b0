* rhoda bias_trim bench
*==============================================================================
* bias_trim.sp   Every trim code and a 16 -> 31 trim step
*==============================================================================

.param vdd=3.3 vddd=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/rhoda_array.spice
.include ../ip/rhoda_bias.spice
.include ../ip/rhoda_load.spice

*---- supplies and reference --------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref dc 10u
rirf vdda iref 100meg
cirf iref 0 1p

*---- trim inputs, VDDD level through 50 ohm ----------------------------------
* the operating points set the code through the dc values, the transient steps 16 -> 31
vt0 t0s 0 dc 0 pwl(0 0 100n 0 100.2n {vddd})
vt1 t1s 0 dc 0 pwl(0 0 100n 0 100.2n {vddd})
vt2 t2s 0 dc 0 pwl(0 0 100n 0 100.2n {vddd})
vt3 t3s 0 dc 0 pwl(0 0 100n 0 100.2n {vddd})
vt4 t4s 0 dc {vddd}
vth ths 0 dc 0
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50
rt3 t3s t3 50
rt4 t4s t4 50
rth ths th 50

xb iref t0 t1 t2 t3 t4 th 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias

*---- switch gates ------------------------------------------------------------
* every cell on OUTP through the driver's 2 kOhm / k
vgl gl 0 0
vgh gh 0 {vdd}
rp0  gl sp0  2k
rp1  gl sp1  1k
rp2  gl sp2  500
rp3  gl sp3  250
rp4  gl sp4  125
rp5  gl sp5  125
rp6  gl sp6  125
rp7  gl sp7  125
rp8  gl sp8  125
rp9  gl sp9  125
rp10 gl sp10 125
rp11 gl sp11 125
rp12 gl sp12 125
rp13 gl sp13 125
rp14 gl sp14 125
rp15 gl sp15 125
rp16 gl sp16 125
rp17 gl sp17 125
rp18 gl sp18 125
rn0  gh sn0  2k
rn1  gh sn1  1k
rn2  gh sn2  500
rn3  gh sn3  250
rn4  gh sn4  125
rn5  gh sn5  125
rn6  gh sn6  125
rn7  gh sn7  125
rn8  gh sn8  125
rn9  gh sn9  125
rn10 gh sn10 125
rn11 gh sn11 125
rn12 gh sn12 125
rn13 gh sn13 125
rn14 gh sn14 125
rn15 gh sn15 125
rn16 gh sn16 125
rn17 gh sn17 125
rn18 gh sn18 125

xa sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18
+ vb2 vb1 vcas outp outn vdda 0 rhoda_array

*---- loads, 2 pF each --------------------------------------------------------
vmp outp outpl 0
vmn outn outnl 0
xl outpl outnl 0 rhoda_load
clp outp 0 2p
cln outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1

*---- operating point at each trim code ---------------------------------------
* the logic level of the trim sources
op
let vdop = v(vddd)
set vdstr = $&vdop
* loop vectors live in the const plot, which stays visible while each op makes a new plot
setplot const
let vd = $vdstr
let ic = vector(32)*0
let ih = vector(2)*0
let c = 0
while c < 32
  let b0 = vd*(c - 2*floor(c/2))
  let b1 = vd*(floor(c/2) - 2*floor(c/4))
  let b2 = vd*(floor(c/4) - 2*floor(c/8))
  let b3 = vd*(floor(c/8) - 2*floor(c/16))
  let b4 = vd*floor(c/16)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  op
  let ic[c] = i(vmp)
  destroy $curplot
  let c = c + 1
end
* code 16 with TRIM_H high
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&vd
alter vth dc = $&vd
op
let ih[0] = i(vmp)
destroy $curplot
alter vth dc = 0
* each operating point's plot is destroyed once read, so a failed op leaves its current at 0
if vecmin(ic) <= 0
  echo "bias_trim: an operating point failed"
  quit 1
end
if ih[0] <= 0
  echo "bias_trim: the TRIM_H operating point failed"
  quit 1
end
let err = vector(32)
let c = 0
while c < 32
  let err[c] = abs(ic[c]/(ic[16]*(48+c)/64) - 1)*100
  let c = c + 1
end
let trim_err = vecmax(err)
let ifs_nom = ic[16]*1000
let half_step = (ih[0]/ic[16] - 1)*100
echo "ifs_nom_ma = $&ifs_nom"
echo "trim_err_pct = $&trim_err"
echo "half_step_pct = $&half_step"
print ic err

*---- trim step 16 -> 31 at 100 ns --------------------------------------------
tran 0.5n 600n
let vb2f = v(vb2)[length(v(vb2))-1]
let iof = i(vmp)[length(i(vmp))-1]
let evb = abs(v(vb2) - vb2f) - 0.001*abs(vb2f)
let eio = abs(i(vmp) - iof) - 0.001*abs(iof)
let tvb = -1
let tio = -1
meas tran tvb when evb=0 cross=last
meas tran tio when eio=0 cross=last
if tvb > 0
  let vb2_settle = (tvb - 100n)*1e9
  echo "vb2_settle_ns = $&vb2_settle"
else
  echo "bias_trim: VB2 settling not found"
  quit 1
end
if tio > 0
  let ifs_settle = (tio - 100n)*1e9
  echo "ifs_settle_ns = $&ifs_settle"
else
  echo "bias_trim: output settling not found"
  quit 1
end
.endc
.end
