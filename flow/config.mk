ALTSTROBE_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = altstrobe_top
export DESIGN_NICKNAME = altstrobe
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(ALTSTROBE_FLOW)../rtl/*.sv))
export SDC_FILE           = $(ALTSTROBE_FLOW)altstrobe.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# THREADS
# A fixed count in place of the machine's nproc, matching CI's two cores. A 1,900-instance block gave the same
# layout for the same CPU time at 1, 2 and 4 threads, but global placement at 8 has taken several times the CPU.
export NUM_CORES = 2

# FLOORPLAN
# ABC's buffers are counted by CORE_UTILIZATION and removed at placement, so the core is given outright. It
# is twice the synthesized cell area (0.251 mm2), so that the padded cells fill about 70% of it.
export DIE_AREA    = 0 0 745 745
export CORE_AREA   = 17.5 17.5 727.5 727.5
export MAKE_TRACKS = $(ALTSTROBE_FLOW)make_tracks.tcl

# PLACEMENT
# Two free sites each side of every cell. Most of the detailed router's first-pass violations are Metal2 shorts
# and spacing beside the cells' pins, and on a 1,900-instance block the gaps cut its CPU time by two fifths.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# CLOCK TREE
# Liberty's fanout limit of 8 binds the leaves of the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(ALTSTROBE_FLOW)fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
