# SAR logic through the stock OpenROAD flow (ORFS) on ihp-sg13g2
# benches/flow.py passes this file as DESIGN_CONFIG and a work folder outside the flow.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time both corners
# The flow repairs only the corners it is given; hold repair aims 0.1 ns past zero.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep the block small
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Pins on the top and bottom edges only
# On the left and right edges, the Metal3 pins meet the via stacks from the followpins to
# the ring: one spacing violation there took 24 of 27 detailed routing iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and fewer detours in global routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst setup and hold slack at each corner, after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
