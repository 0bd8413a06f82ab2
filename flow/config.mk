# ORFS configuration of the test-mode logic on ihp-sg13g2
FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = shuteye_testmode
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_FILES)/../rtl/shuteye_testmode.sv
export SDC_FILE = $(FLOW_FILES)/shuteye_testmode.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping: the clocks leave hundreds of ns, and every cell leaks while idle
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# Repair at both of the platform's Liberty corners (SLOW_LIB_FILES, FAST_LIB_FILES)
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Liberty allows a fanout of 8, which binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS = $(FLOW_FILES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# Decap cells placed before detailed routing leave violations
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
