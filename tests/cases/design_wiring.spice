* wire capacitance case for the design script
.subckt wl_ota INP INN OUT VBP VBPC VBN VBNC VDD VSS
X0 v1 VBPC ya VDD sky130_fd_pr__pfet_01v8_lvt ad=3.72 pd=12.62 as=3.72 ps=12.62 w=12 l=0.35
Cw0 OUT xa 4e-15
Cw1 VSS xa 8e-15
Cw2 xa s 2e-15
Cw3 OUT ya 3e-15
Cw4 ya VDD 5e-15
Cw5 OUT v1 1e-15
Cw6 v1 VSS 6e-15
Cw7 g v1 5e-16
Cw8 g VDD 7e-15
Cw9 VBN VSS 9e-15
.ends
