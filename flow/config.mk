# ============================================================================
# config.mk    Stock ORFS settings of the controller
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = hilrow_controller
export DESIGN_NICKNAME    = hilrow_controller
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/hilrow_controller.sv
export SDC_FILE           = $(FLOW_DIR)/hilrow_controller.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named.

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on the clock tree too, so the leaf
# clusters stay at 8 sinks and the root is buffered by distance.

export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# Decap cells are left out of the fill to keep detailed routing clean.

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
