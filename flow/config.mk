#------------------------------------------------------------------------------
# config.mk   ORFS settings for the back-off logic
#------------------------------------------------------------------------------
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#---- design -------------------------------------------------------------------
export DESIGN_NAME        = backoff
export DESIGN_NICKNAME    = backoff
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/backoff.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#---- timing corners -----------------------------------------------------------
# Slow is the kit's slowest view at the low supply edge, fast its fastest at
# the high edge, so the flow repairs setup and hold at the corners that are
# signed off.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

#---- floorplan ----------------------------------------------------------------
export CORE_UTILIZATION = 30

#---- run ----------------------------------------------------------------------
export NUM_CORES = 1
