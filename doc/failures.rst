.. ============================================================================
.. failures.rst  design failures met, with cause and fix
.. ============================================================================

===============
Design failures
===============

Each failure below was met while the design was brought up at tt, tried at
the locked corners and the crossings with ``signoff sim``, and drawn. Each
note gives what failed, its cause and the fix that is in the design now.
Figures come from the schematic netlists unless a note names the extracted
core.

1 Buffer
========

1.1 PMOS mirrors ran 27% high
-----------------------------

The first stage drew 169 uA against its 150 uA budget. The PMOS bias units
were 0.5 um long, and their outputs sat at a higher source-drain voltage than
the VBP diode, so channel-length modulation raised every copy. The PMOS units
are now 16/1, and the master mirror units are 5% narrower.

1.2 Folding node too low
------------------------

The folding nodes X sat at 0.18 V, which left M6 close to triode. The VBNC
diode was too strong. It was made weaker.

1.3 Diode-side cascode short of headroom
----------------------------------------

M3B kept only 58 mV between Vds and Vdsat at tt, because VBPC was low and M7
carried 0.5 V. A stronger VBPC diode fixed it.

1.4 Folding node moved with the mode
------------------------------------

A strong-inversion VBNC diode moved X from 0.39 V in fast mode to 0.20 V in
low-power mode at slow. A replica stack with an lvt diode was tried and put X
at 0.53 V, which drove M1 out of saturation by 54 mV. A single weak diode, sized
to centre X in both modes, is used.

1.5 Output noise over the stretch limit at slow
-----------------------------------------------

The first cut gave 305 uV rms at slow. Most of it was thermal and flicker noise
of M6 and the noise of the bias diodes, coupled to OUT through Ca and Cs. M6 is
now made of 12/2 units, and VBNC and VBPC carry 0.5 pF MIM decoupling. The
figure fell to 266 uV at slow.

1.6 Saturation lost on fast silicon at 85 C
-------------------------------------------

At ff, 1.62 V and 85 C, M1 had -31 mV and M3B -23 mV between Vds and Vdsat.
The bodies of M1 now go to VDD, which raises the tail node, M3 was widened from
24 to 48 um, and the VBPC diode from 2 to 3.8 um. Narrowing M7 to 12 um was
tried on the way and cut its own margin at slow to 24 mV, so it was reverted.
At these points M3B still has only 39 mV, which is listed as open.

1.7 Feedback factor 14.7% off at 30 MHz
---------------------------------------

The first Cf (133 fF) was checked inside the closed buffer, where the load at
INN depended on the loop. The ``feedback_ac`` bench now drives OUT directly and
holds INP with a DC servo, and Cf was resized to 85 fF.

1.8 Slow real pole short at slow
--------------------------------

The closed-loop real pole was 1.26e8 rad/s at slow, short of 1.4e8 rad/s.
M1 now has 2 x 48 um a half, and Ca = Cs = 0.69 pF.

1.9 Diode-side cascode in triode on fs silicon at 85 C
-------------------------------------------------------

In ``headroom_op`` at fs, 1.62 V and 85 C, M3B was 15 mV into triode in
low-power mode, and at ff and 85 C it kept 39 mV. The Vsd of M3B and M7B add up to Vsg(M7), so VBPC
can only share that sum between them, and at 48 um and 24/1 the sum left
64 mV above the two Vdsat. A resistor in series with the VBPC diode reached
24 mV but left M7B at 38 mV with passives low. M3 is now 96 um wide, M7 is
24/2, and the VBPC diode was resized. In the crossings run M3B keeps at
least 52.7 mV and M7B 57.2 mV, both at fs, 1.62 V and 85 C.

1.10 VBPC did not follow the mode change
----------------------------------------

At a quarter of the current a single VBPC diode cut the Vsd of M7 by only 60%
of the fall in its Vdsat, which put M3B into triode in low-power mode. A
second lvt diode, switched in from the VDD side in low-power mode only, now
centres VBPC in both modes.

1.11 Slow power-up
------------------

