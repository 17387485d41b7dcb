export DESIGN_NAME = wavrel_cal
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/wavrel_cal.sv)
export SDC_FILE = $(FLOW_DIR)/wavrel_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing: the platform's fastroute.tcl is bypassed so that the adjustment applies
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

export NUM_CORES = 2
export TMPDIR = /tmp
