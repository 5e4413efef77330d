export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, with more room for the global router
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# the johnson lines, passes, busy and trip move while a pulse circulates, so each
# input drives its first gate without a port buffer
export BUFFER_PORTS_ARGS = -outputs

# plain fillers, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
