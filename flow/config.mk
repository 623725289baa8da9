export DESIGN_NAME = controller
export PLATFORM    = ihp-sg13g2

FLOW_SOURCES := $(dir $(DESIGN_CONFIG))

export VERILOG_FILES = $(FLOW_SOURCES)../rtl/controller.sv
export SDC_FILE      = $(FLOW_SOURCES)constraint.sdc

export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.65

# timing and repair at both ends of the library
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the library's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(FLOW_SOURCES)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
