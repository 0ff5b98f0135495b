# Wake-up sequencer in the stock flow

export DESIGN_NAME = wake_sequencer
export PLATFORM    = ihp-sg13g2

# SEQUENCER_ROOT is the project's root, set by flow/run.sh
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE      = $(SEQUENCER_ROOT)/flow/constraint.sdc

# Timing at both library corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), which
# bracket the macro's 1.08 to 1.32 V and -20 to 85 C. The 5% derate is in the SDC.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# A fixed floorplan: 8 flip-flops and about 40 other cells (about 790 um2) on a 60.48 um
# square core of 16 rows, on the site and row grid, inside the platform's 17.5 um margin for
# the TopMetal power ring and wide enough for one pair of TopMetal stripes.
export DIE_AREA  = 0 0 95.04 98.28
export CORE_AREA = 17.28 18.9 77.76 79.38
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too: clusters of 8 sinks at most, and a
# buffer distance for the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and 30% of the routing layers held back in global routing.
export MAKE_TRACKS   = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack at each corner, written after the final report
export POST_FINAL_REPORT_TCL = $(SEQUENCER_ROOT)/flow/corner_slack.tcl
