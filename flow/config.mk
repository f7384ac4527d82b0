export DESIGN_NAME = budra_logic
export PLATFORM    = ihp-sg13g2

FLOW_DESIGN := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(FLOW_DESIGN)/..)

export VERILOG_FILES = $(PROJECT)/rtl/budra_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN)/constraint.sdc

# SYNTHESIS
# Q-only flops are kept out, so the DAC complements come from Q_N as in cells/budra_logic.spice
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# FLOORPLAN
# The core ring needs the 17.5 um margin and the TopMetal straps a core over 53 um wide
export DIE_AREA  = 0 0 99.84 98.28
export CORE_AREA = 18.24 18.9 81.6 79.38
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DESIGN)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN)/fastroute.tcl

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
# No decaps in the fill, and the fillers go in before detailed routing, where they route clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN)/fill.tcl
