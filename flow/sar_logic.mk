# ==============================================================================
# sar_logic.mk    Stock-flow design settings for sar_logic
# ==============================================================================
WEILO_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SC_HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sar_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(WEILO_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(WEILO_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Both Liberty corners lie outside the macro's 1.71 to 1.89 V supply range.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# About 120 cells, but 54 pins, so the die is sized by its edge
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.5
