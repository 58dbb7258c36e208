# ==============================================================================
# config.mk  OpenROAD flow settings of the search logic
# ==============================================================================

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES          = $(DESIGN_DIR)/../rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named. SLOW_LIB_FILES and
# FAST_LIB_FILES are the platform's. Hold is repaired 0.1 ns past zero so that
# the extracted slack stays positive after routing.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid of 0.48 um by 0.42 um.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Pins stay off the left and right edges, where the ring's via stacks meet
# every row. A clock pin beside one held the router for 27 passes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Fill and reports
# ------------------------------------------------------------------------------
# Decap cells break the kit rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
