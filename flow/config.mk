export DESIGN_NAME = snorx_logic
export DESIGN_NICKNAME = snorx_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/snorx_logic.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# repair against both corners at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
# Two free sites beside every cell keep neighbouring pins' Metal2 access apart. Pin access ran
# about seven times and detailed routing twice as fast as at 60 % utilisation without them.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
# timing-driven global placement took four fifths of its CPU, and repair after global route still closes setup
export GPL_TIMING_DRIVEN = 0

# the platform's tracks are off the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# detailed routing without wrong-way Metal2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/detail_route.tcl

# Liberty limits fanout to 8, on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decaps next to routed wires break the rules, so fill without them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the metrics reports feed nothing that the bench reads
export SKIP_REPORT_METRICS = 1
# idle OpenMP threads sleep instead of spinning, which cut placement CPU by a quarter with the same result
export OMP_WAIT_POLICY = PASSIVE
