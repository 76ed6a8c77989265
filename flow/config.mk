# -----------------------------------------------------------------------------------------------
# config.mk  Calibration logic in the stock flow, sky130hd
# -----------------------------------------------------------------------------------------------
# Paths count from the project's root, where flow/run.sh starts the flow.

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = rtl/cal_sar.sv flow/cal_clkgate_sky130.v flow/cal_setlatch_sky130.v
export SDC_FILE      = flow/constraint.sdc

# Timing corners: slow at the lowest supply and hot, fast at the highest and cold
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.6
