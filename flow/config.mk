# Range control on sky130hd
export DESIGN_NAME     = range_ctrl
export DESIGN_NICKNAME = range_ctrl
export PLATFORM        = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export RANGE_CTRL_SDC := $(PROJECT_ROOT)/flow/constraint.sdc

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/range_ctrl.sv
export SDC_FILE           = $(RANGE_CTRL_SDC)

# repair at both library corners
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.50
