.. ============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ============================================================================

=============
Design review
=============

1 Scope
=======

The plan of wicker-ladder was reviewed before any design work, by reading and
hand arithmetic only, against the specification and the hybrid cascode paper.
Each finding below came with a failing case worked through the plan. The plan
was then fixed, and no limit of the specification was eased. The first whole
circuit was then read again against the same documents, with its figures
checked by simulation at the four locked corners and seven more, which gave
findings R9 to R17. The signed-off design was read again for cases of
normal use that no bench judged (R18 to R23), and the plan beyond the
specification, with break-before-make drivers, a mode-change boost, a
power-down mode and the other blocks drawn, was reviewed against the built
design with budgets recomputed from the kit's Liberty tables (R24 to R28).
The plan of the 10-bit version gave R29 to R32, and the design with
break-before-make legs, the mode boost and power-down was read again for
faults of normal use and cost (R33 to R38).
The table in section 2 keeps every finding with the test or run that must
show it fixed, section 3 gives the status of that test or run in the
current design, and section 4 gives the gate levels after a long power-down
that R33 asks for.

2 Findings
==========

The findings, their severity and their fixes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Class-A output stage makes gm4 10 to 25 times the eq. 17 value, so the
       third-order optimum cannot be held. With the eq. 15 gm1 the closed loop
       keeps one real pole near f gm1 / (Ca + Cs), and fast settling misses
       100 ns at slow.
     - high
     - ``design/hybrid_design.py`` prints the third-order optimum, then takes
       gm4 from the slewing current, solves the poles of eq. 1 and raises gm1
       until the slow real pole reaches 1.4e8 rad/s at slow.
     - ``tests/test_hybrid_design.py`` (the review case predicts 86 to 90 ns
       of linear settling), ``hybrid_design.py --simulate`` against the
       ``ota_op`` operating points, bench ``settle_fast`` at tt and slow.
   * - R2
     - Poly capacitance of 430 um2 divider units pulls the feedback factor to
       0.42 at -14 degrees at 16 MHz and costs 9 to 29 degrees of phase
       margin.
     - high
     - Rf and Rg of narrow res_high_po units, Cf sized from an AC run against
       every capacitance at FB.
     - Bench ``feedback_ac`` at tt, slow and fast (\|f\| within 2% of 0.5,
       phase within 3 degrees up to 30 MHz), then ``loop_gain`` and
       ``settle_fast`` at slow.
   * - R3
     - Mean leg-switch resistance bends the binary weights by about -0.0037
       LSB of DNL per ohm at the 127 to 128 carry. A matched pair at 100 ohm
       fails the mismatch yield.
     - high
     - Mean leg-switch resistance at most 25 ohm at slow_cold, VREFH to VREFL
       width ratio from the slow_cold overdrives, 0.2 LSB for the reference
       term.
     - Bench ``linearity`` at slow_cold and fast, printing DNL at the 127 to
       128 and 63 to 64 carries (each within 0.1 LSB), then
       ``linearity_mc``.
   * - R4
     - A regular pfet_01v8 mirror diode leaves 0.40 V at slow_cold, below the
       0.50 V that the mirror-side cascode needs, giving about 1 LSB of
       offset at that corner.
     - medium
     - M7 and M3 are pfet_01v8_lvt.
     - Bench ``headroom_op`` at slow and slow_cold with INP at 0.2 and 0.6 V,
       Vds - Vdsat of every device at least 50 mV.
   * - R5
     - M4 and M5 sized at slow_cold keep only 0.12 to 0.14 V above Vdsat at
       slow (85 C), costing 5 to 6 dB of gain at the output limits.
     - medium
     - Output-stage headroom held at both slow corners with 150 mV above
       Vdsat.
     - Bench ``headroom_op`` at OUT 0.4 and 1.2 V, bench ``open_loop`` at
       0.4 and 1.2 V at slow.
   * - R6
     - An open-loop bench without the divider, in the reset (low-power)
       mode, reads 6 to 12 dB high, and benches name no output level.
     - medium
     - ``open_loop`` carries wl_bias, wl_feedback and 4 pF in both modes,
       ``linearity`` runs in fast mode, ``loop_gain`` runs both modes at
       codes 0 and 255, and every bench prints its mode and level.
     - The logs of ``open_loop``, ``loop_gain``, ``linearity`` and
       ``linearity_mc`` show the mode and level of each figure.
   * - R7
     - The ladder's own poly capacitance (1.2 to 2.7 pF) gives a slowest
       time constant of 4 to 9 ns, not 1 ns, adding up to 11 ns at slow.
     - medium
     - The settling budget counts the distributed ladder, and the model uses
       it.
     - Bench ``ladder_step`` at slow, and the model's ladder step at every
       corner.
   * - R8
     - Planted faults rerun their rows at every corner, and a fault aimed at
       ``linearity_mc`` would add 12.5 minutes to CI.
     - medium
     - Every fault is aimed at a short bench.
     - The time of the faults check in the CI log.
   * - R9
     - Noise and loop gain are driven through a 10 kohm stand-in, while the
       ladder's output resistance is one unit (17.4 kohm at tt, 19.8 kohm
       with res high) and noisy. With the ladder in place the worst noise
       reads 277 to 281 uV against 266 uV.
     - medium
     - ``noise`` and ``loop_gain`` are driven by wl_ladder itself, noise at
       codes 0, 128 and 255, loop gain at codes 0 and 255.
     - Benches ``noise`` and ``loop_gain`` at every corner.
   * - R10
     - The settling measurement returns 0 ns for an output that never leaves
       the band, so a buffer stuck at a rail passes both settling rows.
     - medium
     - A step is refused unless the OUT excursion is within 5% of the code
       step and the final level lies within 16 LSB of the ideal one.
     - Flat-output and half-step cases in ``tests/cases``, which must fail.
   * - R11
     - ``codes_wrong`` counts only loaded codes, so a register that resets to
       code 255 meets both function rows.
     - medium
     - ``codes_wrong`` includes the reset state.
     - A known-answer case whose reset level is code 255 gives
       ``codes_wrong`` = 1.
   * - R12
     - The design script's refinement reruns an unchanged wl_ota, so its
       second pass converges by construction, and its table differs from
       the built OTA.
     - medium
     - Each pass writes and simulates a trial netlist, with the measured gm3,
       the folding and cascode node capacitances and the corner's capacitor
       values in the pole solve.
     - ``make design/hybrid_design.txt``, its comparison tables, and
       ``tests/test_hybrid_design.py``.
   * - R13
     - A full-scale step loaded together with a mode change is never judged,
       while VBP recovers with a time constant of 20 to 50 ns.
     - medium
     - ``top`` loads 0 to 255 with FAST 0 to 1 and 255 to 0 with FAST 1 to 0,
       judges both by ``codes_wrong`` and prints their settling times.
     - Bench ``top`` at every corner.
   * - R14
     - ``ota_op`` and ``headroom_op`` probe devices by name, which fails on the
       extracted core.
     - medium
     - Both run on the schematic as review benches, outside the sign-off
       configuration.
     - ``make review`` on the tree with the drawn core.
   * - R15
     - The phase margin is read at the first unity crossing only.
     - low
     - ``loop_gain`` also prints the gain margin and the number of unity
       crossings up to 2 GHz.
     - The ``loop_gain`` log at every corner.
   * - R16
     - M3B leaves saturation at fs, 1.62 V and 85 C in low-power mode, and
       keeps 39 mV at ff, 1.62 V and 85 C.
     - low
     - VBPC is set so that M3B keeps 50 mV at every crossing.
     - ``headroom_op`` at the crossings, a row of the crossings configuration.
   * - R17
     - After the VDD ramp OUT rises to 1.45 to 1.94 V and first settles to
       code 0 after 0.53 to 0.87 us.
     - low
     - The cause is found, the power-up time is printed by ``top``, and it is
       shortened where that costs no row.
     - The power-up figure of ``top`` at every corner.
   * - R18
     - A code loaded together with FAST 0 to 1 settles in 106 ns at tt and
       126 ns at slow, because only the three added master units move the
       4.5 pF of gate on VBP.
     - high
     - A brief boost of the master current at the mode edge that ends on the
       diode levels, with VBN moving with VBP.
     - Bench ``mode_step`` at every corner and at the crossings, with a row
       of its own at 100 ns.
   * - R19
     - OUT moves by 1.1 to 2.0 mV between the modes at a held code, and a
       load of FAST alone disturbs it by up to 19 mV for 0.2 us.
     - medium
     - ``linearity`` prints the offset of each mode and the shift between
       them, and ``top`` loads FAST alone at a held code.
     - Benches ``linearity`` and ``top`` at every corner, with the shift and
       the disturbance reported.
   * - R20
     - On a falling bit both switches of a leg conduct, drawing 15 mA from
       VREFH at tt and 19 mA at fast and collapsing the reference span.
     - medium
     - A break-before-make stage of kit gates ahead of each leg's inverters.
     - Bench ``references`` at every corner, with the overlap charge of each
       step held to 0.5 pC.
   * - R21
     - The design script prints typed-in settling figures as if simulated.
     - low
     - The script reads fast settling from the ``values.csv`` of a sign-off
       run that it names, or prints none.
     - ``tests/test_hybrid_design.py`` runs the table without that file.
   * - R22
     - A swing of +3.5 and -6 mV ends the low-power rising step at tt.
     - low
     - The cause is found on the schematic and recorded.
     - A probe of the low-power step with the bias nodes saved.
   * - R23
     - The model's low-power settling is 26% short at fast, with no row on
       it.
     - low
     - The model runs its own transistor step in each mode and prints both
       agreements.
     - Bench ``model`` at every corner, with a row of its own at 15%.
   * - R24
     - A flat extracted ladder voids the model's switch list and both
       circuit faults.
     - high
     - The model takes as leg switches only transistors with one diffusion
       on a reference, merges fingers and skips dummy units.
     - Known-answer tests on a flat, fingered ladder in ``tests/cases``.
   * - R25
     - A running clock alone draws about 20 uA, so gating D by PD leaves
       standby far over 1 uA.
     - high
     - PD gates the register's clock through the kit's clock-gate cell, and
       loads while PD is high are ignored.
     - Benches ``standby`` and ``power_down`` at every corner, and the
       register's Icarus bench with random PD cycles.
   * - R26
     - Switching the mirror ratio at the slave gates lifts VBP by about
       0.4 V and cuts every PMOS current for some 180 ns.
     - high
     - The ratio stays in the master mirror, and the boost ends on the diode
       levels.
     - Bench ``mode_step`` at every corner and at the crossings.
   * - R27
     - A clean break-before-make edge still draws 5 to 15 mA peak, so a
       peak limit fails a correct design.
     - medium
     - The overlap is judged by charge, and peaks and droop are reported.
     - Bench ``references`` at every corner.
   * - R28
     - The Python model measures the buffer's transfer in fast mode only.
     - medium
     - The model measures gain and offset in both modes and prints both.
     - Bench ``model`` at every corner.
   * - R29
     - Long unary legs of the 10-bit ladder settle as distributed RC lines,
       and LADDER needs about 246 ns to reach 0.195 mV at slow.
     - high
     - The 10-bit ladder is sized on its bow, its distributed RC and its
       yield together, with a row on LADDER's own settling.
     - The model's sizing run and a ladder step bench at every corner of the
       10-bit version.
   * - R30
     - A 1024-code, 64-sample sweep and the model's unit-by-unit solve do not
       fit CI.
     - high
     - The model merges series units, and CI's sweep covers the codes around
       every unary step, the carries and the endpoints.
     - CI's time with the 10-bit configuration, measured.
   * - R31
     - The shift between the modes, 1.1 to 2.0 mV, is 1.4 to 2.6 LSB at 10
       bits.
     - medium
     - A cure in the buffer for a shift of at most 0.39 mV at every corner,
       or a datasheet rule that a level is calibrated in the mode that uses
       it.
     - Bench ``linearity`` in both modes at every corner.
   * - R32
     - Two swapped thermometer nets of identical legs leave every level
       unchanged, so that fault cannot fail its row.
     - medium
     - A decoder output off by one and a leg driven by two thermometer
       outputs are planted instead.
     - Both faults caught by their rows in the 10-bit version.
   * - R33
     - In power-down V1 floats, M4 stays on and OUT sinks 736 uA at tt from
       a line that another source drives at 0.8 V.
     - high
     - PD is brought into wl_ota, V1 is pulled to VSS and G to VDD, and the
       drawn core follows.
     - Bench ``pd_out`` at every corner with a row of its own, the review
       bench ``pd_levels`` after 20 us of PD, and the fault
       ``ota_v1_floating_in_pd``.
   * - R34
     - With IBIAS absent the start-up branch kicks at 3.3 MHz and OUT ripples
       by 60 mV.
     - medium
     - The kick acts only while the master mirror carries current.
     - Bench ``ibias_start`` at every corner, with rows on the ripple and on
       the settling after IBIAS arrives.
   * - R35
     - The major-carry glitch is 15 to 24 LSB and no figure reports it.
     - medium
     - The glitch impulse and peak of each carry are reported.
     - Bench ``carry`` at every corner, with stretch rows.
   * - R36
     - Under mismatch the sinks fall up to 2.3 uA under the tail during the
       mode boost at fs, 1.62 V, 85 C.
     - medium
     - The VBN and VBP boosts are rebalanced.
     - Review bench ``mode_step_currents`` with 16 mismatch samples at fs,
       1.62 V, 85 C and ss, 1.62 V, -20 C.
   * - R37
     - Every DC point of the linearity sweep falls back to gmin stepping.
     - medium
     - The cause is found and the sweep carries each solution forward.
     - The count of gmin-stepping notes in the ``linearity`` log and the
       bench's CPU time, before and after.
   * - R38
     - CI takes 32 to 38 minutes on 8 cores against an aim of 30.
     - medium
     - R37 first, then the project's own rows longest bench first.
     - CI's time from a clean clone and each bench's CPU minutes.
   * - R39
     - The speed bit gave sinks and folded branches their own ratios, 3.34
       and 3.10 against the tail's 3.71.
     - low
     - Open: sizing met the row, 1.028, but the model then missed fast
       settling at fast (failure note 1.26).
     - Row ``mode_current_ratio_spread``, pending at 1.209.

