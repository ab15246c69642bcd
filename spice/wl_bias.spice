*==============================================================================
* wl_bias.spice  mode-switched bias mirrors and cascode levels
*==============================================================================

.subckt wl_bias IBIAS FASTQ PD VBP VBPC VBN VBNC KICK VDD VSS

*------------------------------------------------------------------------------
* Reference diode and master mirror
*------------------------------------------------------------------------------

* Eight 2.5 uA units take the 20 uA reference; long for matching and ro
XMR   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* One unit always on, three more in fast mode, so the ratio is exactly 4.
* Units are 5% narrower than the reference units to take out the gain of the
* PMOS mirrors, whose outputs sit at a higher Vsd than the VBP diode.
XMM0  VBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMM1  VBP  GF    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2 m=3
+ ad=0.551 as=0.551 pd=4.38 ps=4.38

* Mode switch on the gates of the three fast units. XSWP passes about 0.74 V
* at slow_cold, and at 0.42 um it left GF 100 ns behind FASTQ there.
XSWP  GM   FASTQ GF   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWN  GF   FASTB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV  FASTQ VSS VSS VDD VDD FASTB sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* Mode-change boost
*------------------------------------------------------------------------------

* One-shot on the rising FASTQ edge, about 7 ns at tt and 13 ns at slow_cold.
* The RC ramps slower at the slow corners, where every step is larger.
XDI1  FASTQ VSS VSS VDD VDD DB1 sky130_fd_sc_hd__inv_1
XRD   DB1  DR   VSS  sky130_fd_pr__res_high_po w=0.35 l=35
XCD   DR   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDN   FASTQ DR  VSS VSS VDD VDD PB sky130_fd_sc_hd__nand2_1
XDI2  PB   VSS VSS VDD VDD P sky130_fd_sc_hd__inv_1
XDI3  P    VSS VSS VDD VDD PBD sky130_fd_sc_hd__inv_1

* Each boost is a current set by its own bias level and joins its node for the
* pulse only, so every node ends on its diode. The switches sit on the drain
* side: at the source, the switched source kicked VBP up and VBN down through
* Cgs before the boost began.

* Ten master units, 25 uA into the VBP diode's 4.5 pF of gate. Each unit is
* its own instance, because one device written with m= draws the mismatch of
* a single unit. Twelve units ran the tail 21% past its fast level at fs,
* 1.62 V, -20 C, and past M6.
* XSBP closes one gate delay after XSBN. DBP sits at VSS between pulses and
* drops VBP as the switch closes, and on a shared edge the tail passed M6 in
* the first 0.5 ns. At 4 um the switch's gate charge made that drop 27 mV,
* and 2 um cuts it to 16 mV for 7% of the boost current at slow_cold.
XMBPA DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPB DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPC DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPD DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPE DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPF DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPG DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPH DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPI DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBPJ DBP  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XSBP  VBP  PBD  DBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* The VBN boost is mirrored from GM, which holds one level in both modes, so
* its whole current flows from the start of the pulse and VBN leads VBP.
* Gated by VBP, it only grew as VBP fell, and the tail ran up to 16 uA above
* M6 and starved a folding branch. BG is one master unit into a 4 um diode,
* so that its mismatch is no larger than that of the VBP boost. From a
* 0.5 um unit into a 1 um diode, mismatch moved the sink margin of the mode
* step by 1.7 uA (one sigma) at fs, 1.62 V, 85 C. BG costs a steady 2.5 uA,
* and GM at VSS cuts it in power-down.
XMGN  BG   GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.9 l=2
+ ad=0.551 as=0.551 pd=4.38 ps=4.38
XMBG  BG   BG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN  DBN  BG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=72 l=1
+ ad=20.88 as=20.88 pd=144.58 ps=144.58
XSBN  VBN  P    DBN  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBNC and VBPC each move about 0.22 V between modes against their
* decoupling, and their slow tails moved the folding and cascode nodes, and
* so OUT through Ca and Cs, for 100 ns after the boost of VBP and VBN alone.
XMBC  DBC  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=12 l=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBC  VBNC PB   DBC  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD  DBD  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=30 l=2
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
XSBD  VBPC PB   DBD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Low-power mode only: more current into the VBN diode keeps M6 about 3 uA
* over the tail. With 1.3 uA at fs, 1.62 V, 85 C, mismatch took the margin
* below zero. This feed and XMLC give the sinks and the folded branches a mode
* ratio of their own, 3.3 and 3.1 against 3.7 for the tail (failure note 1.26).
XSLN  SLN  FASTQ VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN  VBN  VBP  SLN  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1
+ ad=0.261 as=0.261 pd=2.38 ps=2.38

