flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

# DESIGN
export DESIGN_NAME = tusvel_ctrl
export DESIGN_NICKNAME = tusvel_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/tusvel_ctrl.sv)
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power grid's TopMetal1 straps need a core at least 54 um wide (PDN-0185), far more than
# the cells need.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, and the clock tree is held to it as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
# Fillers without decap cells, placed before detailed routing so that the router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(flow_dir)/fill.tcl
