FLOW_DESIGN_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = krill_ctrl
export DESIGN_NICKNAME = krill_ctrl

export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)../rtl/krill_ctrl.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)krill_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.3 ns, so that the routed controller keeps at least 0.2 ns at the fast corner.
export HOLD_SLACK_MARGIN = 0.3

# FLOORPLAN
# The power straps need a core far larger than the cells.
export CORE_UTILIZATION = 5
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)fastroute.tcl
