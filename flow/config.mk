# ============================================================================
# config.mk   Stock flow settings for the sequencer
# ============================================================================
# FLOW_ROOT is the project's root, set by flow/run_flow.sh.

export DESIGN_NAME        = pufrise_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/pufrise_seq.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# floorplan and placement
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# The platform's tracks miss the cells' grid, and Liberty's fanout limit of 8
# binds the clock tree as well.
export MAKE_TRACKS        = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_ROOT)/flow/fastroute.tcl
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
