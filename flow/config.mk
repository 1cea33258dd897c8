export DESIGN_NAME = nitdsm_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/nitdsm_logic.sv)
export SDC_FILE = $(DESIGN_DIR)/nitdsm_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid. These follow the 0.48 um site and split the
# 3.78 um row into nine.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The fill has no decap cells, and it goes in ahead of the detailed router so that the router's
# final report covers it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# detailed routing
export DETAILED_ROUTE_END_ITERATION = 64
