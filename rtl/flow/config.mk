# Sinc3 decimator on IHP SG13G2
export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../sinc3.sv)
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both corners in one session, so that hold is fixed where it binds
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Small core
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill without decap cells, which break the rules when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack at each corner on its own
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
