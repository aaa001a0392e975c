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

# Booth multipliers and ripple carries in place of the flow's Kogge-Stone adders, because with
# 312.5 ns to spare only area counts. Yosys's generic abc pass then takes seconds, where it ran
# for ten minutes on the plain multipliers.
export SYNTH_OPERATIONS_ARGS = -booth -extra-map $(FLOW_DIR)lcu_ripple.v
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
export GPL_TIMING_DRIVEN = 0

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

# Work the figures do not use
# The stage metrics and the final IR drop analysis are skipped. flow/ctrl_flow.py asks for
# 6_final.v, so the GDS is never written.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
