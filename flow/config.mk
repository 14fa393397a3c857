# ==============================================================================
# config.mk  ORFS design configuration of the self-test logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = talro_selftest
export DESIGN_NICKNAME    = talro_selftest
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/talro_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/talro_selftest.sdc

# Logic is mapped for a0, the faster clock, not for the first one in the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The flow repairs and reports at both corners in one session. Sign-off
# timing of the routed database is done apart, one corner at a time.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well as the data nets.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# Port delays count from the mean clock arrival, which exists only once the
# tree is built, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export TALRO_SDC              = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after detailed routing short to the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
