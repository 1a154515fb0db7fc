# ----------------------------------------------------------------------------
# config.mk    ORFS settings for the calibration logic
# ----------------------------------------------------------------------------

export DESIGN_NAME     = neeso_cal
export DESIGN_NICKNAME = neeso_cal
export PLATFORM        = ihp-sg13g2

FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(FLOW_FILES)/../rtl/neeso_cal.sv
export SDC_FILE           = $(FLOW_FILES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from the SDC's text, where it is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# SDC_FILE is unset by the clock tree stage, so post_cts.tcl reads this one.
export NEESO_SDC = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70

# The platform's own tracks miss the cells' 0.48 um by 0.42 um grid.
export MAKE_TRACKS   = $(FLOW_FILES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty allows a fanout of 8 on every net, the clock tree's too.
export CTS_CLUSTER_SIZE = 6
export CTS_BUF_DISTANCE = 100

# Setup and hold are repaired in post_cts.tcl, after the SDC is read again
# with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FILES)/post_cts.tcl

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

# fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
