# OpenROAD-flow-scripts configuration for the trim search logic

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_search.sdc

# Corners
# Repair works on both library corners at once, so hold is fixed at fast and setup at slow.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export DIE_AREA = 0 0 155 155
export CORE_AREA = 20.16 20.16 135.36 135.36
export PLACE_DENSITY = 0.55

# Tracks and routing
# The platform's tracks miss the cell grid (0.48 by 0.42), which slows detailed routing.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# Filler only: decaps placed after detailed routing bring new violations.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree
# The kit's Liberty allows a fanout of 8, and that binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so the SDC is read again after clock tree synthesis and timing is repaired
# there instead of inside the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TRIM_SDC = $(FLOW_DIR)/trim_search.sdc

export NUM_CORES = 1
