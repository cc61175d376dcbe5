export DESIGN_NAME = kb_wakeup
export DESIGN_NICKNAME = kb_wakeup
export PLATFORM = ihp-sg13g2
export NUM_CORES = 2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/kb_wakeup.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The core is sized for the power grid's TopMetal2 straps, not for the logic (about 600 um2).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# TIMING
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The flow passes its SDC on through write_sdc, which leaves out set_clock_gating_check,
# so the stages that repair timing read that line again from the design's SDC.
export KB_SDC = $(SDC_FILE)
export PRE_CTS_TCL = $(FLOW_DIR)/gating.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/gating.tcl
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/gating.tcl

# ROUTING
# The platform's tracks miss the cells' pin grid. Tracks on the grid and a layer adjustment
# of 0.3 halved global routing here and cut detailed routing by a third.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export USE_FILL = 1
