#------------------------------------------------------------------------------
# config.mk  ORFS design settings of notch_cal on sky130hd
#------------------------------------------------------------------------------
export DESIGN_NAME     = notch_cal
export DESIGN_NICKNAME = notch_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/notch_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/notch_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Slow and fast corners, the sign-off tool's defaults for sky130hd
LIB_DIR                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60

# Repair margins
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

export OR_SEED           = 1