In ``top`` with the extracted core, OUT rose to 1.6 V after the 100 ns VDD
ramp, undershot to 0.16 V at slow_cold and took 0.50 to 0.76 us to settle at
code 0. The decoupling capacitor on VBPC was suspected, but removing it saved
only 7 to 80 ns in a power-up bench of the ladder and buffer (tt and
slow_cold). The cause is a chain of bias nodes moved by the 2.5 uA units of
the reset state: VBP is discharged only by the master mirror, VBN waits for
the VBP mirror, and VBPC waits for VBN. A start-up pulls VBP down while VBN is low and turns
off once VBN is up, which cuts the power-up time by a factor of 2 to 2.6.

1.12 Feedback factor off on the extracted core
----------------------------------------------

In ``feedback_ac`` with the extracted core at the fourteen corners of the
crossings, \|f\| at 30 MHz fell to 0.478 to 0.494, because the extracted wiring
and the pair added capacitance at FB. Cf was widened from 6.35 to 6.7 um,
which brings every locked corner within 1.4%. Cf is a MIM and the capacitance
it balances is mostly gate and poly, so the cap corners spread the error by
about 2.5% whatever the value of Cf.

Two more tries added a MIM Cg from FB to VSS, so that the capacitive ratio
follows the cap corner, and ran ``feedback_ac`` with the extracted core. Cf
10.5 um with Cg 8 um still gave 2.61% (ss, 1.62 V, 85 C, passives low). Cf
14 um with Cg 12.2 um gave 1.82% worst over all fourteen corners, but the
divider's own time constant grew from about 4 to 16 ns, so the remaining
ratio error settles as a slow tail. The fast-mode rise at slow went from 47.2
to 51.2 ns with the extracted core, and on the schematic core of the
crossings from 46.9 to 65.1 ns (67.7 ns at ff, 1.98 V, -20 C, passives
high, where the schematic's ratio is 2.1% off). Both tries were dropped, and
Cf stays at 6.7 um with the rule listed as missed.

1.13 Slow tail after the full-scale rise
----------------------------------------

In ``settle_fast`` with the extracted core and M3 at 96 um, OUT overshot by
2 mV after the rising step and came back with a time constant of about 20 ns, so
fast settling at tt grew from 39 to 55 ns. The M3 gates kick VBPC while OUT
slews, and VBPC sat on 0.5 pF of decoupling behind a 10 uA diode. Twice the
VBPC current, at the same current density, halves the kick and the recovery
time, and brought tt back to 39 ns. A stronger VBNC made the overshoot larger
and was not kept.

1.14 Mode-change boost kicked the bias the wrong way
----------------------------------------------------

The first boost switched its sources at the boost devices' sources, which
coupled the switched node through Cgs: at tt VBP rose 19 mV and VBN fell
26 mV before the boost began (bench ``mode_step``, extracted core). The switches now sit on
the drains.

1.15 Mode-change boost weak at slow_cold
----------------------------------------

The first boost NMOS was 0.5 um long with its gate at the 2 um reference
level, so at ss and -20 C it carried far less than the master units, VBP moved
only 20 mV of its 90 mV step during the pulse and the step took 139 ns
(bench ``mode_step``, extracted core). The
boost now uses master units of 1.9/2.

1.16 Fast units' gate lagged at slow_cold
-----------------------------------------

The 0.42 um switch that joins the three fast master units to the reference
passed about 0.74 V at slow_cold, and their gate reached IBIAS about 100 ns
after FASTQ, so the mode step took 93 ns (bench ``mode_step``, extracted core).
It is now 2 um wide, and the step takes 48 ns.

1.17 Master gate dipped at the end of the boost
-----------------------------------------------

The power-down switch between IBIAS and the master gates was 0.42 um wide, and
releasing the boost drains pulled the master gate 43 mV down through it. VBP
then went 11 mV above its level and came back with the diode's time constant
of about 40 ns (bench ``mode_step``, extracted core). The switch is now 2 um
wide.

1.18 Driver cut off at the end of the low-power rise
----------------------------------------------------

The +3.5 and -6 mV swing at the end of the low-power rising step (bench
``settle_low_power`` at tt, extracted core) was traced on the schematic with
the buffer's devices probed. The pair steers fully (M1A carries no current from
20 to 50 ns after the edge), and M4 cuts off (from 70.6 uA to under 0.1 uA,
about 50 to 75 ns after the edge) while M5 alone charges OUT with 63 to 73 uA.
As the slew ends V1 climbs from 0.46 to 0.64 V and M4 comes back from cutoff to
45.6 uA within 10 ns, which stalls OUT about 20 mV short of its final level
(-23.3 mV at 85 ns and -20.3 mV at 90 ns) before it settles. No device leaves
saturation (M6 keeps 70 mV above Vdsat throughout). A class-A stage cannot
keep M4 on through a full-scale rise at a quarter of its current, so the
swing is accepted. It costs no row, because low-power settling is 170 ns at
most against 400 ns.

