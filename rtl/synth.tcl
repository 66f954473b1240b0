# Synthesis of the calibration logic to sg13g2_stdcell (typical library), for simulation at
# transistor level inside the whole circuit. Run by `make synth`: yosys -c rtl/synth.tcl
# Inputs from the environment: LIB (Liberty file), OUT (output folder).
yosys -import
set lib $::env(LIB)
set out $::env(OUT)
read_liberty -lib $lib
read_slang rtl/rhoda_cal.sv
hierarchy -check -top rhoda_cal
# Keep the state encoding of the source: CAL_DONE decodes it, and a one-bit change
# from FINAL to DONE keeps it free of glitches.
synth -top rhoda_cal -flatten -nofsm
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr $out/rhoda_cal.v
