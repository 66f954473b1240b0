#==============================================================================
# rhoda_cal.sdc   Timing constraints of the calibration logic
#==============================================================================
current_design rhoda_cal

#---- clocks --------------------------------------------------------------------
create_clock -name calclk -period 100.0 [get_ports calclk]
create_clock -name clk    -period  10.0 [get_ports clk]

# CALCLK and CLK come from separate sources. CAL_DONE is their only crossing and enters
# the CLK domain through a two-flop synchroniser.
set_clock_groups -asynchronous -group calclk -group clk

#---- inputs --------------------------------------------------------------------
set_input_transition 0.2 [all_inputs]

# RST_N is asserted asynchronously. Its release is synchronised to CALCLK inside, and the
# CLK-domain flops see it only while their D inputs are 0.
set_false_path -from [get_ports rst_n]

# SLEEP is asynchronous to both clocks. It sets the CALCLK flag at once and enters the CLK
# domain through a two-flop synchroniser. Its release can leave only the flag's first flop
# undecided, as the reset synchroniser's release can.
set_false_path -from [get_ports sleep]

# CMP is decided within 20 ns of CKC rising, which is the falling CALCLK edge.
set_input_delay -max 25.0 -clock calclk -clock_fall [get_ports cmp]
set_input_delay -min  0.0 -clock calclk -clock_fall [get_ports cmp]

#---- outputs -------------------------------------------------------------------
set_load 0.02 [all_outputs]

set_output_delay 20.0 -clock calclk [get_ports {trim[*] trim_h cal_done}]
set_output_delay  2.0 -clock clk    [get_ports {cken force_fs}]

# CKC is the enable ANDed with the low CALCLK phase, so the enable must settle before
# CALCLK falls to keep the comparator clock free of glitches.
set_output_delay  0.0 -clock calclk -clock_fall [get_ports ckc]

#---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
