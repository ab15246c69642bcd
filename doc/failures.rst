.. ============================================================================
.. failures.rst  design failures met, with cause and fix
.. ============================================================================

===============
Design failures
===============

Each failure below was met while the first transistor-level design was brought
up at tt and tried at the other corners with ``signoff sim`` on the schematic
netlists. Each note gives
what failed, its cause and the fix that is in the design now.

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

2.5 Every code needs gmin stepping
----------------------------------

The buffer's operating point needs gmin stepping at every code of the sweep,
even from the neighbouring solution. The cause is not found. ``option
noopiter`` saves about 25% of the run time, and the first driver of each bit is
an inv_2 to cut the transistors that the sweep solves.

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

