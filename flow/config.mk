#============================================================================
# config.mk  stock-flow settings of the wake-up sequencer
#============================================================================
FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = orcgain_sequencer
export DESIGN_NICKNAME    = orcgain_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/orcgain_sequencer.sv
export SDC_FILE           = $(ROOT_DIR)/flow/orcgain_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

#----------------------------------------------------------------------------
# Corners
#----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#----------------------------------------------------------------------------
# Floorplan
#----------------------------------------------------------------------------
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.50

#----------------------------------------------------------------------------
# Timing repair
#----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
