LUBTICK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LUBTICK_ROOT := $(patsubst %/,%,$(dir $(LUBTICK_FLOW)))

# DESIGN
export DESIGN_NAME = lubtick_wake
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(LUBTICK_ROOT)/rtl/lubtick_wake.sv
export SDC_FILE = $(LUBTICK_FLOW)/lubtick_wake.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless both are named. SLOW_LIB_FILES and FAST_LIB_FILES come
# from the platform.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 30 cells. The platform's TopMetal2 straps need 13.6 um of offset and 40 um of width.
export DIE_AREA = 0 0 105 105
export CORE_AREA = 17.5 17.5 87.5 87.5
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(LUBTICK_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(LUBTICK_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
