# nssar controller on the stock flow
export DESIGN_NAME = nssar_ctrl
export DESIGN_NICKNAME = nssar_ctrl
export PLATFORM = ihp-sg13g2

NSSAR_RTL ?= $(NSSAR_ROOT)/rtl/nssar_ctrl.sv $(NSSAR_ROOT)/rtl/sg13g2_lgcp_1.sv
export VERILOG_FILES = $(NSSAR_RTL)
export SDC_FILE = $(NSSAR_ROOT)/flow/nssar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area
# The 31.25 ns clock leaves ample slack, so the area script and ripple-carry adders are used. The speed
# script's buffering and the stock flow's Kogge-Stone carries added about a quarter to the cell area,
# and the Kogge-Stone carries drew about 3 uW more in normal operation.
export ABC_AREA = 1
export SYNTH_OPERATIONS_ARGS = -extra-map $(NSSAR_ROOT)/flow/lcu_ripple.v

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair both corners
# The stock flow repairs only the corner it loads, so both libraries are listed here.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree included, so clusters hold 8 sinks at most.
# The 2x buffer alone and no insertion delay keep the tree's power down: the 4x buffers that the tree
# took as well drew about 5 uW more in normal operation. Balancing the clock gates'
# subtrees against the ungated registers put a chain of 18 buffers in the root, which ran every cycle.
# The gated registers then see the clock later than the ungated ones, and the flow repairs the hold
# paths between them instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 \
  -buf_list {sg13g2_buf_2} -no_insertion_delay

# Routing grid
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get their own pitches.
export MAKE_TRACKS = $(NSSAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NSSAR_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