1.19 Output stage on in power-down
----------------------------------

With PD high and another source driving the column line to 0.8 V through
1 kohm, OUT sank 736 uA at tt (design review R33). wl_bias turns every level
off in power-down, which left V1 and the mirror's diode node G with no
driver. V1 kept the charge of its operating point and M4 stayed on. wl_ota
now takes PD, with a small inverter, an nfet that pulls V1 to VSS and a
pfet that pulls G to VDD, drawn in a column of their own at the core's right
edge. OUT then loads the line with the divider alone, within 0.06 uA at the
locked corners (bench ``pd_out``, extracted core). Without the V1 pull the
same bench gives 72.5 to 101.6 uA over the divider's own current (fault
``ota_v1_floating_in_pd`` in the clean-clone CI run of commit 20c923c). The
review bench ``pd_levels`` then found BG, the diode node of the VBN boost,
floating at 1.297 V at slow_cold after 20 us of PD, because GM at VSS takes
its current away. XPBG now pulls it to VDD in power-down.

1.20 Start-up branch oscillated without IBIAS
---------------------------------------------

With IBIAS absent for 2 us after VDD and code 128 loaded in fast mode, KICK
fired again and again, OUT moved by 37.7 to 209.7 mV over the last
microsecond before IBIAS arrived, and VDD drew 28 to 73 uA (bench
``ibias_start``, extracted core, every locked corner). XSUL, XSUD and XSUP
sensed VBN alone, and with no master current nothing held VBN up after a
kick. XSUG, an nfet gated by GM, now sits at XSUP's source, so the kick acts
only while the master mirror carries current. Without IBIAS, VDD now draws
under 0.3 uA.

1.21 Gated kick slowed power-up
-------------------------------

With XSUG 4 um wide, power-up in ``top`` took 352.7, 429.1, 421.7 and
279.9 ns at tt, slow, slow_cold and fast, against 304.4, 387.7, 327.2 and
248.0 ns with the ungated kick (extracted core), because XSUG's drop raised
XSUP's source. In a copy of the top deck cut at 900 ns, XSUG at 16, 40 and
80 um gave 308.1, 305.5 and 305.0 ns at tt. XSUG is now 40 um and XSUP
0.8 um.

1.22 OUT drifted without IBIAS
------------------------------

Once the kick waited for IBIAS, OUT still moved by 4.6 to 6.2 mV at
slow_cold over the last microsecond without IBIAS after power-up, and by
397.6 mV after a power-down (bench ``ibias_start``, row limit 3.125 mV). No
kick fired. After power-up OUT fell from the 125 mV that the VDD ramp
coupled onto it, and after a power-down from its last code, through the
divider alone, whose time constant at slow_cold is about 283 ns. Before R33
was mended, the floating V1 had held M4 on and hidden the second case. KICK
is now a port of wl_bias, and wl_ota holds OUT at VSS through an nfet while
KICK is high, that is while PD is low and the bias block has no current. The
power-down of the bench was also lengthened from 0.3 to 5 us, because OUT
falls through the divider alone there and a power-down that short ended
before it had come down. A hold of 2.2/0.3 um loaded KICK enough to delay
the start-up kick, and power-up at slow_cold took 324.4 ns against 305.9 ns
with a minimum device (a copy of the top deck cut at 900 ns, schematic), so
the hold is 0.42/0.15 um. The ripple is now at most 1.73 mV, and power-up in
``top`` takes 294.0, 372.0, 315.6 and 240.6 ns at tt, slow, slow_cold and
fast (clean-clone CI run of commit 20c923c).

