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

set_input_delay  $io_delay -clock clk [get_ports {RST_N LOAD CODE[*] FAST}]
set_output_delay $io_delay -clock clk [all_outputs]

#------------------------------------------------------------------------------
# Derates
#------------------------------------------------------------------------------

# The flow has no derate setting, so the 5% margin lives here and is carried
# into the final SDC
set_timing_derate -early 0.95
set_timing_derate -late  1.05
