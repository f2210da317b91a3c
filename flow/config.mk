# motmux sequencer in the OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = motmux_seq
export DESIGN_NICKNAME = motmux_seq
export PLATFORM = ihp-sg13g2

# Route the netlist that ngspice simulates. The flow's synthesis step only copies it.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/motmux_seq.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset once the tree is built, so post_cts.tcl reads the constraints under this name.
export MOTMUX_SDC = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is a whole number of sites (0.48 um) and rows (3.78 um) wide, so it stays above 100 um
# per side after snapping. The margin holds the platform's power ring.
export DIE_AREA = 0 0 148.8 147.42
export CORE_AREA = 19.2 18.9 129.6 128.52

# tracks and routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# The kit's Liberty limits fanout to 8, and that binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for the run script
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