1.23 Sinks fell under the tail during the mode boost under mismatch
-------------------------------------------------------------------

The VBN boost was mirrored from a 0.5/2 unit into a 1/1 diode, much smaller
than the units of the VBP boost, so mismatch moved the sink margin of the
mode step by 1.7 uA (one sigma) at fs, 1.62 V, 85 C, down to -4.6 uA (a
scratch bench of buffer and ladder, schematic, 16 samples). Both boost
switches closed on one edge, and DBP, held at VSS between pulses, dropped
VBP so that the tail passed M6 within 0.5 ns. At fs, 1.62 V, -20 C twelve
VBP units ran the tail 21% past its fast level. Under all of this M6 kept
only 1.3 uA over the tail in low-power mode. The VBN boost's reference is
now one master unit into a 4 um diode, the VBP boost is ten units drawn as
separate instances whose switch closes one gate delay after the VBN switch,
switched units add current into the VBN and VBNC diodes in low-power mode,
and the second VBPC diode is 2 um. In the review run, ``mode_step_currents``
with 16 samples keeps a margin of at least 2.45 uA at fs, 1.62 V, 85 C and
1.89 uA at ss, 1.62 V, -20 C. The low-power feeds give the sinks a mode ratio
of their own (note 1.26).

1.24 FAST-only disturbance (open against its aim)
-------------------------------------------------

When FAST alone goes 0 to 1 at a held code, the VBPC boost first drops VBPC
by about 0.11 V, which lifts V1 through M3A and lets M4 pull OUT down by
34 mV within 3 ns. Then VBP falls by 125 mV, M5's current rises about
fourfold, and V1, which needs about 0.1 V more in fast mode and can only be
moved by the first stage through the compensation, lags, so OUT overshoots
by about 48 mV at 10 ns (scratch bench, fs, 1.62 V, 85 C). The kick is a
current imbalance at OUT, not a capacitive coupling. The rebalanced boost of
note 1.23 overshoots VBN, so the disturbance grew from 50 to 67 mV to 65 to
87 mV at the locked corners (bench ``mode_step``, extracted core). A weaker
VBN boost (XMBN 64 um, XSBN 2 um) gave 37 to 59 mV but slowed the mode step
at fs, 1.62 V, 85 C and -20 C from 40.1 and 42.6 ns to 61.7 and 70.3 ns,
so it was not kept. A feedforward of the mode into V1 needs a wl_ota port
and was not tried.

1.25 Shift between the modes (open against its aim)
---------------------------------------------------

OUT moves by 1.1 to 1.8 mV between the modes at a held code, against an aim
of 0.39 mV. The input-referred offset is the sum of three currents over gm1:
the mirror's gds7 (YB - YA), M6's gds6 (XA - XB) and M1's gds1 (XB - XA).
In fast mode these are 0.128, 0.033 and 0.134 uA over 505 uS (0.58 mV), and
in low-power mode 0.076, 0.045 and 0.072 uA over 166 uS (1.16 mV), at tt
with the input at 0.2 V (scratch operating point, schematic). Each term
scales with V1 - G, -0.21 V in fast mode and -0.48 V in low-power mode, and
M7 sits only 90 to 130 mV above its Vdsat, so gds7 dominates. The VBNC and
VBPC levels of wl_bias moved the shift by only 0.1 to 0.2 mV. M3 at 0.5 or
0.7 um made it worse (2.4 to 3.9 mV at tt). M7 at 48 um cut it to 1.07,
1.27, 0.79 and 1.18 mV at tt, slow, slow_cold and fast, still far from the
aim, and its headroom and stability were not checked, so wl_ota was left as
it is.

1.26 Speed bit gave the sinks a ratio of their own (open)
---------------------------------------------------------

