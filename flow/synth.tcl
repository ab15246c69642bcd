#==============================================================================
# synth.tcl  register synthesis steps, Liberty taken from LIB_TT
#==============================================================================

yosys -import

if {![info exists ::env(LIB_TT)] || ![file isfile $::env(LIB_TT)]} {
    error "LIB_TT must name the kit's typical Liberty file"
}
set liberty $::env(LIB_TT)

# The stock flow's platform never places probe or lpflow cells (the lpflow
# ones serve designs with several power domains), so neither does this netlist
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*} {
    lappend dont_use -dont_use $pattern
}

#------------------------------------------------------------------------------
# Read and map
#------------------------------------------------------------------------------

# Cell views give check the pin directions of the mapped flops
read_liberty -lib $liberty
read_slang rtl/wl_code_reg.sv
hierarchy -check -top wl_code_reg

synth -top wl_code_reg -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

#------------------------------------------------------------------------------
# Check and write
#------------------------------------------------------------------------------

setundef -zero
check -assert
stat -liberty $liberty

# Drop the Liberty cell views so the netlist holds the register alone
delete =A:blackbox

file mkdir build
write_json build/wl_code_reg.json

# The same netlist for the Icarus reset test
write_verilog -noattr build/wl_code_reg.v
