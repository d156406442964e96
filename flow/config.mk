# ibamix3 sequencer on the stock OpenROAD flow, IHP SG13G2
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ibamix3_seq
export DESIGN_NICKNAME = ibamix3_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/ibamix3_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and grid
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60
export PDN_TCL = $(SEQ_FLOW_DIR)/pdn.tcl

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty limits every net to a fanout of 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and less routing capacity per layer
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Filler only. Decap cells dropped in after detailed routing are never checked.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
