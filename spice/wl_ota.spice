*==============================================================================
* wl_ota.spice  folded-cascode OTA, hybrid cascode compensation
*==============================================================================

.subckt wl_ota INP INN OUT VBP VBPC VBN VBNC PD KICK VDD VSS

*------------------------------------------------------------------------------
* Tail and input pair
*------------------------------------------------------------------------------

* M10: 6 bias units, 62 uA fast; long units so the mirror ratio holds at any Vsd
XM10  S    VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=6
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* M1: lvt for headroom at INP = 0.6 V; 2 x 48 um a half gives gm1 near 490 uS
* (440 uS at slow) in moderate inversion. Each half is two instances for the
* ABBA layout. Bodies go to VDD because the body effect lifts the tail node,
* which keeps M1 saturated at INP = 0.2 V on fast, hot silicon.
XM1A1 XA   INP  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1B1 XB   INN  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1B2 XB   INN  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XM1A2 XA   INP  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58

*------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
*------------------------------------------------------------------------------

* M6: 7 bias units, 71 uA, above the tail so a fully steered pair leaves each
* branch about 9 uA; 2 um long to cut its flicker noise, the largest at OUT
XM6A  XA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=2 m=7
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6B  XB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=2 m=7
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

* M2: 40 uA a branch; short, so gm2 near 0.74 mS keeps the Ca node low-impedance
XM2A  V1   VBNC XA   VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2B  G    VBNC XB   VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

*------------------------------------------------------------------------------
* Low-voltage cascode mirror
*------------------------------------------------------------------------------

* M3: lvt and very wide for a low Vdsat. The Vsd of M3B and M7B add up to
* Vsg(M7), and at fs, 1.62 V and 85 C that sum leaves under 100 mV above the
* two Vdsat at 48 um, so M3B left saturation there.
XM3A  V1   VBPC YA   VDD  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35
+ ad=27.84 as=27.84 pd=192.58 ps=192.58
XM3B  G    VBPC YB   VDD  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35
+ ad=27.84 as=27.84 pd=192.58 ps=192.58

* M7: lvt so the diode node G clears the M2 cascode at slow_cold. 2 um long
* raises Vsg(M7), which widens the M3B and M7B window, and adds ro
XM7A  YA   G    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
XM7B  YB   G    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58

*------------------------------------------------------------------------------
* Class-A output stage
*------------------------------------------------------------------------------

* M4: 250 uA set by M5; W/L for a Vdsat near 0.14 V, under 0.25 V at slow
XM4   OUT  V1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=48 l=0.5
+ ad=13.92 as=13.92 pd=96.58 ps=96.58

* M5: 25 bias units, 260 uA fast, enough to slew 4 pF up with the divider on
XM5   OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=25
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------

* wl_bias turns every level off in power-down, which leaves V1 and G with no
* driver. V1 floated up to 0.87 V and M4 clamped OUT near VSS, so V1 is taken
* to VSS and G to VDD, and OUT is then loaded by the divider alone.
XPIN  PDB  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.2 l=0.3
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
XPIP  PDB  PD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
XPV1  V1   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.2 l=0.3
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
XPG   G    PDB  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35
+ ad=0.638 as=0.638 pd=4.98 ps=4.98

* KICK from wl_bias is high only while PD is low and the bias block has no
* current. Without IBIAS, OUT kept the bump of the VDD ramp and fell through
* the divider alone for microseconds, so it is held at VSS until the bias is up.
* Minimum size, because its gate loads KICK: at 2.2/0.3 the start-up kick came
* later and power-up took 11 ns longer at slow_cold.
XHO   OUT  KICK VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Hybrid cascode compensation
*------------------------------------------------------------------------------

* Ca: signal-side folding node to OUT, 0.69 pF. Ca + Cs puts the real pole
* f gm1 / (Ca + Cs) at 1.4e8 rad/s at slow, with the caps high there.
XCA   XA   OUT  sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
* Cs: mirror-side cascode node to OUT, equal to Ca
XCS   YA   OUT  sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

.ends wl_ota
