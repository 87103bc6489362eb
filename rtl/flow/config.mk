# ==============================================================================
# config.mk    OpenROAD flow settings of raimatch_cal
# ==============================================================================

export DESIGN_NAME     = raimatch_cal
export DESIGN_NICKNAME = raimatch_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RTL_ROOT)/rtl/raimatch_cal.sv
export SDC_FILE           = $(RTL_ROOT)/rtl/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The kit has no Liberty at 1.62 V and 105 C or at 1.98 V, so the nearest
# below ss_hot's supply and ff_cold's are used.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
