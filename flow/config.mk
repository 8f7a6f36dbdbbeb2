# Controller on ihp-sg13g2, for the stock OpenROAD-flow-scripts flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/controller.sv
export SDC_FILE = $(FLOW_DIR)/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping gave a quarter fewer cells and more setup slack after repair than speed mapping.
# The period is given here because the flow cannot read it from the SDC's variable.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Liberty of the kit, with both timing corners repaired
export TYP_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# At 40 % the global router overflowed after the timing repair of the direct path's and re-arm's
# logic (GRT-0116), and at 35 % it routes clean.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# Clock tree
# Liberty's fanout limit of 8 holds on the clock too, so leaf clusters stay at 8 sinks and
# the root gets buffers along the way.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cells' grid, and a global router that leaves room for the detailed one.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Plain fillers only. The flow places them after detailed routing, where the decap cells'
# Metal1 inside the row would meet the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
