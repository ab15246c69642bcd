#==============================================================================
# config.mk  stock OpenROAD flow settings for wl_code_reg
#==============================================================================

# Paths are absolute, because the flow resolves relative ones from FLOW_HOME
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

export DESIGN_NAME        = wl_code_reg
export DESIGN_NICKNAME    = wl_code_reg
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/wl_code_reg.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/wl_code_reg.sdc
export SYNTH_HDL_FRONTEND = slang

#------------------------------------------------------------------------------
# Timing corners
#------------------------------------------------------------------------------

# The platform ships tt alone, so repair runs on the kit's slow and fast views
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

# The power grid needs a core of about 29 um or more (PDN-0185 below that)
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
