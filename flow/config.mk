export DESIGN_NAME = hbc_tester
export DESIGN_NICKNAME = hbc_tester
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HBC_ROOT)/rtl/hbc_tester.sv
export SDC_FILE = $(HBC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners in every repair and report
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# pins on the top and bottom edges only: a clk pin on Metal3 at the left edge kept one spacing
# violation against VDD through twelve detailed-route iterations
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(HBC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HBC_ROOT)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread: the flow shares the machine with the simulations, and the block is small
export NUM_CORES = 1