The units that feed the VBN and VBNC diodes in low-power mode only (note 1.23)
make the speed bit do more than switch the master mirror. In the bench
``mode_ratio`` (code 128, extracted core, tt) the tail and the output stage run
3.71 and 3.75 times lower in low-power mode, but the sinks 3.34 and the folded
branches 3.10, a spread of 1.209 against the project's row of 1.05. With the
feeds removed every copy ran 3.71 to 3.82 times lower, but M6 then kept only
1.3 uA over the tail in low-power mode at fs, 1.62 V, 85 C, 16 mismatch
samples of that static margin went down to -0.41 uA (scratch operating-point
bench, schematic), and M3B kept 37.5 mV there.

Four sizings without the feeds were tried, and none is kept:

- A VBN diode of 10.5 um, which raises the sinks by 14% in both modes, left
  M7B 32.8 mV in fast mode at fs, 1.62 V, 85 C and M6 41.7 mV in low-power
  mode at sf, 1.62 V, -20 C (``headroom_op``, schematic).
- A tail of 15 um units kept M6 only 49.8 mV there, and with wider sinks it
  slowed fast settling at slow_cold from 49.0 to 51.9 ns (schematic).
- Two PMOS units into two VBN diode units held the headroom, but VBN then
  followed the overshoot of VBP after the mode boost, and the mode step took
  57.1 ns at fast and 58.2 ns at tt against 30.7 and 43.0 ns (extracted core).
- M6 as 14/2 units against one 12.3 um VBN diode, M2 19.5 um, XMPP 5 um,
  XMPL 3.5 um, XMNP 28 um and XMBD 31 um met the row at 1.028 (``mode_ratio``,
  extracted core) and held every device 51.2 mV over Vdsat at the fourteen
  crossings (``make crossings`` of commit f336280, schematic, not committed).
  The folded branches then ran 24% more current in fast mode, and the
  clean-clone CI run of commit ef33ce2 failed on ``model_agreement``: the
  model missed the extracted fast settling time at fast by 18.4% against the
  specification's 15% (``signoff sim`` of the model at fast on that tree:
  25.3 against 31.1 ns for the fall, 29.7 against 34.7 ns for the rise).

In that fourth attempt the model's step had no overshoot beyond the 1.6 mV
band at fast, while the transistors overshot by 2.6 and 3.5 mV. Scratch runs
of the same extracted step, not kept, located most of the rise's overshoot in
the input pair's charge kicking IN through the ladder's 17.4 kohm: with IN
driven by an ideal copy of the unloaded ladder's step the rise settled in
27.3 ns. The model has neither that kick nor the fall's faster slew, and its
agreement at fast before rested on a 2.3 mV model overshoot that just crossed
the band. The row stays unmet in ``signoff/pending`` with the feeds in place,
and a repair by sizing waits for a model that follows the input pair's kick.

2 Ladder
========

2.1 Linearity sweep lost its results
------------------------------------

Each ``op`` in the code loop opened a new plot, so the vectors indexed by code
could no longer be found. The loop now keeps its vectors in the const plot and
destroys each op plot after copying the level out.

2.2 Time constant fitted on the buffer kickback
-----------------------------------------------

The first fit of the ladder time constant, from 2 mV down to 0.2 mV of error,
gave 7.5 to 9.7 ns. Below about 1 mV the LADDER node follows the kickback of
the buffer input while OUT slews. The fit now runs from 10% to 1% of the step.

2.3 Level precision lost in the linearity post script
-----------------------------------------------------

Six significant digits dropped the last digit of the levels, which a test
caught. Seven are printed.

2.4 Mismatch deck broke on the included title line
---------------------------------------------------

``linearity_mc`` includes the ``linearity`` deck so that the sweep is written
once. The included deck's plain title line was read as a netlist line
("unknown parameter"). The title line of ``linearity`` now starts with ``*``,
which the deck run alone also accepts.

2.5 Every code needed gmin stepping
-----------------------------------

