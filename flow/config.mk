export DESIGN_NAME = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lna_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/lna_ctrl.sdc

# slow and fast corners
# the kit has no liberty above 1.95 V, so the fast corner sits 30 mV below the top of the supply range
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the port budgets follow the tree, so repair runs after the constraints are read again in the post-cts step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LNA_CTRL_SDC = $(SDC_FILE)

export OR_SEED = 1
