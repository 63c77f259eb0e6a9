export DESIGN_NAME = quantizer
export DESIGN_NICKNAME = quantizer
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/quantizer.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Small buffers keep the ring trees,
# which run at 30 MHz and more with 16 sinks each, from burning power.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# ROUTING
# Tracks on the cells' grid and a lighter layer adjustment, because the platform's tracks miss it.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