The bench ``linearity`` solved each of its 259 codes from scratch with gmin
stepping (259 notes in its log and 53 s of ngspice time at tt, extracted
core), and a ``.dc`` sweep fell back at almost every point as well. The
buffer is not the cause. The sign-off runs start ngspice with
``ngbehavior=hsa``, and in that mode ngspice solves every ``.dc`` point as a
new operating point. A buffer swept over an unrelated source, whose solution
never changes, fell back at every point in that mode and at none without it.
The bench now steps the code with one ``.dc`` of a CODE source that drives
the eight bits through behavioural sources, and clears the mode after the
netlist has been read, because ngspice reads it again whenever a file is
sourced. The three low-power codes stay operating points, because a
half-code step of the sweep landed on code 127 at fast. At tt the log holds 5
notes and the bench takes 7.3 s. Every figure at tt, slow and fast is
unchanged to its seventh digit, and at slow_cold one differs by one unit
there. ``linearity_mc`` at slow_cold fell from 75.4 to 8.5 CPU minutes, with
260 notes against 16,576, and its levels agree within 1e-10 V. At fast, 135
codes still fall back, because the nfet_01v8 ladder switches at ff and -20 C
stop Newton from converging from the neighbouring code.

2.6 Leg switches overlapped on falling bits
-------------------------------------------

Each bit's first inverter turned the VREFL switch on one inverter delay before
the second turned the VREFH switch off, so on a falling bit both switches of a
leg conducted. A 255 to 0 step drew 15.0 mA peak from VREFH at tt and 19.3 mA
at fast, with an overlap charge of 1.97 and 2.26 pC, and the pins fell to
0.450 and 0.326 V at tt (bench ``references``, extracted core). Each leg now has an or2_1 and a
nand2b_1 ahead of its inverters, each taking the other switch's gate as its
second input, so neither switch turns on before the other is off. The overlap
charge is under 0.01 pC at every corner, for 0.39 ns more fast settling at
slow_cold.

3 Register and whole-DAC benches
================================

3.1 Liberty path not read
-------------------------

Yosys scripts expand no environment variables, so ``$LIB_TT`` reached yosys as
text. The steps that need the Liberty file moved to ``flow/synth.tcl``, which
``flow/synth.ys`` calls.

3.2 Undriven register outputs
-----------------------------

``check -assert`` failed on D and FASTQ, because the mapped flops were black
boxes with no pin directions. The Liberty file is now read with ``-lib`` first,
and the cell views are deleted before the JSON is written.

3.3 Code schedule written as garbage
------------------------------------

Short vectors composed in the transient plot took a time scale, so ``wrdata``
wrote garbage. The post scripts now decode each load from the logic waveforms,
and the schedule is written only in the deck.

3.4 Register bench too slow
---------------------------

``register_step`` took 35 s for 200 ns, because a 0.02 ns step also became
the largest internal step. Steps of 0.25 to 1 ns brought it to about 5 s.

3.5 Settling taken into the next step
-------------------------------------

Each hold ran up to the next load edge and took in the start of the next step,
so ``settle_post`` reported a step that never settled. A hold now ends 1 ns
before the next load edge.

3.6 Power level measure failed at the end of the run
----------------------------------------------------

A level measure in ``power`` reached the last time point of the transient and
failed there. Its window now ends inside the run, and the tt run is clean.

3.7 RTL bench no longer compiled
--------------------------------

The RTL instantiates the kit's clock-gate cell, which Icarus did not know in
the RTL run. The RTL run now reads the kit's ``primitives.v`` and
``sky130_fd_sc_hd.v`` with FUNCTIONAL and UNIT_DELAY, as the netlist run does.

3.8 Isolation cells in the register netlist
-------------------------------------------

Yosys mapped the gating of D by PD to lpflow_isobufsrc_1 cells, which the
stock platform never places, so the project's netlist and the flow's differed.
Synthesis now excludes the probe and lpflow cells, and D is gated by nor2b_1
cells in both.

3.9 Reset test could hide a missing reset
-----------------------------------------

With PD high, D reads a known 0 over a flop that lost its reset. The reset
test now samples with PD low, and it needs all nine outputs unknown before
reset.

4 Benches and tools
===================

4.1 Parameters and plots in the control language
------------------------------------------------

``$&vdd`` fails because a ``.param`` value is not a vector, and ``let
const.x`` is refused, so the buffer benches track their worst cases in shell
variables. A vector of another plot is read as ``{$vplot}.tv``.

4.2 Two runs in one output folder
---------------------------------

``signoff sim`` refuses a second run in a busy ``--out`` folder, and a run in
a subfolder of another run's folder was deleted when that run emptied its
folder. Several benches are now run in one command with ``-j 2``, each worker
in its own folder.


