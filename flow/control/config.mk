# Control logic through the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = ladder_control
export DESIGN_NICKNAME = ladder_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/ladder_control.sv
export SDC_FILE = $(FLOW_DIR)/ladder_control.sdc

# Repair both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# Placement grows the 7,000 um2 of synthesis to about 11,300 um2. A 120 um core held
# that at 81 % and detailed routing did not converge, so the core is 160 um.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.5

# Clock tree within the Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(ROOT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(ROOT_DIR)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
