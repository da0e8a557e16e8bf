# kawmod_dwa on ihp-sg13g2, for the stock flow in $(FLOW_HOME)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kawmod_dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kawmod_dwa.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/kawmod_dwa.sdc

# The cts stage drops SDC_FILE, so the post-tree script finds the SDC by this name
export KAWMOD_SDC_FILE = $(SDC_FILE)

export CORNERS = slow fast

# Every cell runs in every transistor-level modulator run, so synthesis maps
# for area and the ports get no buffers of their own
export ABC_AREA = 1
export DONT_BUFFER_PORTS = 1

# The kit's power grid needs a core some 54 um wide for its TopMetal
# straps, far more than the cells fill
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
