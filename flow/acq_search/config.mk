# ----------------------------------------------------------------------------------------------------
# config.mk: ORFS settings of acq_search on ihp-sg13g2
# ----------------------------------------------------------------------------------------------------

FOLDER  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT := $(abspath $(FOLDER)/../..)

export DESIGN_NAME = acq_search
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/acq_search.sv
export SDC_FILE           = $(FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# ----------------------------------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, which slows detailed routing, so they are laid anew.
export MAKE_TRACKS   = $(FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FOLDER)/fastroute.tcl

# The fill is placed after detailed routing, where the kit's decap cells are not clean, so it holds
# fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
