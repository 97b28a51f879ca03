# sinc3 decimator through the stock OpenROAD flow on ihp-sg13g2

project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sinc3_decimator
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(project)/rtl/sinc3_decimator.sv
export SDC_FILE = $(project)/flow/sinc3_decimator.sdc

# run size and seeds
export NUM_CORES = 2
export OR_SEED = 1

# The detailed router needs fewer passes at 30% than at 40%, which cut the
# flow from 246 s to 170 s of wall time.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# The flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The library's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks are off the cells' grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(project)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
