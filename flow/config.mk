export DESIGN_NAME = pgood_ctrl
export PLATFORM = ihp-sg13g2

export PGOOD_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(PGOOD_FLOW)/../rtl/pgood_ctrl.sv)
export SDC_FILE = $(PGOOD_FLOW)/pgood_ctrl.sdc

# the flow unsets SDC_FILE before the post-tree hook reads the constraints again
export PGOOD_SDC = $(PGOOD_FLOW)/pgood_ctrl.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# the power ring needs a core of 100 um or more with 20 um of die around it
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves take 8 sinks at most
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PGOOD_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export MAKE_TRACKS = $(PGOOD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PGOOD_FLOW)/fastroute.tcl

# filler cells only, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PGOOD_FLOW)/fill.tcl

export NUM_CORES = 2
export OR_SEED = 1
