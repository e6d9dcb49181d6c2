# chop_ctrl on the sg13g2 standard cells

# Paths of this folder and of the project
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = chop_ctrl
export DESIGN_NICKNAME = chop_ctrl

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/chop_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/chop_ctrl.sdc

# Timing repair after the tree reads the SDC again, but SDC_FILE is unset by then
export CHOP_SDC = $(SDC_FILE)

# Every output under the project's build folder
export WORK_HOME = $(PROJECT_DIR)/build/flow
export NUM_CORES = 2

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is sized for the platform's TopMetal stripes rather than for the cells.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Repair waits for post_cts.tcl, where the SDC is read again with the selected clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fillers without decaps go in ahead of detailed routing, so the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Worst slack at each corner, DRC, antenna and unrouted counts
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/closure.tcl
