* sized devices of wl_ota, a case for the design script
.subckt wl_ota INP INN OUT VBP VBPC VBN VBNC VDD VSS
XM1A1 XA   INP  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1B1 XB   INN  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1B2 XB   INN  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1A2 XA   INP  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XM6A  XA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=2 m=7
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2A  V1   VBNC XA   VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2B  G    VBNC XB   VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3A  V1   VBPC YA   VDD  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35
+ ad=27.84 as=27.84 pd=192.58 ps=192.58
XM3B  G    VBPC YB   VDD  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35
+ ad=27.84 as=27.84 pd=192.58 ps=192.58
XM4   OUT  V1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=48 l=0.5
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XCA   XA   OUT  sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCS   YA   OUT  sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
.ends wl_ota
