# fait_cal on ihp-sg13g2, stock ORFS flow

FAIT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FAIT_ROOT := $(abspath $(FAIT_FLOW)/..)

export DESIGN_NAME = fait_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FAIT_ROOT)/rtl/fait_cal.sv
export SDC_FILE      = $(FAIT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow unsets SDC_FILE before CTS, so the post-CTS hook reads it from here
export FAIT_SDC_FILE = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um with 20 um around it. Rows snap
# to whole row heights (3.78) from the die origin, so the core starts at 22.68 in
# y, and every core edge is also on the track grid.
export DIE_AREA  = 0 0 141.6 147.42
export CORE_AREA = 20.16 22.68 121.44 124.74
export MAKE_TRACKS  = $(FAIT_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FAIT_FLOW)/fastroute.tcl
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 holds on clock nets too, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FAIT_FLOW)/post_cts.tcl

# Route and finish
export OR_SEED = 17
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
