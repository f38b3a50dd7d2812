# Calibration logic for the stock OpenROAD flow, run by flow/run.sh with THUMP_ROOT set

export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(THUMP_ROOT)/rtl/calibration.sv
export SDC_FILE = $(THUMP_ROOT)/flow/calibration.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid
export MAKE_TRACKS = $(THUMP_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(THUMP_ROOT)/flow/fastroute.tcl

# Decap cells placed before detailed routing leave violations
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
