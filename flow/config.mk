FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = noonecho_logic
export PLATFORM    = ihp-sg13g2

# RTL
# The package comes first, then every other file that rtl/ holds when the flow starts.
LANES ?= 8
export VERILOG_FILES = $(PROJECT_DIR)/rtl/noonecho_pkg.sv \
                       $(filter-out %/noonecho_pkg.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export VERILOG_TOP_PARAMS = LANES $(LANES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# A block inside the slice, whose ports meet the analog lanes and the register bus, not pads.
export DONT_BUFFER_PORTS = 1

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# REPAIR
# Repair works on the worst 5 % of the failing endpoints, with its last-gasp pass. On paths that
# cannot be met, a repair of every endpoint ran for thousands of iterations. The last gasp once
# gained 3 ps in 140 iterations and was left out; with the lag's realignment in the training logic
# the lane select into the echo votes came out 3 ps short without it and 179 ps over with it
# (make flow STAGE=grt, 6.0 CPU minutes).
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 0

# PLACEMENT
# A free site on each side of every cell cuts the routers' pin access by a factor of five or more.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# FLOORPLAN
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The stock arguments, without the dummy loads that balance the tree's branches (about 360 cells).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC_FILE = $(SDC_FILE)

# ROUTE
# Decap cells break the kit's rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