3 Status
========

The status of each test or run is given in the table below. "Sign-off run"
is ``signoff run signoff/wicker_ladder.toml`` of this tree, in which wl_ota
is simulated as extracted from its layout and every other block from its
netlist. For R18 to R28 it is the clean-clone CI run of commit bd671a5, and
for R33 to R38 that of commit 20c923c. "Review run" is ``make review``, whose ``ota_op`` and
``headroom_op`` run on the schematic and whose other benches run with the
extracted core. "Crossings run" is ``make crossings``, on the schematic
netlists at the four locked corners and ten crossings (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Status
   * - R1
     - Covered. The pole-solver tests pass (86 to 90 ns for the review case).
       ``hybrid_design.py --simulate`` reads CB = 179.5 fF and gm1 = 497 uS
       (442 uS at slow) and predicts a slow pole of 1.67e8 rad/s and 37.4 ns
       of linear settling at slow. The review run's ``buffer_step`` gives
       44.6 ns (slewing included) at slow, and the sign-off run's
       ``settle_fast`` gives 39.2 ns at tt and 47.2 ns at slow. The script is
       compared with a step of wl_buffer, not with an AC run.
   * - R2
     - Covered at the locked corners. Review run ``feedback_ac`` with the
       extracted core, worst up to 30 MHz: 1.04% and 0.90 degrees (tt),
       1.19% and 0.89 degrees (slow), 1.17% and 1.44 degrees (fast), after
       Cf was resized for the drawn core. With the extracted core the 2% rule
       misses at four crossings (2.11 to 2.80%), which are listed with their
       figures and three recorded attempts in ``signoff/pending``, and the
       phase stays within 3 degrees. A MIM across Rg met the rule at every
       crossing but slowed fast settling (failure note 1.12), so it was
       dropped.
       The crossings run, on the schematic, misses at slow and slow_cold too,
       because Cf is sized for the drawn core.
       Sign-off run: phase margin at least 69.9 degrees, fast settling at
       most 47.4 ns.
   * - R3
     - Covered. Sign-off run ``linearity`` without mismatch, DNL at the 127
       to 128 and 63 to 64 carries: -0.047 and -0.045 LSB at slow_cold,
       -0.022 and -0.038 LSB at fast. Sign-off run ``linearity_mc``: 64 of 64
       samples pass at slow_cold.
   * - R4
     - Covered. Review run ``headroom_op``: at least 64.6 mV (slow) and
       73.4 mV (slow_cold) between Vds and Vdsat. The crossings run holds
       every device to 50 mV at all fourteen corners (see R16).
   * - R5
     - Covered. Review run ``headroom_op``: M4 and M5 keep at least 241 mV
       (slow) and 289 mV (slow_cold) at OUT 0.4 and 1.2 V. Sign-off run
       ``open_loop``: 77.6 dB at slow and 81.2 dB at slow_cold, worst of
       both modes and of the levels 0.4 to 1.2 V.
   * - R6
     - Covered. The logs of ``open_loop``, ``loop_gain``, ``linearity`` and
       ``linearity_mc`` print the mode and the output level beside each
       figure.
   * - R7
     - Covered. Review run ``ladder_step`` at slow: the ladder's time
       constant is 3.7 ns, and LADDER settles to 0.8 mV in 36.5 ns, loaded by
       wl_buffer with the extracted core. The model drives its buffer with a
       transient of the register and wl_ladder, LADDER loaded by the buffer's
       input capacitance, which settles to 0.8 mV in 31.5 ns at slow and
       23.0 ns at tt (sign-off run ``model``). The 5 ns between the two is the
       kick of the buffer's input, which the model leaves out.
   * - R8
     - Covered. The faults check of the sign-off run of commit 59f2ce2 took
       102 s for its three faults, which are aimed at ``linearity``, at the
       model's yield at slow_cold alone and at the Icarus bench, and that of
       ``signoff/wl_ota.toml`` 10 s for the layout fault, which is aimed at
       LVS.
   * - R9
     - Covered. ``noise`` and ``loop_gain`` are driven by wl_ladder. Sign-off
       run: worst noise 280 uV at slow (low-power mode, code 255), phase
       margin at least 69.9 degrees (fast mode) and 76.1 degrees (low-power
       mode).
   * - R10
     - Covered. ``tests/test_settle_post.py`` refuses the flat-output cases
       (at code 0 and at the rail) and the half-step case in
       ``tests/cases``.
   * - R11
     - Covered. ``tests/test_top_post.py`` gives ``codes_wrong`` = 1 for the
       case whose reset level is code 255.
   * - R12
     - Covered. ``make design/hybrid_design.txt`` resizes and simulates a
       trial wl_ota each pass and stopped after three passes, with CB at
       209.1, 132.8, 140.5 and 139.2 fF (the last move under 5%). Its tables
       compare each width with wl_ota and give the reason for each
       difference (M1 and M4 are drawn wider than the loop needs, for offset,
       flicker noise and output headroom). Its node model predicts 28.3 ns of
       linear settling for wl_ota at tt and 27.0 ns at slow, against 39.2 and
       47.2 ns in ``settle_fast``, which adds slewing and the divider's
       frequency response that the script leaves out.
   * - R13
     - Covered. Sign-off run ``top``: 0 codes wrong at every corner. The step
       0 to 255 with FAST 0 to 1 settles in 92 to 126 ns and the step 255 to
       0 with FAST 1 to 0 in 159 to 220 ns. No row holds these two figures.
   * - R14
     - Covered. ``ota_op`` and ``headroom_op`` run from
       ``review/crossings.toml`` with ``--schematic``, and the review run
       passes on the tree with the drawn core.
   * - R15
     - Covered. Sign-off run ``loop_gain``: one unity crossing up to 2 GHz in
       every case, and a gain margin of at least 19.7 dB (fast).
   * - R16
     - Covered for M3B and M7B. M3 was widened to 96 um, M7 lengthened to
       2 um and VBPC resized, so the crossings run kept every device at least
       51.1 mV from saturation at all fourteen corners. The headroom row of
       the crossings configuration holds it. In the crossings run of commit
       38a774b, with the bias block's boost and power-down switches, the input
       pair's B half keeps only 49.4 mV at fs, 1.62 V, 85 C, which is listed
       in ``signoff/pending``.
   * - R17
     - Covered. The cause was a chain of bias nodes, not the VBPC capacitor
       alone (``doc/failures.rst``), and wl_bias has a start-up. Sign-off run
       ``top``: power-up in 232 to 361 ns, against 500 to 760 ns without the
       start-up.
   * - R18
     - Covered. Sign-off run ``mode_step``: code 255 loaded with FAST 0 to 1
       settles in 35.2 ns (tt), 46.8 ns (slow), 67.9 ns (slow_cold) and
       32.6 ns (fast), against 106 to 126 ns before the boost, and code 0
       loaded with FAST 1 to 0 in 167.6 to 228.4 ns. The probe of the folding
       currents (review bench ``mode_step_currents`` on the schematic, at the
       four locked corners and at fs, 1.62 V, 85 C and ss, 1.62 V, -20 C)
       keeps M2A and M2B at 4.8 uA or more and the tail under M6 through both
       mode steps. The step at the crossings is in ``doc/crossings.rst``.
   * - R19
     - Open against its aims. Sign-off run ``linearity``: OUT in fast mode
       less OUT in low-power mode at codes 0, 128 and 255 is 0.37 to 0.55 LSB
       (1.15 to 1.71 mV), against an aim of 0.25 LSB. A load of FAST 0 to 1
       alone at a held code (``top`` at code 200, ``mode_step`` at code 128)
       moves OUT by 50 to 67 mV and recovers within 1.6 mV in 20 to 35 ns; FAST
       1 to 0 alone moves it by 16 to 21 mV and recovers in 162 to 222 ns, with
       0 codes wrong. Before the boost the figures were 15 to 19 mV and 97 to
       213 ns. The boost raised the first peak and shortened its recovery, and
       the aim of one LSB needs a change of wl_ota or wl_buffer.
   * - R20
     - Covered. Sign-off run ``references``: the overlap charge of the falling
       step is 0.006 to 0.010 pC (1.97 pC at tt before the break-before-make
       stage), and that of the rising step -0.05 to -0.03 pC. The VREFH peak
       on the falling step is 6.7 mA at tt and 10.7 mA at fast, the switches'
       own gate charge.
   * - R21
     - Covered. ``tests/test_hybrid_design.py`` runs the sizing table without
       a run and with a run folder that has no ``values.csv``, and finds no
       settling figure in either.
   * - R22
     - Recorded. A probe of the low-power rise on the schematic at tt traced
       the swing to M4, which cuts off while M5 alone slews OUT and turns on
       from cutoff as the slew ends (failure note 1.18). No row is affected:
       sign-off run ``settle_low_power`` gives 117.0 to 169.6 ns against
       400 ns.
   * - R23
     - Covered. Sign-off run ``model``: the model's low-power settling is
       within 12.2% (tt), 3.7% (slow), 2.0% (slow_cold) and 5.5% (fast) of the
       extracted transistors, and its fast-mode settling within 8.4%, 7.8%,
       0.7% and 4.7%, with VBP, VBN, VBPC and VBNC as states of the model
       (failure notes 6.5 to 6.7).
   * - R24
     - Covered for the model. ``tests/test_model.py`` reads the flat, fingered
       ladder of ``tests/cases/ladder_flat.spice`` (bare-transistor gates and
       inverters, three- and two-finger switches, two dummy units and two
       dummy transistors) as 25 units and 17 switches and solves it to the
       schematic's levels. The faults on the drawn ladder come with its
       layout.
   * - R25
     - Covered. Sign-off run ``standby``: VDD current with PD high and CLK
       stopped 0.048 uA at tt (0.005 to 0.051 uA at the locked corners,
       0.65 uA at ff, 1.98 V, 85 C), 0.75 uA with CLK at 100 MHz at tt, and
       VREFH current 0.006 nA at tt. ``power_down``: wake-up in 138 to 205 ns
       (fast mode) and 252 to 395 ns (low-power mode), 0 stored states missed,
       with a load ignored in each power-down and PD high from power-up. The
       register's Icarus bench drives 495 PD edges with 918 ignored loads and
       has 0 failures. The fault ``code_reg_d_ungated`` fails
       ``standby_vrefh``.
   * - R26
     - Covered. The mirror ratio stays in the master mirror and the boost ends
       on each diode's level (R18).
   * - R27
     - Covered. The overlap is held by charge (R20), and the peaks and pin
       levels are reported: VREFH falls to 0.493 V at fast on the falling
       step and VREFL rises to 0.230 V at tt.
   * - R28
     - Covered. Sign-off run ``model``: the buffer's input offset is -0.51 mV
       in fast mode and -1.08 mV in low-power mode at tt, and the model's
       block runs give 1.12 to 1.67 mV between the modes at OUT.
   * - R29 to R32
     - Open. They belong to the 10-bit version, which is not built yet.
   * - R33
     - Covered. Sign-off run ``pd_out``: with PD high and OUT driven to 0.4
       and 1.2 V through 1 kohm, OUT's current is within 0.063 uA of the
       divider's own (12.8 to 17.6 uA at 1.2 V) at the locked corners, and
       within 0.47 uA at ff, 1.98 V, 85 C. The fault ``ota_v1_floating_in_pd``
       gives 72.5 to 101.6 uA at the locked corners and fails the row in the
       sign-off run. Review run ``pd_levels`` at ff, 1.98 V, 85 C
       and slow_cold, after 20 us of PD: every gate node of wl_bias and wl_ota
       is at a rail (within 1 mV) but for IBIAS (0.655 and 0.744 V, on its
       biased diode), INP at LADDER (0.200 V, VREFL through the leg switches)
       and INN at FB (22 mV and 0.05 mV, half of OUT on the divider). BG,
       which floated on its diode at 1.297 V at slow_cold, now has a pull to
       VDD.
   * - R34
     - Covered. Sign-off run ``ibias_start``: OUT moves by at most 1.73 mV
       over the last microsecond without IBIAS, after power-up and after a
       power-down, and settles within 1.6 mV 135 to 182 ns after IBIAS
       arrives. VDD draws 0.07 to 0.25 uA without IBIAS. Power-up in ``top``
       takes 240.6 to 372.0 ns against 248.0 to 387.7 ns before, and is
       faster at each corner (failure notes 1.20 to 1.22).
   * - R35
     - Covered. Sign-off run ``carry``: +35 to +43 mV and 0.32 to 0.71 nV s
       on 127 to 128, -72 to -90 mV and 0.67 to 1.36 nV s on 128 to 127.
   * - R36
     - Covered. Review run ``mode_step_currents`` with 16 mismatch samples:
       the sink margin over the tail through the mode step is 2.45 to
       5.34 uA at fs, 1.62 V, 85 C and 1.89 to 5.14 uA at ss, 1.62 V, -20 C
       (-2.33 to +1.01 uA in the review's four samples before), and the
       smallest branch current 7.35 to 9.17 uA and 8.10 to 10.63 uA. Without
       mismatch, at tt, slow, slow_cold, fast and both crossings, the margin
       is at least 3.60 uA and the branch current at least 4.45 uA. Sign-off run ``mode_step``: the mode
       step settles in 30.7 to 52.8 ns (fall 163.5 to 224.9 ns), and at the
       ten crossings on the schematic in 40.4 to 64.7 ns (fall 150.8 to
       224.0 ns). The FAST-only disturbance grew to 67 to 90 mV (failure note
       1.24), and the shift between the modes is 0.36 to 0.55 LSB against an
       aim of 0.125 LSB (failure note 1.25). The pair's headroom at fs,
       1.62 V, 85 C is unchanged at 49.4 mV and stays in
       ``signoff/pending``.
   * - R37
     - Covered. The cause is ngspice's HSPICE compatibility mode, in which
       every ``.dc`` point is solved from scratch (failure note 2.5). The
       ``linearity`` log holds 5 gmin-stepping notes against 259 and the
       bench takes 7.3 s of ngspice time against 53 s at tt, and
       ``linearity_mc`` took 9.5 CPU minutes in the sign-off run against 66.
   * - R38
     - Open. Two clean-clone CI runs on an idle machine took 28 min 54 s
       (commit 2ab1378) and 32 min 22 s (commit 73b0f04) on 8 cores, against
       30 minutes and an aim of 20. The first had 170 CPU minutes in the
       benches: ``top`` 45, ``power_down`` 27, ``mode_step`` 18,
       ``settle_low_power`` 16, ``references`` 12, ``linearity_mc`` 10,
       ``settle_fast`` 9, ``carry`` 7, ``standby`` 7, ``power`` 6,
       ``ibias_start`` 5, ``pd_out`` 4 and ``linearity`` 3. ``top``'s longest
       corner takes 12.6 minutes and starts after the locked rows ahead of
       it. A third run, of commit 53fcfcf on the same circuits with the small
       bench ``mode_ratio`` added and no other job of this session running,
       took 56 min 21 s, its rows 47 minutes. Each of its benches took 1.5 to
       2 times as long (minutes from the first deck to the last file of each
       run folder, summed): ``top`` 85, ``power_down`` 57, ``mode_step`` 43,
       ``settle_low_power`` 33, ``model`` 28, ``references`` 23,
       ``settle_fast`` 18, ``carry`` 15, ``standby`` 15, ``ibias_start`` 13,
       ``linearity_mc`` 12, ``pd_out`` 11, ``power`` 10, ``linearity`` 3,
       ``flow`` 2 and ``mode_ratio`` 0.1, 369 in all.

4 Levels after a long power-down
================================

The review bench ``pd_levels`` loads code 200 in fast mode, raises PD, stops
the clock and reads every node that drives a transistor gate in wl_bias and
wl_ota, other than inside the kit cells, 20 us later. The levels of the
review run at ff, 1.98 V, 85 C and slow_cold (schematic) are listed in the
table below, with what sets each one.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Node
     - Block
     - ff, 1.98 V, 85 C (V)
     - slow_cold (V)
     - Set by
   * - IBIAS
     - wl_bias
     - 0.655
     - 0.744
     - the reference diode, biased by the bench's 20 uA
   * - GM, GF
     - wl_bias
     - 0.000
     - 0.000
     - VSS through XSMN
   * - FASTQ
     - register
     - 1.980
     - 1.620
     - the stored mode (fast)
   * - FASTB
     - wl_bias
     - 0.000
     - 0.000
     - VSS, inverter of FASTQ
   * - PDB
     - wl_bias
     - 0.000
     - 0.000
     - VSS, inverter of PD
   * - DR, P
     - wl_bias
     - 0.000
     - 0.000
     - VSS, one-shot at rest
   * - PB, PBD
     - wl_bias
     - 1.980
     - 1.620
     - VDD, one-shot at rest
   * - BG
     - wl_bias
     - 1.980
     - 1.620
     - VDD through XPBG
   * - KICK
     - wl_bias
     - 0.000
     - 0.000
     - VSS through XPKC
   * - VBP, VBPC
     - both
     - 1.980
     - 1.620
     - VDD through XPVP and XPVC
   * - VBN, VBNC
     - both
     - 0.000
     - 0.000
     - VSS through XPVN and XPVNC
   * - INP (LADDER)
     - wl_ota
     - 0.200
     - 0.200
     - VREFL through the leg switches, D held at 0
   * - INN (FB)
     - wl_ota
     - 0.022
     - 0.000
     - half of OUT on the divider, OUT at 43 mV and 0.1 mV
   * - V1
     - wl_ota
     - 0.000
     - 0.000
     - VSS through XPV1
   * - G
     - wl_ota
     - 1.980
     - 1.620
     - VDD through XPG
   * - PDB
     - wl_ota
     - 0.001
     - 0.000
     - VSS, inverter of PD
