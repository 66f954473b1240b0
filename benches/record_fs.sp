* rhoda recorded full scale at a fixed trim code
*==============================================================================
* record_fs.sp   Full scale of bias, array and loads at one code
*==============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/rhoda_array.spice
.include ../ip/rhoda_bias.spice
.include ../ip/rhoda_load.spice
* trim_code set by runs/run_deck.py
.param vdd=3.3 vddd=1.2 trim_code=16

*---- supplies, reference, trim bits ------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref dc 10u
rirf vdda iref 100meg
cirf iref 0 1p
vt0 t0s 0 {vddd * (trim_code - 2 * floor(trim_code / 2))}
vt1 t1s 0 {vddd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 t2s 0 {vddd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 t3s 0 {vddd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt4 t4s 0 {vddd * floor(trim_code / 16)}
vth ths 0 0
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50
rt3 t3s t3 50
rt4 t4s t4 50
rth ths th 50
xb iref t0 t1 t2 t3 t4 th 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias

*---- every cell on OUTP through the driver's 2 kohm / k ----------------------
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
xl outp outn 0 rhoda_load

.control
set num_threads=1
op
let fs_mv = v(outp) * 1000
let fs_error_pct = (v(outp) / 0.25 - 1) * 100
echo "fs_mv = $&fs_mv"
echo "fs_error_pct = $&fs_error_pct"
.endc
.end
