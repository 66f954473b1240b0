# ==============================================================================
# synth.tcl   Yosys synthesis of rhoda_cal to sg13g2 cells
# ==============================================================================
# LIB (Liberty file) and OUT (output folder) from the environment, as make synth sets them
yosys -import
set lib $::env(LIB)
set out $::env(OUT)
read_liberty -lib $lib
read_slang rtl/rhoda_cal.sv
hierarchy -check -top rhoda_cal
# Keep the state encoding of the source, so the state flops read as in the RTL. CAL_DONE
# is a flop of its own and does not depend on the encoding.
synth -top rhoda_cal -flatten -nofsm
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr $out/rhoda_cal.v
