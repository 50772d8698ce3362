# Arcrest test controller

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = arcrest_ctrl
export DESIGN_NICKNAME = arcrest_ctrl
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(abspath $(CTRL_FLOW_DIR)/../rtl/arcrest_ctrl.sv)
export SDC_FILE = $(CTRL_FLOW_DIR)/arcrest_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 1
export NUM_CORES = 2

# The stock stages drop SDC_FILE before clock tree synthesis, so the post-tree
# repair reads the same file under this name.
export CTRL_SDC_FILE = $(SDC_FILE)

# Repair both library corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl

# Clock tree, held to the Liberty fanout limit of 8 like every other net
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# Routing and finishing
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
