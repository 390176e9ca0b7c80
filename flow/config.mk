CAL_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_ctrl_core
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CAL_CTRL_FLOW)/cal_ctrl.sv
export SDC_FILE = $(CAL_CTRL_FLOW)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The platform's power ring needs a core of about 100 um, far more than the logic fills.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(CAL_CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CAL_CTRL_FLOW)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells break rule M1.b, so fill takes fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
