*==============================================================================
* wl_ladder.spice  8-bit R-2R ladder with switch drivers
*==============================================================================

.subckt wl_ladder D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL LADDER VDD VSS

*------------------------------------------------------------------------------
* Sizes
*------------------------------------------------------------------------------
* unit resistor  res_high_po  w=2.85  l=151   17.4 kohm typical, 430 um2
* VREFH switch   nfet_01v8    w=150   l=0.15  21.7 ohm at slow_cold
* VREFL switch   nfet_01v8    w=45    l=0.15  21.8 ohm at slow_cold
* VREFL gate     or2_1        DNB = D | DP, smallest, one inv_2 input
* VREFH gate     nand2b_1     DPB = !D | DN, smallest, one inv_4 input
* VREFL driver   inv_2        DN = !DNB
* VREFH driver   inv_4        DP = !DPB, on 1.6 ns after D at slow_cold
*
* The unit area sets 0.1% sigma. Width 2.85 is a kit width, so the length
* follows from the area and the unit is well above 10 kohm.
* The VREFH switch has about 0.19 V of overdrive at slow_cold against 0.68 V
* for the VREFL switch, so it is 3.33 times wider to match the two there.
* The always-on termination switch copies the VREFL switch.
*
* Each gate takes the other switch's gate as its second input, so DN rises
* only after DP has fallen and DP only after DN has fallen, on both edges.
* DP arrives last at the or2, so it goes to B, the input nearer the output.
* The stage delays each turn-on by about 0.45 ns at slow_cold, and a larger
* cell would only load D and the feedback wires more.

*------------------------------------------------------------------------------
* Series arms
*------------------------------------------------------------------------------
XRS0 TAP0 TAP1   VSS sky130_fd_pr__res_high_po w=2.85 l=151
XRS1 TAP1 TAP2   VSS sky130_fd_pr__res_high_po w=2.85 l=151
XRS2 TAP2 TAP3   VSS sky130_fd_pr__res_high_po w=2.85 l=151
XRS3 TAP3 TAP4   VSS sky130_fd_pr__res_high_po w=2.85 l=151
XRS4 TAP4 TAP5   VSS sky130_fd_pr__res_high_po w=2.85 l=151
XRS5 TAP5 TAP6   VSS sky130_fd_pr__res_high_po w=2.85 l=151
XRS6 TAP6 LADDER VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Termination
*------------------------------------------------------------------------------
XRTA TAP0 MIDT VSS sky130_fd_pr__res_high_po w=2.85 l=151
XRTB MIDT SWT  VSS sky130_fd_pr__res_high_po w=2.85 l=151
XMT  SWT VDD VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58

