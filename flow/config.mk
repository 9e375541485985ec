# ORFS configuration of the unaset host port and its self-test

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = unaset_host
export DESIGN_NICKNAME = unaset_host
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(addprefix $(abspath $(FLOW_DIR)/../rtl)/,unaset_port.sv unaset_bist.sv unaset_host.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Both corners repaired, from the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Macro side on top, SoC side below
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
