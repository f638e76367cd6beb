# Smira logic on the stock ihp-sg13g2 flow

SMIRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = smira_logic
export DESIGN_NICKNAME = smira_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SMIRA_ROOT)/logic/smira_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SMIRA_ROOT)/flow/constraint.sdc

# SDC_FILE is erased before the clock tree stage, so the post-tree hook reads it under this name
export SMIRA_SDC = $(SDC_FILE)

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Synthesis for area, since 100 MHz leaves ample slack
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(SMIRA_ROOT)/flow/tracks.tcl
export IO_CONSTRAINTS = $(SMIRA_ROOT)/flow/pins.tcl

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SMIRA_ROOT)/flow/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(SMIRA_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SMIRA_ROOT)/flow/fill.tcl
