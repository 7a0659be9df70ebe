# husvec_cal flow settings

export DESIGN_NAME = husvec_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/husvec_cal.sv
export SDC_FILE = $(DESIGN_DIR)/husvec_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow drops SDC_FILE before clock tree synthesis, so the post-CTS step finds the SDC under this name.
export HUSVEC_SDC = $(DESIGN_DIR)/husvec_cal.sdc

# floorplan
# The stock power ring needs a core of about 100 um, so the block is far larger than its cells.
# Core edges sit on the site grid of 0.48 um by 3.78 um.
export DIE_AREA = 0 0 158.4 158.76
export CORE_AREA = 19.2 18.9 139.2 139.86
export PLACE_DENSITY = 0.6

# corners
# Repair at both corners; without CORNERS the flow repairs at the typical one alone.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty allows a fanout of 8, which binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# routing
# The platform's tracks miss the cells' grid; these route in a third of the time.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED = 1

# Fill without decap cells, which break the Metal1 spacing rule.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
