* rhoda comp_offset bench
*==============================================================================
* comp_offset.sp   Comparator offset, decision time and input load
*==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/rhoda_comp.spice

.param vdd=3.3 vddd=1.2
.param decision_trial=1
.csparam decision_trial={decision_trial}

*---- supplies ----------------------------------------------------------------
* The bias diode has its own VDDA (VDDB), so idle_ua holds the comparator alone.
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vddd}

*---- CKC at 10 MHz and DONE, 50 ohm, 200 ps edges ----------------------------
VCK ckc_s 0 pulse(0 {vddd} 50n 200p 200p 49.8n 100n)
RCK ckc_s ckc 50
VDN done_s 0 0
RDN done_s done 50

*---- VBPC, a copy of rhoda_bias's 10 uA diode --------------------------------
IB vbpc 0 10u
RIB vbpc 0 10meg
CIB vbpc 0 0.2p
XDB vbpc vbpc vddb vddb sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*---- OUTP, OUTN and VREF networks --------------------------------------------
* OUTP and OUTN as the array presents them, 250 ohm rppd with 2 pF
* VAM carries the isolated-capacitance stimulus, 0 V in the transient
VOP op_s 0 pulse(0.25 0.25 200n 200p 200p 99.8n 400n)
XRP op_s outp 0 rppd w=22u l=21u b=0
XCP outp 0 cap_cmim w=36.5u l=36.5u
VAM outp outp_c 0 ac 1
* OUTN at 250 mV
VON on_s 0 0.25
XRN on_s outn 0 rppd w=22u l=21u b=0
XCN outn 0 cap_cmim w=36.5u l=36.5u
* VREF 250 mV, 10 ohm
VRF vref_s 0 0.25
RRF vref_s vref 10

XC outp_c outn vref ckc done 0 vbpc cmp vdda vddd 0 rhoda_comp

* Each transient starts with Q held low (CMP low). The SR latch has no reset, and its
* symmetric solution, Q = QB at mid-supply, is an operating point the solver can land on.
.ic v(xc.q)=0

* While CKC is low the comparator's tail node is held only by leakage, far below gmin at
* -40 C, and about one operating point in 70 failed at slow_cold. A 10 Tohm shunt on every node
* defines it (none failed in 440) and adds about 0.05 nA to idle_ua.
.options method=gear reltol=1e-4 rshunt=1e13
.save v(ckc) v(cmp) i(vdda) i(vddd) i(vam) v(outp_c)

.control
set num_threads=1
* Each analysis makes a new plot and its vectors are gone in the next one, so the state of the
* search is kept in shell variables (set) and turned into vectors (let) where it is used.
let vd = @vddd[dc]
set vd = $&vd
set vr = 0.25
* tfail = 1 when a transient stops short (timestep too small), and then no offset is given.
* Old plots are destroyed before each trial and tend is preset, so a transient that fails before
* its first point (no operating point) reads as short instead of as the previous trial.
set tfail = 0
set lo = 0.245
set hi = 0.255

*---- end trials at VREF -/+ 5 mV ---------------------------------------------
* Each trial is one transient from reset with OUTP held at one level and three comparisons.
* CMP is read at the end of the trial. The first trial runs on to 340 ns for the idle current
* after a comparison. The others end at 299 ns, 1 ns before CKC falls on the third comparison
* (where the calibration samples CMP), which leaves out the comparator's reset and about a
* sixth of the time points. The level is set with alter, so the mismatch draw stays the same
* in every trial.
alter @vop[pulse] = [ $lo $lo 200n 200p 200p 99.8n 400n ]
destroy all
tran 0.1n 340n 0 1n
let tend = 0
let tend = time[length(time) - 1]
if tend < 339e-9
  set tfail = 1
