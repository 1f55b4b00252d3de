# HALIS controller on sky130hd
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = halis_ctrl
export DESIGN_NICKNAME = halis_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/halis_ctrl.sv $(PROJECT_ROOT)/flow/halis_clock_gate.v
# Flatten with underscores, so that no instance name holds the SDF's hierarchy divider
export SYNTH_HIER_SEPARATOR = _
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/halis_ctrl.sdc

# Corners
# The kit has no slow view at 1.65 V, so the slow corner is the 1.60 V view.
# Both views are cold, where these cells are slowest at 1.60 V and fastest at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The typical view only gives the power bench its delays.
export TYPICAL_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Port buffers
# The flow's own choice is clkdlybuf4s15_1, a delay cell, on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Clock trees
# About 65 registers need no clkbuf_16 trees, dummy loads or latency buffers. CTS_ARGS replaces the flow's own
# arguments, because dummy loads can't be turned off any other way.
export CTS_ARGS = -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
    -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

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
