* rhoda startup bench
*==============================================================================
* startup.sp   Bias and array from 0 V, and trim-step settling
*==============================================================================

.param vdd=3.3 vddd=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/rhoda_array.spice
.include ../ip/rhoda_bias.spice
.include ../ip/rhoda_load.spice

*---- timing ------------------------------------------------------------------
* Supplies and IREF ramp from 0 V, then the trim code steps every 500 ns:
*   window  0    1    2    3    4
*   code    16   24   16   8    8+H
* Windows 1 to 4 hold the calibration's steps (first decision both ways and the half
* step).
.param tramp=100n tedge=200p
.param t1=1.5u t2=2.0u t3=2.5u t4=3.0u

*---- supplies and reference --------------------------------------------------
vdda vdda 0 dc {vdd}  pwl(0 0 {tramp} {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})
iref vdda iref dc 10u pwl(0 0 {tramp} 10u)
rirf vdda iref 100meg
cirf iref 0 1p

*---- trim inputs, VDDD level through 50 ohm ----------------------------------
vt0 t0s 0 dc 0
vt1 t1s 0 dc 0
vt2 t2s 0 dc 0
vt3 t3s 0 dc 0 pwl(0 0 {t1} 0 {t1+tedge} {vddd} {t2} {vddd} {t2+tedge} 0
+                  {t3} 0 {t3+tedge} {vddd})
vt4 t4s 0 dc {vddd} pwl(0 0 {tramp} {vddd} {t3} {vddd} {t3+tedge} 0)
vth ths 0 dc 0 pwl(0 0 {t4} 0 {t4+tedge} {vddd})
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50
rt3 t3s t3 50
rt4 t4s t4 50
rth ths th 50

xb iref t0 t1 t2 t3 t4 th 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias

*---- switch gates ------------------------------------------------------------
* every cell on OUTP through the driver's 2 kOhm / k, the high level following VDDA
vgl gl 0 0
vgh gh 0 dc {vdd} pwl(0 0 {tramp} {vdd})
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

.control
set num_threads=1

*---- final values ------------------------------------------------------------
* An operating point at each window's code gives the value the window settles to, so a
* slow tail shows up as a late exit instead of moving the reference.
op
let vdop = v(vddd)
set vdstr = $&vdop
setplot const
let vd = $vdstr
let codes = vector(5)
let codes[0] = 16
let codes[1] = 24
let codes[2] = 16
let codes[3] = 8
let codes[4] = 8
let half = vector(5)*0
let half[4] = 1
let ifin = vector(5)*0
let k = 0
while k < 5
  let c = codes[k]
  let b0 = vd*(c - 2*floor(c/2))
  let b1 = vd*(floor(c/2) - 2*floor(c/4))
  let b2 = vd*(floor(c/4) - 2*floor(c/8))
  let b3 = vd*(floor(c/8) - 2*floor(c/16))
  let b4 = vd*floor(c/16)
  let bh = vd*half[k]
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vth dc = $&bh
  op
  let ifin[k] = i(vmp)
  destroy $curplot
  let k = k + 1
end
* each plot is destroyed once read, so a failed operating point leaves its entry at 0
if vecmin(ifin) <= 0
  echo "startup: an operating point failed"
  quit 1
end
let ifs = ifin[0]*1000
echo "ifs_ma = $&ifs"

*---- transient ---------------------------------------------------------------
save vmp#branch
tran 0.2n 3.5u 0 0.5n
let n = length(time)
let tend = time[n-1]
if tend < 3.499u
  echo "startup: the transient stopped at $&tend s"
  quit 1
end

*---- settling of each window -------------------------------------------------
* The last sample outside +-0.1 % of the window's final value, counted from the window's
* start to the next sample. A window that never leaves the band, or one that ends outside
* it, fails the run.
let iout = vmp#branch
let index = vector(n)
let tstart = vector(6)
let tstart[0] = 0
let tstart[1] = 1.5u
let tstart[2] = 2.0u
let tstart[3] = 2.5u
let tstart[4] = 3.0u
let tstart[5] = 3.5u
let tset = vector(5)*0
let tau = vector(5)*0
let k = 0
while k < 5
  let ta = tstart[k]
  let tb = tstart[k+1]
  let inwin = (time ge ta) and (time lt tb)
  let err = abs(iout - ifin[k])
  let jlast = vecmax(index*((err gt 0.001*ifin[k]) and inwin))
  let jend = vecmax(index*inwin)
  if jlast eq 0
    echo "startup: window $&k never leaves the 0.1 % band"
    quit 1
  end
  if jlast ge jend
    echo "startup: window $&k ends outside the 0.1 % band"
    quit 1
  end
  let tset[k] = (time[jlast+1] - ta)*1e9
* time constant between the last exits from the 1 % and the 0.1 % bands
  let j1 = vecmax(index*((err gt 0.01*ifin[k]) and inwin))
  if j1 > 0
    let tau[k] = (time[jlast+1] - time[j1+1])/ln(10)*1e9
  end
  let ts = tset[k]
  let tk = tau[k]
  let cf = codes[k]
  echo "window $&k, code $&cf: settled after $&ts ns, tau $&tk ns"
  let k = k + 1
end

let t_start = tset[0]
let t_trim = vecmax(tset[1,4])
let tau_max = vecmax(tau[1,3])
echo "t_start_ns = $&t_start"
echo "t_trim_ns = $&t_trim"
echo "tau_ns = $&tau_max"
.endc
.end
