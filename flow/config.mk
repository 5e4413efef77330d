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

# liberty's fanout limit of 8 binds the clock tree too; no delay buffers, which would
# balance the one register on clk against the gated branches at the full clock rate
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -no_insertion_delay

# tracks on the cells' grid, with more room for the global router
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# the johnson lines, passes, busy and trip move while a pulse circulates, so each
# input drives its first gate without a port buffer
export BUFFER_PORTS_ARGS = -outputs

# plain fillers, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
