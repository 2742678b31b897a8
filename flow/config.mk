# robgear_logic on ihp-sg13g2 through the stock ORFS flow (flow/run.sh)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = robgear_logic
export DESIGN_NICKNAME = robgear_logic
export PLATFORM = ihp-sg13g2

# source and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ROOT)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# The core ring needs the platform's 17.5 um margin and its stripes a core of
# about 100 um. A 110 um core leaves the rows near 80 % full.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 17.5 17.5 127.5 127.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.80

# clock tree
# The Liberty's fanout limit of 8 binds the tree too. At a buffer distance of
# 100 um the root of clk_ref drove 16 leaf buffers, at 50 um it stays within 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# no decap cells, which break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports for flow/figures.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
