export DESIGN_NAME = lm_ctrl
export DESIGN_NICKNAME = lm_ctrl
export PLATFORM = ihp-sg13g2

# SOURCES
# Paths count from the project's root, where flow/run_flow.py starts make.
export VERILOG_FILES = rtl/lm_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/lm_ctrl.sdc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = flow/tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl
export PRE_FLOORPLAN_TCL = flow/hand_cells.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Only the clock gate's output gets a tree. clk_gated and clk_gated_n feed hand
# cells, which the tree builder would have to reconnect.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -clk_nets clk_fsm

# FILL
# Fillers only. Decap cells as fill are a known trap of this flow on ihp-sg13g2.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# PORTS
# search and done drive their NAND gates, and go and valid leave their latches,
# with no port buffer in between, as in the RTL.
export DONT_BUFFER_PORTS = 1

# PLACEMENT
# Timing-driven global placement buffers nets ahead of dont_touch loads and
# stops (RSZ-3006 on state[0] ahead of ready_driver).
export GPL_TIMING_DRIVEN = 0

# RUN
export NUM_CORES = 2
