# Controller through the stock flow, read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)ctrl.sdc

# Yosys's own generic abc pass ran for over ten minutes on the weight update's multipliers without
# finishing, so it is skipped. The Liberty mapping that follows takes about ten seconds, and with
# 312.5 ns to spare it maps for area.
export SYNTH_ARGS = -noabc
export ABC_AREA = 1

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45

# One free site beside every cell, because clustered cells left the detailed router with
# thousands of Metal2 shorts to clean up
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree
# Liberty limits every driver to a fanout of 8, the tree's own buffers included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is sourced again once the tree is built, so the port delays see a propagated clock
# before the flow repairs timing. The flow unsets SDC_FILE by then, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export CTRL_SDC = $(FLOW_DIR)ctrl.sdc

# Routing
# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill without the platform's decap cells, the set that stays clean on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
