# =============================================================================
# config.mk  ametap_ctrl through the stock ihp-sg13g2 flow
# =============================================================================
AMETAP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AMETAP_ROOT := $(abspath $(AMETAP_FLOW)/../..)
AMETAP_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
ifeq ($(wildcard $(AMETAP_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib),)
  $(error config.mk: no sg13g2 Liberty under PDK_ROOT ($(PDK_ROOT)))
endif

# ---- design
export DESIGN_NAME        = ametap_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(AMETAP_ROOT)/rtl/ametap_ctrl.sv
export SDC_FILE           = $(AMETAP_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- liberty
# The kit's own views under PDK_ROOT (revision 0.1.4), not the platform's older copies; the flow
# repairs the slow and the fast corner, synthesis and power take the typical one.
export SLOW_LIB_FILES     = $(AMETAP_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(AMETAP_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(AMETAP_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)
export CORNERS            = slow fast

# ---- floorplan
# 30 %: at 40 % the incremental global route after timing repair met full tiles and stopped.
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.50
export MAKE_TRACKS        = $(AMETAP_FLOW)/make_tracks.tcl

# ---- timing repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
# The worst path, then 5 % of the other failing ones.
export TNS_END_PERCENT    = 5

# ---- clock tree
# Liberty's fanout limit of 8 holds on the tree too: clusters of 8 leaves, and a buffer every
# 100 um on the way to them.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing
export FASTROUTE_TCL      = $(AMETAP_FLOW)/fastroute.tcl

# ---- fill
# Fill cells without decaps, placed before detailed routing (fill.tcl).
export FILL_CELLS         =
export AMETAP_FILL_CELLS  = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(AMETAP_FLOW)/fill.tcl

# ---- run
export NUM_CORES         ?= 1
