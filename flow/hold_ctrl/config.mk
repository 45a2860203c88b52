HOLD_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HOLD_CTRL_ROOT := $(abspath $(HOLD_CTRL_DIR)/../..)
HOLD_CTRL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = hold_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HOLD_CTRL_ROOT)/rtl/hold_ctrl.sv
export SDC_FILE = $(HOLD_CTRL_DIR)/constraint.sdc
# the flow unsets SDC_FILE before its post-CTS hook runs, so the hook reads this one
export HOLD_CTRL_SDC = $(SDC_FILE)

# read the SystemVerilog with the read_slang command built into Yosys
export SYNTH_HDL_FRONTEND = slang

# time both ends of the kit's range; the flow repairs at each
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOLD_CTRL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(HOLD_CTRL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# four registers and a gate in a fixed core of 16 rows, inside the power ring's margin;
# the stock grid's TopMetal straps need a core some 54 um wide and high
export DIE_AREA = 0 0 96.96 97.44
export CORE_AREA = 18.24 18.48 78.72 78.96
export PLACE_DENSITY = 0.5

# tracks on the cells' grid, and a lighter layer adjustment for global routing
export MAKE_TRACKS = $(HOLD_CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(HOLD_CTRL_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree runs in the post-CTS hook, once the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOLD_CTRL_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
