* rhoda load_iv bench
*==============================================================================
* load_iv.sp   The two output loads' own I-V and their match
*==============================================================================
* The loads alone: each takes a test current from 0 to 1.2 mA, the other none, as the model's
* characterisation drives them with every cell steered to the other side (the array's output
* resistance, above 10 Gohm, is left out). The chord resistance of each curve gives the match
* |R(OUTP) / R(OUTN) - 1|, the figure of the model's load_match_pct on the same I-V.

.lib cornerRES.lib res_typ
.include ../ip/rhoda_load.spice

.param vdd=3.3 vddd=1.2

*---- test currents and meters ------------------------------------------------
iprp 0 outps dc 0
iprn 0 outns dc 0
vsp outps outp dc 0
vsn outns outn dc 0
xload outp outn 0 rhoda_load

.options reltol=1e-5
.control
set num_threads=1
* OUTP's curve with OUTN idle, then OUTN's with OUTP idle. Each analysis makes a new plot, so
* the first chord is kept in a shell variable.
dc iprp 0 1.2m 0.1m
let np = length(v(outp))
let r_p = (v(outp)[np - 1] - v(outp)[0]) / (i(vsp)[np - 1] - i(vsp)[0])
set r_p = $&r_p
dc iprn 0 1.2m 0.1m
let nn = length(v(outn))
let r_n = (v(outn)[nn - 1] - v(outn)[0]) / (i(vsn)[nn - 1] - i(vsn)[0])
let match_pct = abs($r_p / r_n - 1) * 100
echo "r_outp_ohm = $r_p"
echo "r_outn_ohm = $&r_n"
echo "match_pct = $&match_pct"
.endc
.end
