# ============================================================================
# config.mk : stock ORFS run of the sequencer on IHP SG13G2
# ============================================================================

FLOW_DIR                    := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME           = sequencer
export PLATFORM              = ihp-sg13g2

export VERILOG_FILES         = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE              = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND    = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES (1.08 V 125 C, 1.32 V
# -40 C) are read for the two corners, so every repair sees both.
export CORNERS               = slow fast
export HOLD_SLACK_MARGIN     = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION      = 30
export PLACE_DENSITY         = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty allows a fanout of 8, which holds for the tree's leaves too.
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid. These pitches match it, which
# cuts the routing time.
export MAKE_TRACKS           = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2

# The flow's own metrics hold only the worst slack over both corners.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
