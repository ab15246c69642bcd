#==============================================================================
# wl_code_reg.sdc  register clock, port budgets and derates
#==============================================================================

current_design wl_code_reg

set period   10.0
set io_delay 2.0
set load_pf  0.01

#------------------------------------------------------------------------------
# Clock
#------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports CLK]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load $load_pf [all_outputs]

# PD is timed like the other inputs, so that the flow checks the clock gate's
# enable and the gating of D. A PD driven from another clock must not change
# in a cycle that loads, because a late enable can clip the gated clock pulse.
set_input_delay  $io_delay -clock clk [get_ports {RST_N LOAD CODE[*] FAST PD}]
set_output_delay $io_delay -clock clk [all_outputs]

#------------------------------------------------------------------------------
# Derates
#------------------------------------------------------------------------------

# The flow has no derate setting, so the 5% margin lives here and is carried
# into the final SDC
set_timing_derate -early 0.95
set_timing_derate -late  1.05
