#==============================================================================
# config.mk   Stock ORFS flow settings for rhoda_cal
#==============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = rhoda_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/rhoda_cal.sv
export SDC_FILE           = $(FLOW_DIR)/rhoda_cal.sdc
export SYNTH_HDL_FRONTEND = slang

#---- corners -------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

#---- synthesis -----------------------------------------------------------------
# Keep the state encoding of the source, as make synth does. CAL_DONE, which crosses into
# the CLK domain, is a flop of its own and does not depend on the encoding.
export SYNTH_ARGS = -nofsm

#---- floorplan and placement -----------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cells' grid (site 0.48 um, row 3.78 um).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

#---- clock tree and repair -----------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1
