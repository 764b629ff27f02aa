# Sequencer on sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPOSITORY := $(abspath $(FLOW_DIR)/..)

# Design
export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(REPOSITORY)/logic/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area: at 1 MHz the speed script only adds cells and routing time
export ABC_AREA = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 35
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Placement
export PLACE_DENSITY = 0.60

# Keep a free site beside each cell. Pin access on Metal2 is the router's
# bottleneck on these cells, and the gap roughly halves its time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree within the fanout limit of 8, without the dummy loads that balance it, whose
# floating outputs have no parasitics. CTS_ARGS replaces the stock arguments, so it carries the
# cluster size and the buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -dont_use_dummy_load

# Repair timing in the hook after the tree, not in the stock step, so that it
# sees the SDC read again with propagated clocks. The flow has unset SDC_FILE
# by then, so the hook gets the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 42

# Fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
