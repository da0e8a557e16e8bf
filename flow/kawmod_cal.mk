# kawmod_cal on ihp-sg13g2, for the stock flow in $(FLOW_HOME)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kawmod_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kawmod_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/kawmod_cal.sdc

# The cts stage drops SDC_FILE, so the post-tree script finds the SDC by this name
export KAWMOD_SDC_FILE = $(SDC_FILE)

# both library corners, so that repair sees the fast hold and the slow setup
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid, which slows routing a lot
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree under the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so timing is repaired once the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# No decap cells in the fill, because it is placed after detailed routing and never checked by the router
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
