PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = ssece_ctrl
export DESIGN_NICKNAME = ssece_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ssece_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# The platform's Liberty copies are older than the kit's, so every corner reads the kit.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired against both corners with room for the 5 % derate.
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
# The platform's tracks miss the cell grid, which slows the detailed router down.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
