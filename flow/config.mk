# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for sar_ctrl
# ------------------------------------------------------------------------------
LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LOGIC_FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(LOGIC_FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# Repair at both timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Reproducible routing
export OR_SEED            = 1
