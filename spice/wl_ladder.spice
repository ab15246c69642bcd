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
* first driver   inv_2        VREFL switch and second driver
* second driver  inv_4        VREFH switch, on in 1.1 ns at slow
*
* The unit area sets 0.1% sigma. Width 2.85 is a kit width, so the length
* follows from the area and the unit is well above 10 kohm.
* The VREFH switch has about 0.19 V of overdrive at slow_cold against 0.68 V
* for the VREFL switch, so it is 3.33 times wider to match the two there.
* The always-on termination switch copies the VREFL switch.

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
XI7A D7  VSS VSS VDD VDD DN7 sky130_fd_sc_hd__inv_2
XI7B DN7 VSS VSS VDD VDD DP7 sky130_fd_sc_hd__inv_4
XMH7 SW7 DP7 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML7 SW7 DN7 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR7B SW7 MID7 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR7A MID7 LADDER VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 6
*------------------------------------------------------------------------------
XI6A D6  VSS VSS VDD VDD DN6 sky130_fd_sc_hd__inv_2
XI6B DN6 VSS VSS VDD VDD DP6 sky130_fd_sc_hd__inv_4
XMH6 SW6 DP6 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML6 SW6 DN6 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR6B SW6 MID6 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR6A MID6 TAP6 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 5
*------------------------------------------------------------------------------
XI5A D5  VSS VSS VDD VDD DN5 sky130_fd_sc_hd__inv_2
XI5B DN5 VSS VSS VDD VDD DP5 sky130_fd_sc_hd__inv_4
XMH5 SW5 DP5 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML5 SW5 DN5 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR5B SW5 MID5 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR5A MID5 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 4
*------------------------------------------------------------------------------
XI4A D4  VSS VSS VDD VDD DN4 sky130_fd_sc_hd__inv_2
XI4B DN4 VSS VSS VDD VDD DP4 sky130_fd_sc_hd__inv_4
XMH4 SW4 DP4 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML4 SW4 DN4 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR4B SW4 MID4 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR4A MID4 TAP4 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 3
*------------------------------------------------------------------------------
XI3A D3  VSS VSS VDD VDD DN3 sky130_fd_sc_hd__inv_2
XI3B DN3 VSS VSS VDD VDD DP3 sky130_fd_sc_hd__inv_4
XMH3 SW3 DP3 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML3 SW3 DN3 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR3B SW3 MID3 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR3A MID3 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 2
*------------------------------------------------------------------------------
XI2A D2  VSS VSS VDD VDD DN2 sky130_fd_sc_hd__inv_2
XI2B DN2 VSS VSS VDD VDD DP2 sky130_fd_sc_hd__inv_4
XMH2 SW2 DP2 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML2 SW2 DN2 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR2B SW2 MID2 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR2A MID2 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 1
*------------------------------------------------------------------------------
XI1A D1  VSS VSS VDD VDD DN1 sky130_fd_sc_hd__inv_2
XI1B DN1 VSS VSS VDD VDD DP1 sky130_fd_sc_hd__inv_4
XMH1 SW1 DP1 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML1 SW1 DN1 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR1B SW1 MID1 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR1A MID1 TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Bit 0
*------------------------------------------------------------------------------
XI0A D0  VSS VSS VDD VDD DN0 sky130_fd_sc_hd__inv_2
XI0B DN0 VSS VSS VDD VDD DP0 sky130_fd_sc_hd__inv_4
XMH0 SW0 DP0 VREFH VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
XML0 SW0 DN0 VREFL VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XR0B SW0 MID0 VSS sky130_fd_pr__res_high_po w=2.85 l=151
XR0A MID0 TAP0 VSS sky130_fd_pr__res_high_po w=2.85 l=151

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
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
CWN0 DN0 VSS 5f
CWN1 DN1 VSS 5f
CWN2 DN2 VSS 5f
CWN3 DN3 VSS 5f
CWN4 DN4 VSS 5f
CWN5 DN5 VSS 5f
CWN6 DN6 VSS 5f
CWN7 DN7 VSS 5f
CWP0 DP0 VSS 6f
CWP1 DP1 VSS 6f
CWP2 DP2 VSS 6f
CWP3 DP3 VSS 6f
CWP4 DP4 VSS 6f
CWP5 DP5 VSS 6f
CWP6 DP6 VSS 6f
CWP7 DP7 VSS 6f

.ends wl_ladder
