# =============================================================================
# config.mk  --  stock flow settings of the trim search logic
# =============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
export DESIGN_NAME        = trim_search
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/trim_search.sv)
export SDC_FILE           = $(FLOW_DIR)/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Repair and report at both Liberty extremes, so the flow does not close hold
# at the typical corner alone.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan
# The power ring wants a core of at least 100 um and 20 um around it. The core
# snaps to 218 sites by 27 rows (104.64 um by 102.06 um).
export DIE_AREA           = 0 0 145 145
export CORE_AREA          = 20 20 125 125
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# The kit's Liberty limits every output to a fanout of 8, tree buffers too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export OR_SEED            = 1

# Plain fillers only. The platform's decap cells break the kit's rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
