# HALIS controller on sky130hd
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = halis_ctrl
export DESIGN_NICKNAME = halis_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/halis_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/halis_ctrl.sdc

# Corners
# The kit has no slow view at 1.65 V, so the slow corner is the 1.60 V view.
# Both views are cold, where these cells are slowest at 1.60 V and fastest at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Timing repair
# The tree is repaired from post_cts.tcl, after the SDC is read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
# SDC_FILE is unset by the time the hook runs, so the hook gets the path under its own name.
export HALIS_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Run
export NUM_CORES = 1
export OR_SEED = 7
export USE_FILL = 1
