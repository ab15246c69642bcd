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
was then fixed, and no limit of the specification was eased. The table in
section 2 keeps every finding with the test or run that must show it fixed,
and section 3 gives the status of that test or run in the current design.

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
     - Bench ``feedback_ac`` at tt, slow and fast (|f| within 2% of 0.5,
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
     - Bench ``ladder_step`` at slow. The model's ladder term against it is
       open until the model exists.
   * - R8
     - Planted faults rerun their rows at every corner, and a fault aimed at
       ``linearity_mc`` would add 12.5 minutes to CI.
     - medium
     - Every fault is aimed at a short bench.
     - The time of the faults check in the CI log.

3 Status
========

The status of each test or run is given in the table below. "Sign-off run"
is ``signoff run signoff/wicker_ladder.toml`` of this tree and "review run" is
``make review``. Every figure comes from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Status
   * - R1
     - Covered. The pole-solver tests pass (86 to 90 ns for the review case).
       ``hybrid_design.py --simulate`` reads CB = 160 fF and gm1 = 495 uS
       (441 uS at slow) and predicts a slow pole of 1.66e8 rad/s and 38 ns
       of linear settling at slow. The review run's ``buffer_step`` gives
       47.6 ns (slewing included) at slow, and the sign-off run's
       ``settle_fast`` gives 39.0 ns at tt and 50.5 ns at slow. The script is
       compared with a step of wl_buffer, not with an AC run.
   * - R2
     - Covered. Review run ``feedback_ac``: worst gain error 1.28% and phase
       1.10 degrees (tt), 1.16% and 0.67 degrees (slow), 1.19% and 1.46
       degrees (fast), up to 30 MHz. Sign-off run: phase margin at least
       77.8 degrees and fast settling 50.5 ns at slow.
   * - R3
     - Covered. Sign-off run ``linearity`` without mismatch, DNL at the 127
       to 128 and 63 to 64 carries: -0.047 and -0.045 LSB at slow_cold,
       -0.022 and -0.038 LSB at fast. Sign-off run ``linearity_mc``: 64 of 64
       samples pass at slow_cold.
   * - R4
     - Covered at the CI corners. Review run ``headroom_op``: at least
       60.7 mV (slow) and 73.4 mV (slow_cold) between Vds and Vdsat. At ff
       and 85 C, outside the locked corners, M3B keeps 39 mV, which is
       listed as open.
   * - R5
     - Covered. Review run ``headroom_op``: M4 and M5 keep at least 240 mV
       (slow) and 288 mV (slow_cold) at OUT 0.4 and 1.2 V. Sign-off run
       ``open_loop``: 75.3 dB at slow and 78.9 dB at slow_cold, worst of
       both modes and of the levels 0.4 to 1.2 V.
   * - R6
     - Covered. The logs of ``open_loop``, ``loop_gain``, ``linearity`` and
       ``linearity_mc`` print the mode and the output level beside each
       figure.
   * - R7
     - Partly covered. Review run ``ladder_step`` at slow: the ladder
       settles to 0.8 mV in 23.8 ns with a time constant of 3.7 ns, loaded by
       wl_buffer. The model's ladder term is open until the model exists.
   * - R8
     - Covered. The faults check of the sign-off run took 33 s for its one
       fault, which is aimed at ``linearity`` (about 20 to 40 s a corner).
