# Conversion control on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tac_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tac_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Keep the SDC's path for the tree step, which unsets SDC_FILE
export TAC_CTRL_SDC = $(SDC_FILE)

# Give ABC the clock period in ps, because ORFS looks for it in the SDC's text and finds only a variable
export ABC_CLOCK_PERIOD_IN_PS = 6250

# Time the slow and fast corners together
# The libraries enclose the channel's 1.62 to 1.98 V and 0 to 70 C, except that the kit's fastest is 1.95 V.
# Both are cold because at 1.60 V the cells are slower at -40 C than at 100 C, by about 1 ns on this
# block's worst path, and at 1.95 V hold is tightest at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Repair with margin for routing, and after the tree against port budgets that follow it
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export REPAIR_PASSES = 10
