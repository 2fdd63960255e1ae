export DESIGN_NAME = milan_seq
export DESIGN_NICKNAME = milan_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MILAN_ROOT)/rtl/milan_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MILAN_ROOT)/flow/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both are loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(MILAN_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(MILAN_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
