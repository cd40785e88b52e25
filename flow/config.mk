# ORFS design configuration of losctl on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOSCTL_RTL ?= $(FLOW_DIR)/../rtl/losctl.sv

export DESIGN_NAME = losctl
export DESIGN_NICKNAME = losctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(LOSCTL_RTL))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the CTS step, so the post-CTS hook finds it under this name
export LOSCTL_SDC = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 17.5
export PLACE_DENSITY = 0.75
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
