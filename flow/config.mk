# ----------------------------------------------------------------------------
# config.mk  Controller configuration for the ORFS flow
# ----------------------------------------------------------------------------
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---- design ----------------------------------------------------------------
export DESIGN_NAME              = kulon_ctrl
export DESIGN_NICKNAME          = kulon_ctrl
export PLATFORM                 = ihp-sg13g2
export VERILOG_FILES           ?= $(abspath $(flow_dir)/../rtl/kulon_ctrl.sv)
export SDC_FILE                 = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND       = slang

# ---- corners ---------------------------------------------------------------
# The flow repairs only the corners it is given, so both extremes are listed.
export CORNERS                  = slow fast
export SETUP_SLACK_MARGIN       = 0.1
export HOLD_SLACK_MARGIN        = 0.1

# ---- floorplan and placement -----------------------------------------------
export CORE_UTILIZATION         = 35
export PLACE_DENSITY            = 0.60

# ---- clock tree ------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100

# ---- routing ---------------------------------------------------------------
export MAKE_TRACKS              = $(flow_dir)/make_tracks.tcl

# An empty FASTROUTE_TCL makes the flow take ROUTING_LAYER_ADJUSTMENT in
# place of the platform's 0.05.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ---- fill ------------------------------------------------------------------
# Decap cells are left out of the row fill, and there is no metal fill.
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL                 = 0

# ---- reports ---------------------------------------------------------------
export POST_FINAL_REPORT_TCL    = $(flow_dir)/report_corners.tcl
