# ==============================================================================
# config.mk            OpenROAD flow settings for lo_cal
# ==============================================================================

PROJECT                      := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB                      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME           =  lo_cal
export DESIGN_NICKNAME       =  lo_cal
export PLATFORM              =  sky130hd
export VERILOG_FILES         =  $(PROJECT)/rtl/lo_cal.sv
export VERILOG_DEFINES       =  -D LO_CAL_KIT_CELLS
export SYNTH_HDL_FRONTEND    =  slang
export SDC_FILE              =  $(PROJECT)/flow/constraint.sdc

# timing corners
export CORNERS               =  slow fast
export SLOW_LIB_FILES        =  $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        =  $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN     =  0.05

# two of the machine's cores
export NUM_CORES             ?= 2

# floorplan
export CORE_UTILIZATION      =  40
export PLACE_DENSITY         =  0.60

# each corner's worst slack beside the flow's own worst
export POST_FINAL_REPORT_TCL =  $(PROJECT)/flow/corner_slacks.tcl

# Detailed routing reuses the pin access points that global routing found,
# in place of a second search of about 2.4 CPU-minutes. The other arguments
# are the flow's defaults.
export DETAILED_ROUTE_ARGS   =  -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
