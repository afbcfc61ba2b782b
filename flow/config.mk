export DESIGN_NAME = cal_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLORGA_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE           = $(FLORGA_ROOT)/flow/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = SETTLE_CYCLES 50

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# CORNERS
# The stock flow repairs one corner unless both are listed.
export CORNERS           = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so both files are replaced.
export MAKE_TRACKS   = $(FLORGA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLORGA_ROOT)/flow/fastroute.tcl

# Decap cells are clean only when placed before detailed routing, so the fill after it takes fillers alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