4.3 Stale plots after a failed analysis
---------------------------------------

A failed ac or noise run leaves the previous plot current, so the vectors of
the last case would be read again without an error. Each case in
``loop_gain`` and ``noise`` now destroys every plot first, and the current
injection starts from the const plot.

4.4 Noise input without an AC value
-----------------------------------

The first ``noise`` bench driven by the ladder named the VREFH source as the
input, which had no AC value, and the analysis stopped with "ac input not
found". The divider-noise check then failed the run, as intended. The source
now carries AC 1.

4.5 Step size read at the load edge
-----------------------------------

The settling measurement first read the start level of a step at the load
edge itself, where the response is already under way, so a step 6% short
passed the 5% check. The start level is now read 1 ns before the edge, the
same point where holds end.

4.6 Counting crossings in the control language
----------------------------------------------

ngspice has no ``sum()``, and ``eq`` does not compare plot names. Unity and
-180 degree crossings are counted as ``mean()*length()`` rounded with
``floor(x + 0.5)``, since the product can fall just under an integer.

4.7 Crossings table read each row once
--------------------------------------

``loop_gain`` prints each phase margin twice, once a code, so the table
generator failed on ``values.csv`` at the end of the first crossings run. It
now takes the row names in order and each corner's worst value from
``table.md``. signoff's summary line also ends in "and N more" after about
30 figures, so the generator reads the bench's own log too and checks the
names and the count against the summary.

4.8 A run took the extracted core without saying so
---------------------------------------------------

Once wl_ota had its layout key, a crossings run without ``--schematic``
simulated the extracted core while its rows still read "on the schematic".
The crossings run with ``--schematic`` throughout, and the generator refuses
any run whose cells are marked extracted.

4.9 Datasheet table took the last value of a row
------------------------------------------------

A bench that prints a figure once a mode or code leaves several values of its
row at one corner in the sign-off run's values. The first datasheet table kept
the last one, so it gave 70.3 degrees of fast-mode phase margin at fast, where
the sign-off run (commit 59f2ce2) judged 69.9 degrees at code 0. The generator
now shows the value that the row's limit judges, the lowest against a minimum
and the highest against a maximum, and refuses a reported row with two values.

5 Buffer core layout
====================

5.1 Implant gap beside the pair dummies
---------------------------------------

The dummies of the input pair sat 0.3 um from the pair, which left 0.05 um
between two psdm rectangles. The KLayout deck reported psdm.1 twice, and
Magic reported nothing. One psdm rectangle now covers the pair and both
dummies.

5.2 M7 gate strap left open
---------------------------

The via stack from the M7 gate strap stopped at met2 and never reached the
met3 trunk of G, so LVS found G in two pieces. The stack now goes up to met3.

5.3 Fingers in another model bin
--------------------------------

M5 fingers of 6.25 um and M7 fingers of 6 um fell in the kit's 5 to 7 um
model bin, while the schematic's 16 and 24 um devices use the bin above 7 um.
The extracted gain was 0.6 dB low (78.07 against 78.65 dB at tt). Every
finger is now at least 7 um wide (M5 8 um, M7 12 um), which gave 78.62 dB.

5.4 Compensation caps over transistors
--------------------------------------

The first floorplan put Ca and Cs over M5. Both DRC decks passed it, but the
kit's rule capm.10 keeps capm off nwell, diff, tap, poly, li1 and met1, and
neither deck checks that rule. The caps now have a band of their own with
nothing below met2 under them.

5.5 Top-plate metal extracted as wiring to OUT
----------------------------------------------

Magic counts met4 over the met3 bottom plate as wiring, although capm lies
between them. With met4 over the whole plate, 30 fF more appeared from XA and
YA to OUT and the unity-gain frequency fell to 52.5 MHz. Via3 and met4 now
cover a band of two rows along the upper edge of each plate, which leaves
4.7 fF.

6 Error and noise model
=======================

6.1 Second-stage gate wound far below the transistors'
------------------------------------------------------

