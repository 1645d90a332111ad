# SOURCES
export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = shrike_logic
export DESIGN_NICKNAME = shrike_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/shrike_ctrl.sv \
                       $(PROJECT_DIR)/rtl/shrike_trim.sv \
                       $(PROJECT_DIR)/rtl/shrike_logic.sv

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the path is passed again.
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)

# CORNERS
# VDDD spans 1.08 to 1.32 V over 0 to 70 C, inside the slow and fast views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# FLOORPLAN
# The core ring of the stock grid needs the 17.5 um margin around a small core.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.70

# TRACKS AND ROUTING
# The platform's tracks miss the cells' 0.48 x 0.42 grid, which slows routing.
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Fill runs after routing, where decap cells can clash with the routes, so it uses fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# REPORTS
# Worst slack of each corner, beside the flow's own worst over both.
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl

export NUM_CORES ?= 2