*------------------------------------------------------------------------------
* Bit 7
*------------------------------------------------------------------------------
XG7L D7  DP7 VSS VSS VDD VDD DNB7 sky130_fd_sc_hd__or2_1
XG7H DN7 D7  VSS VSS VDD VDD DPB7 sky130_fd_sc_hd__nand2b_1
XI7A DNB7 VSS VSS VDD VDD DN7 sky130_fd_sc_hd__inv_2
XI7B DPB7 VSS VSS VDD VDD DP7 sky130_fd_sc_hd__inv_4
XMH7 SW7 DP7 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML7 SW7 DN7 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR7B SW7 MID7 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR7A MID7 LADDER VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 6
*------------------------------------------------------------------------------
XG6L D6  DP6 VSS VSS VDD VDD DNB6 sky130_fd_sc_hd__or2_1
XG6H DN6 D6  VSS VSS VDD VDD DPB6 sky130_fd_sc_hd__nand2b_1
XI6A DNB6 VSS VSS VDD VDD DN6 sky130_fd_sc_hd__inv_2
XI6B DPB6 VSS VSS VDD VDD DP6 sky130_fd_sc_hd__inv_4
XMH6 SW6 DP6 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML6 SW6 DN6 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR6B SW6 MID6 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR6A MID6 TAP6 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 5
*------------------------------------------------------------------------------
XG5L D5  DP5 VSS VSS VDD VDD DNB5 sky130_fd_sc_hd__or2_1
XG5H DN5 D5  VSS VSS VDD VDD DPB5 sky130_fd_sc_hd__nand2b_1
XI5A DNB5 VSS VSS VDD VDD DN5 sky130_fd_sc_hd__inv_2
XI5B DPB5 VSS VSS VDD VDD DP5 sky130_fd_sc_hd__inv_4
XMH5 SW5 DP5 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML5 SW5 DN5 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR5B SW5 MID5 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR5A MID5 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 4
*------------------------------------------------------------------------------
XG4L D4  DP4 VSS VSS VDD VDD DNB4 sky130_fd_sc_hd__or2_1
XG4H DN4 D4  VSS VSS VDD VDD DPB4 sky130_fd_sc_hd__nand2b_1
XI4A DNB4 VSS VSS VDD VDD DN4 sky130_fd_sc_hd__inv_2
XI4B DPB4 VSS VSS VDD VDD DP4 sky130_fd_sc_hd__inv_4
XMH4 SW4 DP4 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML4 SW4 DN4 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR4B SW4 MID4 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR4A MID4 TAP4 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 3
*------------------------------------------------------------------------------
XG3L D3  DP3 VSS VSS VDD VDD DNB3 sky130_fd_sc_hd__or2_1
XG3H DN3 D3  VSS VSS VDD VDD DPB3 sky130_fd_sc_hd__nand2b_1
XI3A DNB3 VSS VSS VDD VDD DN3 sky130_fd_sc_hd__inv_2
XI3B DPB3 VSS VSS VDD VDD DP3 sky130_fd_sc_hd__inv_4
XMH3 SW3 DP3 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML3 SW3 DN3 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR3B SW3 MID3 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR3A MID3 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 2
*------------------------------------------------------------------------------
XG2L D2  DP2 VSS VSS VDD VDD DNB2 sky130_fd_sc_hd__or2_1
XG2H DN2 D2  VSS VSS VDD VDD DPB2 sky130_fd_sc_hd__nand2b_1
XI2A DNB2 VSS VSS VDD VDD DN2 sky130_fd_sc_hd__inv_2
XI2B DPB2 VSS VSS VDD VDD DP2 sky130_fd_sc_hd__inv_4
XMH2 SW2 DP2 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML2 SW2 DN2 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR2B SW2 MID2 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR2A MID2 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 1
*------------------------------------------------------------------------------
XG1L D1  DP1 VSS VSS VDD VDD DNB1 sky130_fd_sc_hd__or2_1
XG1H DN1 D1  VSS VSS VDD VDD DPB1 sky130_fd_sc_hd__nand2b_1
XI1A DNB1 VSS VSS VDD VDD DN1 sky130_fd_sc_hd__inv_2
XI1B DPB1 VSS VSS VDD VDD DP1 sky130_fd_sc_hd__inv_4
XMH1 SW1 DP1 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML1 SW1 DN1 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR1B SW1 MID1 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR1A MID1 TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 0
*------------------------------------------------------------------------------
XG0L D0  DP0 VSS VSS VDD VDD DNB0 sky130_fd_sc_hd__or2_1
XG0H DN0 D0  VSS VSS VDD VDD DPB0 sky130_fd_sc_hd__nand2b_1
XI0A DNB0 VSS VSS VDD VDD DN0 sky130_fd_sc_hd__inv_2
XI0B DPB0 VSS VSS VDD VDD DP0 sky130_fd_sc_hd__inv_4
XMH0 SW0 DP0 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML0 SW0 DN0 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR0B SW0 MID0 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR0A MID0 TAP0 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
* DN and DP include the feedback wire to the other gate of the bit.

CWT0 TAP0 VSS 4f
CWT1 TAP1 VSS 4f
CWT2 TAP2 VSS 4f
CWT3 TAP3 VSS 4f
CWT4 TAP4 VSS 4f
CWT5 TAP5 VSS 4f
CWT6 TAP6 VSS 4f
CWT7 LADDER VSS 4f
CWMT MIDT VSS 2f
CWM0 MID0 VSS 2f
CWM1 MID1 VSS 2f
CWM2 MID2 VSS 2f
CWM3 MID3 VSS 2f
CWM4 MID4 VSS 2f
CWM5 MID5 VSS 2f
CWM6 MID6 VSS 2f
CWM7 MID7 VSS 2f
CWST SWT VSS 3f
CWS0 SW0 VSS 6f
CWS1 SW1 VSS 6f
CWS2 SW2 VSS 6f
CWS3 SW3 VSS 6f
CWS4 SW4 VSS 6f
CWS5 SW5 VSS 6f
CWS6 SW6 VSS 6f
CWS7 SW7 VSS 6f
CWN0 DN0 VSS 6f
CWN1 DN1 VSS 6f
CWN2 DN2 VSS 6f
CWN3 DN3 VSS 6f
CWN4 DN4 VSS 6f
CWN5 DN5 VSS 6f
CWN6 DN6 VSS 6f
CWN7 DN7 VSS 6f
CWP0 DP0 VSS 7f
CWP1 DP1 VSS 7f
CWP2 DP2 VSS 7f
CWP3 DP3 VSS 7f
CWP4 DP4 VSS 7f
CWP5 DP5 VSS 7f
CWP6 DP6 VSS 7f
CWP7 DP7 VSS 7f
CWL0 DNB0 VSS 2f
CWL1 DNB1 VSS 2f
CWL2 DNB2 VSS 2f
CWL3 DNB3 VSS 2f
CWL4 DNB4 VSS 2f
CWL5 DNB5 VSS 2f
CWL6 DNB6 VSS 2f
CWL7 DNB7 VSS 2f
CWH0 DPB0 VSS 2f
CWH1 DPB1 VSS 2f
CWH2 DPB2 VSS 2f
CWH3 DPB3 VSS 2f
CWH4 DPB4 VSS 2f
CWH5 DPB5 VSS 2f
CWH6 DPB6 VSS 2f
CWH7 DPB7 VSS 2f

.ends wl_ladder
