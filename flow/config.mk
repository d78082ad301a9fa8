# trim_sar through the stock flow on ihp-sg13g2
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/trim_sar.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill cells without decaps are placed before detailed routing, so the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl

# limits by count
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_TIMING_ITER = 20
