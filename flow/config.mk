# ibrim_ctrl through the stock OpenROAD flow (ORFS in $(FLOW_HOME)) on the ihp-sg13g2 platform.
# flow/run_flow.py (`make flow`) runs it with DESIGN_CONFIG pointing here, WORK_HOME = build/flow
# and NUM_CORES = 2; IBRIM_ROOT is the project's root, set by that script.
export DESIGN_NAME = ibrim_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(IBRIM_ROOT)/rtl/ibrim_ctrl.sv
export SDC_FILE      = $(IBRIM_ROOT)/flow/ibrim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at two corners: slow (1.08 V, 125 C) and fast (1.32 V, -40 C), the platform's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# The Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um sites, 0.42 um row pitch) and the global router's
# layer adjustment
export MAKE_TRACKS = $(IBRIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(IBRIM_ROOT)/flow/fastroute.tcl

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
