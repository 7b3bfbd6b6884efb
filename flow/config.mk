#---------------------------------------------------------------------------
# config.mk  ORFS configuration of the march self-test
#---------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

#--- design ----------------------------------------------------------------------
export DESIGN_NAME        = march_bist
export DESIGN_NICKNAME    = march_bist
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)../rtl/march_bist.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#--- corners -----------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

#--- floorplan and placement ---------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, which slows routing threefold.
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

#--- clock tree ----------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

#--- repair and routing ----------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Decap cells placed before detailed routing leave DRC errors.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The latest output arrival, for the self-test's d_cosim delay
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)arrival.tcl

export OR_SEED   = 42
export NUM_CORES = 1
