# ---------------------------------------------------------------------------
# config.mk                Stock flow settings of the self-test controller
# ---------------------------------------------------------------------------

BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIST_ROOT     := $(abspath $(BIST_FLOW_DIR)/..)
BIST_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME          = illum_bist
export DESIGN_NICKNAME      = illum_bist
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(BIST_ROOT)/rtl/illum_bist.sv
export SDC_FILE             = $(BIST_FLOW_DIR)/illum_bist.sdc

# The flow unsets SDC_FILE before the post-tree script reads it again
export BIST_SDC_FILE        = $(BIST_FLOW_DIR)/illum_bist.sdc

# ---------------------------------------------------------------------------
# Library corners
# ---------------------------------------------------------------------------

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(BIST_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(BIST_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES            = $(SLOW_LIB_FILES)

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION     = 30
export PLACE_DENSITY        = 0.60
export MAKE_TRACKS          = $(BIST_FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree and timing repair
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

export HOLD_SLACK_MARGIN    = 0.1
export SETUP_SLACK_MARGIN   = 0.05

# Each macro input needs about 3 ns of hold delay, far more buffers than
# the stock repair's share allows, so the repair after the tree is run
# from the post-tree script.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL         = $(BIST_FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------

export FASTROUTE_TCL        = $(BIST_FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, which is placed after routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED              = 1
export NUM_CORES            = 2
