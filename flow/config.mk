CONTROLLER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CONTROLLER_RTL := $(abspath $(CONTROLLER_FLOW)/../rtl)

export DESIGN_NAME = controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(CONTROLLER_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROLLER_FLOW)/constraint.sdc

# post_cts.tcl reads the SDC again once the tree is built, and the flow has unset SDC_FILE by then
export CONTROLLER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CONTROLLER_FLOW)/make_tracks.tcl

# the Liberty fanout limit of 8 holds on the clock nets as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the ports are timed from the mean clock arrival, which exists only once the tree is built,
# so timing is repaired in post_cts.tcl after the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(CONTROLLER_FLOW)/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for the flow bench
export POST_FINAL_REPORT_TCL = $(CONTROLLER_FLOW)/final_report.tcl
