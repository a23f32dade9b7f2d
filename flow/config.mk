# Trim logic flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc

# Time the platform's slow and fast Liberty (SLOW_LIB_FILES, FAST_LIB_FILES)
# together
export CORNERS = slow fast

# Floorplan and placement
# A loose placement keeps detailed routing to a few iterations. At a density
# of 0.6 detailed routing once took thirteen iterations and 4.6 minutes on
# 2 cores.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves are clustered by
# eight and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Strong tree buffers keep the latency short, because dac and swap are timed
# from the clk pin
export CTS_BUF_LIST = sg13g2_buf_8

# Timing repair after the tree, from post_cts.tcl
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a
# name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TRIM_SAR_SDC = $(SDC_FILE)

# Repair with some margin, because the routed slack moves by a few tens of
# ps from the estimate that the repair works on
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
