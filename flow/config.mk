# trim_sar through the stock OpenROAD flow on ihp-sg13g2 (tools/flow.sh runs it)

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/trim_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/trim_sar.sdc
# ORFS unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads this one
export TRIM_SAR_SDC = $(SDC_FILE)

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.25

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 holds for the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The I/O budgets count from the built tree, so timing repair waits for it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# routing grid on the cells' pitch
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
