# Start-up controller in the stock OpenROAD flow, ihp-sg13g2

here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = etaprint_controller
export DESIGN_NICKNAME = etaprint_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)/../rtl/etaprint_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/etaprint_controller.sdc

# The flow drops SDC_FILE before the clock tree, and post_cts.tcl reads the constraints again.
export ETAPRINT_SDC = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(here)/tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds in the tree too. Left to itself, the tree builder uses buf_16
# alone, and given buf_8 it took buf_8 throughout. At 20 MHz buf_2 and buf_4 are enough, and they cut
# the clock power over a start-up from 67 to 41 uW.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(here)/fastroute.tcl
export OR_SEED = 1

# Fillers without decaps, placed before the detailed router so that it checks them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(here)/fill.tcl
