# ctrl_core through the stock ORFS flow on ihp-sg13g2
ORFS_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(ORFS_CONFIG_DIR)/../..)

export DESIGN_NAME     = ctrl_core
export DESIGN_NICKNAME = ctrl_core
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl_core.sv \
                       $(PROJECT_ROOT)/rtl/sequencer.sv \
                       $(PROJECT_ROOT)/rtl/sar.sv
export SDC_FILE = $(ORFS_CONFIG_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid, which slows routing about
# threefold, so we lay them on the cells' 0.48 by 0.42 um grid.
export MAKE_TRACKS   = $(ORFS_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(ORFS_CONFIG_DIR)/fastroute.tcl

# clock tree
# The kit's Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

# The platform list carries decap cells, which we leave out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
