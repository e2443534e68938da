# habsp_ctrl through the stock flow for ihp-sg13g2
export DESIGN_NAME     = habsp_ctrl
export DESIGN_NICKNAME = habsp_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(HABSP_ROOT)/rtl/habsp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HABSP_ROOT)/logic/flow/habsp_ctrl.sdc

# The platform reads the period for ABC out of the SDC with a pattern that our
# SDC does not match, so we give the DIVM period here.
export ABC_CLOCK_PERIOD_IN_PS = 5758

# The post-CTS repair sources the SDC again, and SDC_FILE is unset by then
export HABSP_SDC = $(HABSP_ROOT)/logic/flow/habsp_ctrl.sdc

# Corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree. Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, with the tree marked as built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HABSP_ROOT)/logic/flow/post_cts.tcl

# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(HABSP_ROOT)/logic/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HABSP_ROOT)/logic/flow/fastroute.tcl

# Decap cells break the routing rules next to the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
