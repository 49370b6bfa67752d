# Maupil logic on the stock ihp-sg13g2 platform

MAUPIL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MAUPIL_ROOT := $(abspath $(MAUPIL_FLOW)/..)

export DESIGN_NAME = maupil_logic
export DESIGN_NICKNAME = maupil
export PLATFORM = ihp-sg13g2

# ORFS reads SystemVerilog through Yosys's built-in read_slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(MAUPIL_ROOT)/rtl/*.sv))
export SDC_FILE = $(MAUPIL_FLOW)/maupil.sdc

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Rebuild timing after the tree from the project's SDC. SDC_FILE is unset by
# then, so post_cts.tcl reads the path from MAUPIL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export MAUPIL_SDC = $(MAUPIL_FLOW)/maupil.sdc
export POST_CTS_TCL = $(MAUPIL_FLOW)/post_cts.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' own grid. With the platform's tracks the
# detailed router started from 1197 violations and took 316 s against 86 s.
export MAKE_TRACKS = $(MAUPIL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MAUPIL_FLOW)/fastroute.tcl

# Fill without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(MAUPIL_FLOW)/pre_route_fill.tcl
