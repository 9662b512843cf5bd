FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

# DESIGN
export DESIGN_NAME = sarfwd_ctrl
export DESIGN_NICKNAME = sarfwd_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FOLDER)/sarfwd_ctrl.sdc

# SYNTHESIS
# The counters and comparators feed the sequencer's next state, which sets the slow corner's
# setup slack. The flow may swap their adder structures (this needs the hierarchical mode),
# and the four-input gates, the slowest stages there (0.44 ns for a nor4 in one run), are
# kept out.
export OPENROAD_HIERARCHICAL = 1
export SWAP_ARITH_OPERATORS = 1
export DONT_USE_CELLS = sg13g2_nor4_1 sg13g2_nor4_2 sg13g2_or4_1 sg13g2_or4_2 \
  sg13g2_nand4_1 sg13g2_and4_1 sg13g2_and4_2 sg13g2_a221oi_1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN = 0.10

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets as well. At 100 um between buffers the root
# drove 16 branches, and at 30 um the tree gains a level that keeps it within 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 30

# ROUTE
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
