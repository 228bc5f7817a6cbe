# ============================================================================
# config.mk  OpenROAD flow settings of the encoder
# ============================================================================

PDK_ROOT     ?= /opt/pdk
ENCODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENCODER_KIT  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = encoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ENCODER_FLOW)/../rtl/encoder.sv
export SDC_FILE           = $(ENCODER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps to the typical view; every later step repairs and times at
# both corners. The kit has no views at the converter's ss_cold (-40 C, 1.71 V)
# and ff_hot (85 C, 1.89 V), so each takes the nearest view beyond it.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(ENCODER_KIT)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(ENCODER_KIT)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.6

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export NUM_CORES ?= 2
