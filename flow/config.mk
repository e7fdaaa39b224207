export DESIGN_NAME = lo6g_trim
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/lo6g_trim.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# Otherwise ABC maps against the first -period of the SDC, the 20 ns reference.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Repair at both library corners, not the typical one alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.65
# A site either side of each cell leaves room for pin access on Metal2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing is repaired after the tree with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(FLOW_DIR)/post_cts.tcl
export TRIM_SDC_FILE = $(SDC_FILE)

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells only, without the decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
