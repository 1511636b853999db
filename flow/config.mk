export DESIGN_NAME = orcbiquad_ctrl
export DESIGN_NICKNAME = orcbiquad_ctrl
export PLATFORM = sky130hd

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/orcbiquad_sync.sv $(PROJECT_DIR)/rtl/orcbiquad_search_choice.sv \
  $(PROJECT_DIR)/rtl/orcbiquad_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fixed die, about 45 % of the core filled
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.5

# worst slack of each corner, beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
