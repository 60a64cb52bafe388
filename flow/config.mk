# ==============================================================================
# config.mk : ORFS configuration for the look-ahead filter
# ==============================================================================
FILTER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FILTER_ROOT := $(abspath $(FILTER_FLOW)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = lookahead_filter
export DESIGN_NICKNAME    = lookahead_filter
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FILTER_ROOT)/rtl/lookahead_filter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FILTER_FLOW)/constraint.sdc
export FILTER_SDC         = $(FILTER_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 3125


# Lets the flow choose and swap multiplier and adder architectures for timing
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FILTER_FLOW)/make_tracks.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.20

# Timing repair runs after the tree from POST_CTS_TCL, with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FILTER_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(FILTER_FLOW)/fastroute.tcl
