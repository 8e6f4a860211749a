# Trim engine stock flow

export DESIGN_NAME = trim_engine
export DESIGN_NICKNAME = trim_engine
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Sources and constraints
# Yosys's own reader takes the engine's SystemVerilog, so no frontend is set.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_engine.sv
export SDC_FILE = $(FLOW_DIR)/trim_engine.sdc

# Repair hold at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Use tracks on the cell grid
# The platform's tracks miss the cells' pitch, which slows routing threefold.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Keep clock fanout within Liberty's limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
