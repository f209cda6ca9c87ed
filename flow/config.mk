# ============================================================================
# config.mk   ORFS design configuration of the sinc3 decimator
# ============================================================================

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ts_sinc3
export DESIGN_NICKNAME = ts_sinc3
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/ts_sinc3.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# A 1 MHz clock leaves hundreds of nanoseconds, so synthesis maps for area
export ABC_AREA = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Repair sees both libraries, so hold is fixed at the fast corner too

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_SOURCE)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The library's fanout limit of 8 binds the tree as well

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Decap cells are left out of the fill, because they are only clean when
# placed before detailed routing

export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED       = 4217
