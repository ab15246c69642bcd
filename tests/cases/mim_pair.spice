* compensation pair case for the design script
.subckt case_ota A B OUT
XCA A OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XCS B OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=20
.ends
