*==============================================================================
* wl_feedback.spice  gain-of-two divider with phase trim
*==============================================================================

.subckt wl_feedback OUT FB VSS

*------------------------------------------------------------------------------
* Rf, OUT to FB
*------------------------------------------------------------------------------

* Eight 5 kohm units each side, 1.41 um wide, about 3.4 fF of poly apiece.
* Rf and Rg units alternate in the layout row.
XRF1  OUT  F1   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRF2  F1   F2   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRF3  F2   F3   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRF4  F3   F4   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRF5  F4   F5   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRF6  F5   F6   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRF7  F6   F7   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRF8  F7   FB   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47

*------------------------------------------------------------------------------
* Rg, FB to VSS
*------------------------------------------------------------------------------

XRG1  FB   G1   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRG2  G1   G2   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRG3  G2   G3   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRG4  G3   G4   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRG5  G4   G5   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRG6  G5   G6   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRG7  G6   G7   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47
XRG8  G7   VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.47

*------------------------------------------------------------------------------
* Cf across Rf
*------------------------------------------------------------------------------

* Cf: balances the pair input and poly capacitance at FB, set from feedback_ac
XCF   OUT  FB   sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------

CWFB  FB   VSS  3f

.ends wl_feedback
