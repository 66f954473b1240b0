*==============================================================================
* rhoda_core.spice   RHODA DAC without its output loads
*==============================================================================
.include ../build/rtl/rhoda_cal.spice
.include rhoda_bias.spice
.include rhoda_decoder.spice
.include rhoda_clkls.spice
.include rhoda_latches.spice
.include rhoda_array.spice
.include rhoda_comp.spice

.subckt rhoda_core D0 D1 D2 D3 D4 D5 D6 D7 CLK CALCLK RST_N SLEEP IREF VREF OUTP OUTN CAL_DONE VDDA VDDD VSS

*---- calibration logic and bias ----------------------------------------------
xcal CALCLK RST_N SLEEP CMP CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H CKC CAL_DONE CKEN FORCE_FS VDDD VSS rhoda_cal
xbias IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_H SLEEP VB2 VB1 VCAS VBPC VDDA VDDD VSS rhoda_bias

*---- data path ---------------------------------------------------------------
xdec D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 VDDD VSS rhoda_decoder
xclk CLK CKEN FORCE_FS CKR FRC FRCB VDDA VDDD VSS rhoda_clkls
xlat CKR FRC FRCB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18
+ VDDA VSS rhoda_latches
xarr SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 VB2 VB1 VCAS OUTP OUTN VDDA VSS rhoda_array

*---- comparator --------------------------------------------------------------
xcmp OUTP OUTN VREF CKC CAL_DONE SLEEP VBPC CMP VDDA VDDD VSS rhoda_comp

*---- wire estimates, about 0.2 fF/um -----------------------------------------
cw_cmp   CMP      VSS 10f   $ comparator to logic, 50 um
cw_ckc   CKC      VSS 10f   $ logic to comparator, 50 um
cw_done  CAL_DONE VSS 10f   $ logic to comparator and pin, 50 um
cw_cken  CKEN     VSS 10f   $ logic to clock gate, 50 um
cw_force FORCE_FS VSS 10f   $ logic to force shifter, 50 um
cw_sleep SLEEP    VSS 30f   $ pin to logic, bias and comparator, 150 um
cw_t0    TRIM0    VSS 10f   $ logic to bias, 50 um
cw_t1    TRIM1    VSS 10f
cw_t2    TRIM2    VSS 10f
cw_t3    TRIM3    VSS 10f
cw_t4    TRIM4    VSS 10f
cw_th    TRIM_H   VSS 10f
cw_vbpc  VBPC     VSS 20f   $ bias to comparator, 100 um
.ends rhoda_core
