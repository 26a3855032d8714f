# pbx_ctrl through the stock flow on sky130hd
export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pbx_ctrl
export DESIGN_NICKNAME = pbx_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pbx_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/pbx_ctrl.sdc

# The flow unsets SDC_FILE after placement, so the hooks read the constraints from here.
export PBX_CTRL_SDC = $(SDC_FILE)

# corners, both beyond the specification's 1.7 to 1.9 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.35

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# conb_1 spacing before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
