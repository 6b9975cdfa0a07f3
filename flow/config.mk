export DESIGN_NAME = tm_seq
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME := $(abspath $(FLOW_SOURCE)..)

export VERILOG_FILES = $(PROJECT_HOME)/rtl/tm_seq.sv
export SDC_FILE = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core ring and the TopMetal straps need about 60 um of core
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid, so routing gets its own
export MAKE_TRACKS = $(FLOW_SOURCE)tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Filler cells only, without the decaps of the platform's list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
