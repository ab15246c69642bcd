*==============================================================================
* wl_bias.spice  mode-switched bias mirrors and cascode levels
*==============================================================================

.subckt wl_bias IBIAS FASTQ VBP VBPC VBN VBNC VDD VSS

*------------------------------------------------------------------------------
* Reference diode and master mirror
*------------------------------------------------------------------------------

* Eight 2.5 uA units take the 20 uA reference; long for matching and ro
XMR   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* One unit always on, three more in fast mode, so the ratio is exactly 4.
* Units are 5% narrower than the reference units to take out the gain of the
* PMOS mirrors, whose outputs sit at a higher Vsd than the VBP diode.
XMM0  VBP  IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMM1  VBP  GF    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2 m=3
+ ad=0.551 as=0.551 pd=4.38 ps=4.38

* Mode switch on the gates of the three fast units
XSWP  IBIAS FASTQ GF  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWN  GF   FASTB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV  FASTQ VSS VSS VDD VDD FASTB sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* PMOS bias, VBP
*------------------------------------------------------------------------------

* PMOS unit: 10 uA fast, 2.5 uA low-power, same device as M10 and M5
XMPD  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

*------------------------------------------------------------------------------
* NMOS bias, VBN
*------------------------------------------------------------------------------

XMPN  VBN  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS unit: 10 uA fast, same device as M6
XMNN  VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=2
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------------------
* NMOS cascode level, VBNC
*------------------------------------------------------------------------------

XMPC  VBNC VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* Weak diode: about twice the overdrive of M2, which puts the folding nodes
* near 0.3 V in fast mode and 0.2 V in low-power mode
XMNC  VBNC VBNC VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

*------------------------------------------------------------------------------
* PMOS cascode level, VBPC
*------------------------------------------------------------------------------

* Weak lvt diode: its width trades the M7 margin at slow against the margin
* of the diode-side cascode M3B on fast, hot silicon
XMPP  VBPC VBPC VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=3.8 l=1
+ ad=1.102 as=1.102 pd=8.18 ps=8.18
XMNP  VBPC VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=2
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------------------
* Cascode level decoupling
*------------------------------------------------------------------------------

* The bias diodes' noise reaches OUT through Ca and Cs, which load only the
* output branch, so both cascode levels are held to their own rail.
XCDN  VBNC VSS  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCDP  VBPC VDD  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------

CWVBP  VBP   VSS  5f
CWVBN  VBN   VSS  5f
CWVBPC VBPC  VSS  4f
CWVBNC VBNC  VSS  4f
CWGF   GF    VSS  2f
CWFQB  FASTB VSS  2f

.ends wl_bias
