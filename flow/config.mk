# nssar controller on the stock flow
export DESIGN_NAME = nssar_ctrl
export DESIGN_NICKNAME = nssar_ctrl
export PLATFORM = ihp-sg13g2

NSSAR_RTL ?= $(NSSAR_ROOT)/rtl/nssar_ctrl.sv
export VERILOG_FILES = $(NSSAR_RTL)
export SDC_FILE = $(NSSAR_ROOT)/flow/nssar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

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
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get their own pitches.
export MAKE_TRACKS = $(NSSAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NSSAR_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
