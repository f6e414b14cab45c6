# ---------------------------------------------------------------------------
# config.mk  -  sopra_ctrl design settings for the stock flow
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# design
export DESIGN_NAME            = sopra_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(ROOT_DIR)/rtl/sopra_ctrl.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the hooks run, so they read this one.
export SOPRA_SDC_FILE         = $(FLOW_DIR)/constraint.sdc

# library corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# synthesis
export SYNTH_ARGS             = -noabc

# floorplan on the 0.48 um site and 3.78 um row grid, about 45% utilised
export DIE_AREA               = 0 0 240.0 245.7
export CORE_AREA              = 24.0 26.46 216.0 219.24
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl

# placement
export PLACE_DENSITY          = 0.60

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# routing
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# filler without decap cells, which break M1.b
export FILL_CELLS             = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
