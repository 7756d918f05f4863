ALTSTROBE_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = altstrobe_top
export DESIGN_NICKNAME = altstrobe
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(ALTSTROBE_FLOW)../rtl/*.sv))
export SDC_FILE           = $(ALTSTROBE_FLOW)altstrobe.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Sized for the 0.25 mm2 limit at under 60% use, with room for the rings.
export DIE_AREA    = 0 0 700 700
export CORE_AREA   = 20 20 680 680
export MAKE_TRACKS = $(ALTSTROBE_FLOW)make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the leaves of the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(ALTSTROBE_FLOW)fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
