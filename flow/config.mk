# ============================================================================
# config.mk  Stock flow settings of the sequencer
# ============================================================================

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME            = sequencer
export DESIGN_NICKNAME        = sequencer
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_TOP_PARAMS     = COUNT_LENGTH 1024 LINE_LENGTH 1235
export SDC_FILE               = $(SEQUENCER_FLOW)/sequencer.sdc
export SEQUENCER_SDC          = $(SEQUENCER_FLOW)/sequencer.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(SEQUENCER_FLOW)/make_tracks.tcl

# Plain filler only, no decap cells
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL          = $(SEQUENCER_FLOW)/fastroute.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(SEQUENCER_FLOW)/corner_slack.tcl
