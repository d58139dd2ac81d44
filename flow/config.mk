# th_sequencer on ihp-sg13g2, the DESIGN_CONFIG of flow/flow.sh
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = th_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/th_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners. The flow times them together in one session, which lands
# within about 25 ps of the timing with one corner loaded, so it repairs to a 50 ps margin.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Clock tree. The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Plain fillers only. The platform's list adds decaps after detailed routing, and their own
# Metal1 was never seen by the router.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Limits by count, fixed seed
export DETAILED_ROUTE_END_ITERATION = 20
export OR_SEED = 1
