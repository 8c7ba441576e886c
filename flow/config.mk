BP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# DESIGN
export DESIGN_NAME     = bp_top
export DESIGN_NICKNAME = bp_top
export PLATFORM        = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES   = $(filter-out %/bp_cosim.sv,$(sort $(wildcard $(BP_ROOT)/rtl/*.sv)))
export SDC_FILE        = $(BP_ROOT)/flow/bp_top.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The logic's cell area is budgeted, and its paths close with room at the slow corner, so synthesis
# maps for area.
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless it is given both. It estimates wires lighter than the
# flow bench's extraction, 11 % over nominal at the slow corner, so setup is repaired to 0.15 ns.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.15

# FLOORPLAN AND PLACEMENT
# The latch files' muxes start detailed routing with about 5,000 violations at 28, 35 and 45 %; at 35 %
# they clear in 5 passes, 44 CPU-minutes, against 9 passes and 89 at 45 %, and 54 at 28 %.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(BP_ROOT)/flow/tracks.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE     = 100

# By default the tree builder pads the free registers' clock to the gated tree's latency, which put
# 1.6 ns of delay buffers in front of the D register. -no_insertion_delay keeps the free tree short.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER)

# ROUTING
export FASTROUTE_TCL        = $(BP_ROOT)/flow/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(BP_ROOT)/flow/fill.tcl

# Decap cells placed after routing break spacing to the wires, so only fillers are used, and
# they go in before detailed routing so that its checks see them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
