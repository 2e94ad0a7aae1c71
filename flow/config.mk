export DESIGN_NAME = groft_logic
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(DESIGN_CONFIG))
RTL_DIR  := $(FLOW_DIR)../rtl

export VERILOG_FILES = $(RTL_DIR)/groft_loop.sv $(RTL_DIR)/groft_decimator.sv $(RTL_DIR)/groft_logic.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE  = $(FLOW_DIR)groft_logic.sdc
export GROFT_SDC = $(SDC_FILE)

# CORNERS
# Timing is repaired at the slow and the fast corner together.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# ROUTING
# No decap cells among the fill cells, since they break the Metal1 spacing
# rule. The fill cells have only their rails, so the flow places them after
# detailed routing.
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
