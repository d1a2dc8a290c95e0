# rx_logic in the stock ORFS flow on ihp-sg13g2, run by flow/run.sh

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HIPVUE_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = ihp-sg13g2

# every module in rtl/, read together by the slang front end built into yosys
export VERILOG_FILES = $(sort $(wildcard $(HIPVUE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/rx_logic.sdc

# both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# A sparse core routes faster: the detailed router spends its time on pin access.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# Outputs get no port buffer. A buffer on the ck80 port shares the word clock's net
# with the registers, and the tree builder then skips that clock (CTS-0105).
export BUFFER_PORTS_ARGS = -inputs

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 take the site
# width and row pitch.
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells placed before detailed routing break it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# A run that has not converged by then keeps its violations and fails the row.
export DETAILED_ROUTE_END_ITERATION = 10

# worst slack of each corner for hipvue/flowbench.py
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl

export NUM_CORES = 2
