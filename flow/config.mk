# The sequencer in OpenROAD-flow-scripts, platform ihp-sg13g2, at 20 MHz.
# flow/run.sh passes this file as DESIGN_CONFIG; the paths count from this folder.
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# The source is SystemVerilog, read by Yosys' built-in slang frontend.
export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/sequencer.sdc

# Timing repair at both corners of the kit's standard cells, not at one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# About 200 cells in a small core, spread out: at a placement density of 0.6 the detailed
# router needed six iterations and 90 s, at 0.35 four iterations and 30 s.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.35

# Pins on the top and bottom edges only: on the left and right edges a Metal3 pin landed beside
# the power ring's via stacks at the ends of the rows, and the detailed router took 30
# iterations and 5 minutes to clear the one spacing violation there.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and the global router's layer adjustment
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# Fillers without decap cells, whose metal is not clean beside the routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread for every tool, and a fixed seed for the detailed router
export NUM_CORES = 1
export OR_SEED = 1