*------------------------------------------------------------------------------
* NMOS cascode level, VBNC
*------------------------------------------------------------------------------

XMPC  VBNC VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* Weak diode: about twice the overdrive of M2, which puts the folding nodes
* near 0.3 V in fast mode and 0.2 V in low-power mode
XMNC  VBNC VBNC VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* Low-power mode only: VBNC lifted so that the stronger sinks keep their
* headroom at sf, 1.62 V, -20 C
XSLC  SLC  FASTQ VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC  VBNC VBP  SLC  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* PMOS cascode level, VBPC
*------------------------------------------------------------------------------

* The Vsd of M7B and M3B add up to the Vsg of M7, so VBPC only shares that
* sum between them. Weak lvt diode: 5.6 um at 20 uA balances the two margins
* on fs silicon at 85 C, the tightest crossing.
XMPP  VBPC VBPC VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78

* Second diode, low-power mode only. At a quarter of the current one diode
* cut the Vsd of M7 by only 60% of the fall in its Vdsat, which put M3B into
* triode on fs silicon at 85 C. 2 um more centres VBPC there, with the raised
* low-power folding current (3.45 um left M7B 46 mV). The switch sits at VDD
* because VBPC is only about 0.9 V in low-power mode at slow_cold, under the
* pfet_01v8 threshold.
XSPL  SPL  FASTQ VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL  VBPC VBPC SPL  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Twice a unit, 20 uA fast: M3's gates kick VBPC while OUT slews, and at one
* unit VBPC recovered in about 20 ns, a 2 mV tail on the extracted core
XMNP  VBPC VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58

*------------------------------------------------------------------------------
* Cascode level decoupling
*------------------------------------------------------------------------------

* The bias diodes' noise reaches OUT through Ca and Cs, which load only the
* output branch, so both cascode levels are held to their own rail.
XCDN  VBNC VSS  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCDP  VBPC VDD  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* After a fast VDD ramp the PMOS gates start near VDD, and the 2.5 uA units
* of the reset state take about 0.5 us to bring up VBP, VBN and then VBPC.
* While VBN is low, the weak XSUL holds KICK high and XSUP pulls VBP down,
* so every mirror starts at once. Once VBN is up, XSUD holds KICK within
* 25 mV of VSS and XSUP is off. XSUS cuts XSUL in power-down, so that
* clamping KICK costs no current. wl_ota holds OUT at VSS while KICK is high.
XSUS  SUL  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUL  KICK VSS  SUL  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUD  KICK VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XSUP  VBP  KICK SUG  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* XSUG lets the kick act only while GM carries master current. Without IBIAS
* nothing held VBN up after a kick, so KICK fired again at about 3.3 MHz and
* OUT rippled by 60 mV. XSUG at 4 um and XSUP at 0.42 um slowed power-up by
* 32 to 95 ns, so XSUG is 40 um and XSUP 0.8 um, which puts power-up ahead
* of the ungated kick's at every corner.
XSUG  SUG  GM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------

* The master gates are taken from IBIAS through XSMP, 2 um wide because the
* boost units load GM at the end of each pulse.
XPDI  PD   VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
XSMP  IBIAS PDB GM  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSMN  GM   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Levels to their off rails
XPVP  VBP  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPVC  VBPC PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPVN  VBN  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPVNC VBNC PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BG loses its current with GM and would float below VDD on its diode
XPBG  BG   PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KICK held low, or XSUP would pull VBP against XPVP
XPKC  KICK PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------

CWVBP  VBP   VSS  5f
CWVBN  VBN   VSS  5f
CWVBPC VBPC  VSS  4f
CWVBNC VBNC  VSS  4f
CWGF   GF    VSS  2f
CWFQB  FASTB VSS  2f
CWSPL  SPL   VSS  2f
CWSLN  SLN   VSS  1f
CWSLC  SLC   VSS  1f
CWKICK KICK  VSS  2f
CWSUG  SUG   VSS  1f
CWGM   GM    VSS  3f
CWDB1  DB1   VSS  2f
CWDR   DR    VSS  2f
CWP    P     VSS  3f
CWPB   PB    VSS  3f
CWPBD  PBD   VSS  2f
CWDBP  DBP   VSS  2f
CWDBN  DBN   VSS  2f
CWBG   BG    VSS  2f
CWDBC  DBC   VSS  2f
CWDBD  DBD   VSS  2f
CWSUL  SUL   VSS  1f
CWPDB  PDB   VSS  4f

.ends wl_bias