The first large-signal model took the cascodes and the mirror as linear
transconductances. In the bench ``model`` at tt (extracted core), compared with
a transient of wl_buffer, V1 fell 0.47 V in fast
mode and 2 V in low-power mode, where the transistors hold it within 0.17 V,
and the model overshot by 53 mV and 100 mV. Its low-power settling came out at
203 ns against 116 ns at tt. M2A, M3A and M7 are now square-law devices that
stop at zero current, and M2A and M3A enter triode as V1 nears XA or YA.

6.2 Model linearised about the wrong end of the step
----------------------------------------------------

With its conductances taken at the final output level but its states starting
at zero, the model subtracted the divider and output conductance current of the
whole swing (about 30 uA) while slewing, and the rising step came out 26%
slower than the transistors' in the bench ``model`` at tt (extracted core). Each step now starts from the model's own DC
solution at the starting input, about the operating point of its end level.
M4 follows an EKV-style law fitted to its gm/Id, because a square law cut it
off 20 mV too early.

6.3 Intrinsic capacitance on the wrong node of extracted fingers
----------------------------------------------------------------

ngspice gives the intrinsic cdd and css of a device's physical drain and source,
but the junction and overlap terms in the netlist's terminal order. Magic
writes about half of the fingers the other way round, so the 2 um long M6
fingers put their source capacitance on XA, which came out at 458 fF against
198 fF in the bench ``model`` at tt (extracted core). The intrinsic terms now go to the node that each device's role makes
its physical source.

6.4 Buffer offset run too slow
------------------------------

In the bench ``model`` at tt, one operating point of 64 mismatch copies of the
buffer in a deck took 7 minutes (eight copies took 32 s, one copy 1.7 s), because the copies share
gmin stepping on one large matrix. The offset spread now comes from 32 runs of
one copy each, with seeds 1 to 32, two at a time.

6.5 Bias node held at AC ground
-------------------------------

The model held VBP at AC ground. OUT couples into VBP through the gate-drain
capacitance of M5 (about 41 fF), and in low-power mode VBP is held only by its
diode (about 42 uS at fast), so during the rising slew VBP rose 8.5 mV (1.4821
to 1.4906 V, a probe of the model's low-power step at fast) and cut M5 and the
tail by 15 to 20%. The transistors' rise slewed at 10.3 mV/ns against the
model's 12.2, and the model's low-power settling came out 26% short at fast
(bench ``model``). The same kick on the falling slew speeds the transistors'
fall. VBP is now a state of the model, held by its diode and kicked through
the gate-drain capacitance of M5, and M5 and the tail follow it.

6.6 Fast fall settling on the edge of the band
----------------------------------------------

With the first mode-change boost in wl_bias (commit b6b31a5), the fast-mode
fall at tt undershot its final level by 1.52 mV, just inside the 1.6 mV band,
so the transistors settled in 30.4 ns where a slightly deeper undershoot gave
39.2 ns before (bench ``model`` at tt, extracted core). A settling time taken
against a band jumps where an undershoot meets the band's edge, so the model
must follow the undershoot as well as the slew. The model's fall, 35.4 ns, came out 16.3%
long, over the 15% of the model's agreement row. With the bias levels in the
model (6.7) its fall at tt is 34.0 ns against the transistors' 30.4 ns, 11.8%.

6.7 Bias levels that follow VBP
-------------------------------

With VBP as a state, the model's low-power settling still came out 20% long at
tt (140.7 against 117.3 ns on the rise, bench ``model``). Through wl_bias, VBN
follows VBP at about -0.69 times with a 37 ns lag in low-power mode at tt,
VBPC follows VBN at about -1.9 times and VBNC follows VBP at about -1.6 times,
so M6, M3A and M2A move with every kick of VBP. With VBN, VBPC and VBNC held at
AC ground, OUT over a VBP signal at 3 MHz fell from -0.165 - 0.183j to
-0.023 + 0.10j on the transistors. Each level is now a state of the model with
one gain and one time constant, fitted from an AC current into VBP with OUT
held at AC ground. The model is within 12.0% of the extracted transistors in
low-power mode and within 11.8% in fast mode at every locked corner. A fit of
the tail node's coupling into VBP was tried on the way and dropped, because it
took the fast-mode error at fast from 13.0 to 26.2%.
