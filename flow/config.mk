# ------------------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow (ORFS) for the sequencer on ihp-sg13g2
# ------------------------------------------------------------------------------------------
# Run by flow/run_flow.sh as make -C $FLOW_HOME DESIGN_CONFIG=<this file>, with WORK_HOME
# under build/flow. Paths count from this file's folder.

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/..)
SEQ_KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
# the flow unsets SDC_FILE before CTS; post_cts.tcl reads it under this name
export SEQ_SDC_FILE       = $(SDC_FILE)

# ---- libraries: the kit's views, slow and fast repaired at once --------------------------
export TYP_LIB_FILES  = $(SEQ_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(SEQ_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# ---- floorplan -----------------------------------------------------------------------------
# 135 cells of 2,355 um^2 after synthesis: 40 % gives a core of 76 x 72 um, and the router
# finishes clean in four passes. The margin holds the platform's two power rings: 4.5 um
# offset, two 5 um rings and 2 um between them make 16.5 um.
export CORE_UTILIZATION  = 40
export CORE_MARGIN       = 17.5
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(SEQ_FLOW_DIR)/make_tracks.tcl

# ---- clock tree ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too: eight sinks a leaf at most.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ---- timing repair -------------------------------------------------------------------------
# The port budgets follow the tree, so the repair after CTS runs in post_cts.tcl once the
# SDC is read again. The hold margin covers the flow's estimate against the extracted
# layout, one corner at a time.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ---- routing -------------------------------------------------------------------------------
export FASTROUTE_TCL        = $(SEQ_FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(SEQ_FLOW_DIR)/pre_route.tcl
# fillers without decap cells, placed ahead of detailed routing (pre_route.tcl)
export SEQ_FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
export FILL_CELLS           =
# fixed seed of the detailed router
export OR_SEED              = 1
