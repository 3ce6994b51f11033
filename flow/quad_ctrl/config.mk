# quad_ctrl through the stock OpenROAD flow on ihp-sg13g2 (run by flow/control_flow.py)
QUAD_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
QUAD_CTRL_ROOT := $(abspath $(QUAD_CTRL_FLOW)/../..)

export DESIGN_NAME = quad_ctrl
export DESIGN_NICKNAME = quad_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(QUAD_CTRL_ROOT)/rtl/quad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(QUAD_CTRL_FLOW)/constraint.sdc
export QUAD_CTRL_SDC = $(SDC_FILE)

# Both corners are repaired, with some hold margin on top.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The stock power ring needs a core of about 100 um and 20 um around it.
export DIE_AREA = 0 0 141.12 143.64
export CORE_AREA = 20.16 22.68 120.96 120.96
export PLACE_DENSITY = 0.35

# Routing grid on the cells' pitch
export MAKE_TRACKS = $(QUAD_CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(QUAD_CTRL_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in post_cts.tcl, with port delays taken from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(QUAD_CTRL_FLOW)/post_cts.tcl

# Decap cells next to routed wires break the rules, so fill with plain filler only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
