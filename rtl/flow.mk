# Sequencer design for the OpenROAD flow

FLOW_RTL := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_RTL)/sequencer.sv
export SDC_FILE = $(FLOW_RTL)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_RTL)/flow_tracks.tcl

# Clock tree
# The kit's Liberty limits fanout to 8, which binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_RTL)/flow_fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