end
let c = v(cmp)[length(v(cmp)) - 1] gt ($vd / 2)
set clo = $&c
* idle current, CKC low from reset (20 .. 45 ns)
meas tran iddal avg i(vdda) from=20n to=45n
meas tran idddl avg i(vddd) from=20n to=45n
let idle = (abs(iddal) + abs(idddl)) * 1e6
set idle = $&idle
* idle current after a comparison (315 .. 340 ns)
meas tran iddap avg i(vdda) from=315n to=340n
let idlep = abs(iddap) * 1e6
set idlep = $&idlep
alter @vop[pulse] = [ $hi $hi 200n 200p 200p 99.8n 400n ]
destroy all
tran 0.1n 299n 0 1n
let tend = 0
let tend = time[length(time) - 1]
if tend < 298e-9
  set tfail = 1
end
let c = v(cmp)[length(v(cmp)) - 1] gt ($vd / 2)
set chi = $&c

set ok = 1
if $clo > 0.5
  echo "comp_offset: CMP high at VREF - 5 mV: trip point below the window"
  set offset = -99
  set ok = 0
end
if $chi < 0.5
  echo "comp_offset: CMP low at VREF + 5 mV: trip point above the window"
  set offset = 99
  set ok = 0
end

if $ok > 0.5
  * bisection, 8 halvings to 0.04 mV
  repeat 8
    let vx = ($lo + $hi) / 2
    set vx = $&vx
    alter @vop[pulse] = [ $vx $vx 200n 200p 200p 99.8n 400n ]
    destroy all
    tran 0.1n 299n 0 1n
    let tend = 0
    let tend = time[length(time) - 1]
    if tend < 298e-9
      set tfail = 1
    end
    let c = v(cmp)[length(v(cmp)) - 1] gt ($vd / 2)
    set c = $&c
    if $c > 0.5
      set hi = $vx
    else
      set lo = $vx
    end
  end
  let trip = ($lo + $hi) / 2
  let offset = (trip - $vr) * 1000
  set offset = $&offset
  set trip = $&trip

  * decision time at 1 mV overdrive (decision_trial = 0 leaves it out)
  if decision_trial > 0.5
    * trip + 1 mV from 200 ns (CMP rises at 250 ns), trip - 1 mV from 300 ns (falls at 350 ns)
    let va = $trip - 1m
    let vb = $trip + 1m
    set va = $&va
    set vb = $&vb
    alter @vop[pulse] = [ $va $vb 200n 200p 200p 99.8n 400n ]
    destroy all
    tran 0.1n 400n 0 1n
    * a failed measurement keeps its -1 here and is reported as 999 ns, never as an old value
    let tck1 = -1
    let tcm1 = -1
    let tck2 = -1
    let tcm2 = -1
    meas tran tck1 when v(ckc)=$vd/2 rise=3
    meas tran tcm1 when v(cmp)=$vd/2 rise=1 from=250n
    meas tran tck2 when v(ckc)=$vd/2 rise=4
    meas tran tcm2 when v(cmp)=$vd/2 fall=1 from=350n
    let dec1 = (tcm1 - tck1) * 1e9
    let dec2 = (tcm2 - tck2) * 1e9
    if tcm1 < 0
      let dec1 = 999
    end
    if tcm2 < 0
      let dec2 = 999
    end
    let dec = dec1
    if dec2 > dec1
      let dec = dec2
    end
    echo "decision_rise_ns = $&dec1"
    echo "decision_fall_ns = $&dec2"
    echo "decision_ns = $&dec"
  end
end
if $tfail > 0.5
  echo "comp_offset: a transient stopped short: no offset figure"
  set offset = 99
end
echo "offset_mv = $offset"
echo "idle_ua = $idle"
echo "idle_after_ua = $idlep"

*---- isolated input capacitance, DONE high, 1 MHz ----------------------------
alter vdn dc = $vd
ac lin 1 1meg 1meg
let ciso = abs(imag(i(vam) / v(outp_c))) / (2 * pi * 1meg) * 1e15
echo "iso_cap_ff = $&ciso"
.endc
.end
