# wispram logic through the stock ihp-sg13g2 flow; DESIGN_NAME comes from flow/run.sh

export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE = $(FLOW_PROJECT)/flow/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners, so repair sees the fast hold paths as well as the slow setup paths
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export CORE_MARGIN = 17.5

# The platform's tracks are off the cell grid
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Liberty caps every net at a fanout of 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing is repaired after the tree by post_cts.tcl. The CTS step unsets SDC_FILE, so the SDC
# reaches it under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_PROJECT)/flow/post_cts.tcl
export FLOW_SDC = $(SDC_FILE)

# The fill runs after detailed routing, so it takes filler cells only and no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack by corner and area, for flow/figures.py
export POST_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/final_figures.tcl
