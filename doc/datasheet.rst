.. ============================================================================
.. datasheet.rst  datasheet of the wicker-ladder column DAC
.. ============================================================================

======================================
wicker-ladder 8-bit column DAC, SKY130
======================================

1 Description
=============

wicker-ladder is an 8-bit voltage-output DAC for the column readout of a CMOS
image sensor on SKY130. It sets the column ADC reference and injects test
levels into a 4 pF column line. A code register drives a voltage-mode R-2R
ladder of res_high_po units between VREFL and VREFH through nfet_01v8 leg
switches, each driven by two sky130_fd_sc_hd inverters behind a
break-before-make pair of kit gates. A two-stage buffer
drives the line in a non-inverting gain of two. Its first stage is a
PMOS-input folded cascode with a low-voltage cascode mirror, its second stage
a class-A common-source stage, and it is compensated by hybrid cascode
compensation: two equal MIM capacitors run to OUT, Ca from the signal-side
folding node and Cs from the mirror-side cascode node. The FAST input selects
the fast mode for per-row updates or the low-power mode for slow calibration
levels. The mode switches the master mirror of the bias block to a quarter
of its fast-mode current, and in the low-power mode two small feeds add current
into the diodes of the folding sinks and of their cascode level, so the
branches do not all follow one ratio (section 4). The PD input powers the
whole DAC down and keeps the stored code and mode.

The output is

.. math::

   V_{OUT} = 2 \left( V_{REFL} + (V_{REFH} - V_{REFL}) \frac{CODE}{256} \right)
           = 0.4\,\mathrm{V} + CODE \times 3.125\,\mathrm{mV}

with the references at 0.2 and 0.6 V.

The block diagram is shown below.

::

    CODE[7:0] FAST LOAD CLK RST_N PD
           |
    +-------------+  D[7:0]  +-----------------+  LADDER   +--------------------+
    | wl_code_reg |--------->| wl_ladder       |---------->| wl_buffer          |--> OUT
    | 9 flops     |          | drivers, nfet   | 0.2-0.6 V | wl_bias, wl_ota,   |   4 pF
    +-------------+          | switches, R-2R  |           | wl_feedback (x2)   |
           |  FASTQ          +-----------------+           +--------------------+
           +------------------------------------------------------^     ^
                              VREFH, VREFL                           IBIAS 20 uA

The blocks are listed in the table below. Each is one hand-written SPICE
subcircuit, except the register, which is SystemVerilog synthesised to
sky130_fd_sc_hd cells.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - wl_code_reg
     - Eight code flops and the mode flop, asynchronous reset, clock gated
       by PD through the kit's clock-gate cell, D[7:0] held at 0 while PD is
       high
   * - wl_ladder
     - R-2R ladder of 25 res_high_po units (2.85 x 151 um, 17.4 kohm at
       tt), a VREFH and a VREFL switch for each bit (150 and 45 um wide) with
       their inverter drivers behind an or2 and a nand2b that break before
       they make, and a 2R termination to VREFL through an always-on switch
   * - wl_bias
     - 20 uA reference diode, the mode-switched master mirror (ratio 4), the
       cascode bias levels VBPC and VBNC with their decoupling, a boost of
       the bias nodes at the rising mode edge, power-down switches on every
       bias node, and a start-up circuit that acts only once IBIAS flows
   * - wl_ota
     - Folded-cascode first stage (lvt input pair, 2 x 96 um), class-A
       second stage, Ca = Cs = 0.69 pF, the output stage's power-down pulls
       and a hold of OUT at VSS while the bias has no current, drawn and
       extracted
   * - wl_feedback
     - Rf and Rg of eight 5 kohm res_high_po units each, and Cf across Rf
   * - wl_buffer, wl_dac
     - Buffer and top cell, which connect the blocks above

2 Ports
=======

The top cell wl_dac has the ports below. Digital inputs are 1.8 V CMOS
levels referred to VSS.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - VREFH, VREFL
     - analog in
     - 0.6 V and 0.2 V references, each through 10 ohm at the source
   * - IBIAS
     - analog in
     - 20 uA sunk into an NMOS diode
   * - CLK
     - in
     - Register clock, at most 100 MHz
   * - RST_N
     - in
     - Asynchronous reset, active low: code 0 and the low-power mode
   * - LOAD
     - in
     - CODE and FAST are taken at the rising CLK edge while LOAD is high
   * - CODE[7:0]
     - in
     - DAC code
   * - FAST
     - in
     - 1 selects the fast mode
   * - PD
     - in
     - 1 powers the DAC down; asynchronous, needs no clock to sleep or wake
   * - OUT
     - analog out
     - 0.4 to 1.2 V into 4 pF

3 Operating conditions
======================

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     - power counts VDD only
   * - Temperature
     - -20 to 85 C
     -
   * - VREFH, VREFL
     - 0.6 V, 0.2 V
     - each through 10 ohm
   * - Bias current IBIAS
     - 20 uA
     -
   * - Load at OUT
     - 4 pF
     - column line
   * - Output range
     - 0.4 to 1.2 V
     - LSB 3.125 mV

The corners at which the design is signed off are given in the table below.
Passives high and low are the kit's resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - 85 C
     - high
   * - slow_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - fast
     - ff
     - 1.98 V
     - -20 C
     - low

4 Register
==========

The register takes CODE and FAST at the rising CLK edge while LOAD is high
and holds them otherwise. Its function is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 22 22 22

   * - RST_N
     - PD
     - LOAD
     - CLK
     - D[7:0]
     - FASTQ
   * - 0
     - x
     - x
     - x
     - 0
     - 0 (low-power mode)
   * - 1
     - 0
     - 1
     - rising edge
     - CODE
     - FAST
   * - 1
     - 0
     - 0
     - rising edge
     - held
     - held
   * - 1
     - 1
     - x
     - x
     - 0, code held
     - held

The mode changes only through a load, so a change of FAST alone does nothing.
RST_N must be held low while VDD ramps up, because the flops have no
power-on reset of their own. PD is asynchronous. While it is high the
register's clock is stopped by the kit's latch-based clock gate, so loads are
ignored, and D[7:0] reads 0, so every leg sits at VREFL and no current flows
between the references. The stored code appears on D[7:0] as soon as PD
falls, before any clock edge. PD is timed like the other inputs, and a PD
driven from another clock must not change in a cycle that loads, because a
late enable can shorten the gated clock pulse.

After power-up the bias block starts through its own start-up branch, and
OUT settles at code 0 (0.4 V) in the low-power mode. The branch kicks the
bias nodes only while the master mirror carries current, so a DAC whose IBIAS
arrives after VDD waits quietly and starts once it flows. Until then OUT is
held at VSS, and VDD draws under 0.3 uA at the signed-off corners and more
on fast silicon at 85 C. From the reset state, in low-power mode, OUT takes
longer to settle once IBIAS arrives.

In the low-power mode the master mirror carries a quarter of its fast-mode
current, which the tail and the output stage copy through mirrors alone. Two
small units switched in for the low-power mode add current into the VBN and
VBNC diodes, so that the folding sinks keep their margin over the tail when a
fully steered input pair sends the whole tail into one folding node. At tt the
tail, the sinks, the folded branches and the output stage carry 3.71, 3.34,
3.10 and 3.75 times less than in fast mode, and the sinks carry 15% more than
the tail in fast mode and 28% more in low-power mode (bench ``mode_ratio`` at
code 128, extracted core, the clean-clone CI run of commit 53fcfcf). A second
VBPC diode switched in for the low-power mode sets that level alone.

A mode change moves every bias current by a factor of three to four, so a code
loaded together with a mode change settles more slowly than a step within one
mode. The step into the low-power mode is the slower of the two, because it
settles at low-power currents. At the rising mode edge a one-shot in wl_bias
boosts the master current into the bias diodes for 7 to 13 ns, so that a code
loaded together with FAST 0 to 1 settles within the fast-mode limit. Each bias
node ends on its own diode level. Sections 5 and 6 give both cases at each
corner.

While PD is high every bias current stops. The master mirror's gates go to
VSS, VBP and VBPC to VDD, VBN and VBNC to VSS, and the start-up branch is
cut. In wl_ota the gate of the output driver M4 is pulled to VSS and the
mirror's diode node to VDD, so both output devices are off and OUT falls
toward VSS through the divider, and at 85 C the leakage of the output stage
can hold it above VSS. Another source can then drive the column line, and
OUT loads it with the divider's 80 kohm and leakage only (row
pd_out_current). The IBIAS diode keeps sinking the bench current, which is
not VDD power, unless the source is turned off. When PD falls the bias block
restarts through its start-up branch and OUT settles at the stored code in
the stored mode, or, if IBIAS is still off, OUT is held at VSS until it
returns. Section 7 gives the standby currents and the wake-up times. The
leakage rises steeply at 85 C, which no signed-off corner reaches. The same
run gives 1.43 uA at ff, 1.98 V, 85 C with CLK stopped, and fs silicon at
1.62 V, 85 C draws more.

Each leg of the ladder breaks before it makes, so no current flows from VREFH
to VREFL through a leg during a code change. On a full-scale step each
reference pin still carries the charge of the ladder and of the switch gates,
and its peak is bounded by the source resistance alone. The overlap charge is
the charge through VREFH on a falling full-scale step (through VREFL on a
rising one) over 20 ns from the load edge, less the final static current over
that time and less the same step with both references at that pin's level.
It is held to 0.5 pC at every corner. Peaks and pin levels are given without
a limit in section 7.

.. include:: datasheet_results.rst

10 Typical curves
=================

The curves below come from ``make plots`` (``doc/plot_curves.py``), which runs
the benches at tt with the extracted core. Their titles name the bench.

.. figure:: transfer.png
   :width: 80%

   Transfer and endpoint INL and DNL, 256-code DC sweep, fast mode, tt.

.. figure:: settling.png
   :width: 80%

   Full-scale steps 0 to 255 and back in both modes, 4 pF, tt. The lower
   panels show the error against the final level with the 1.6 mV band.

.. figure:: loop_gain.png
   :width: 80%

   Loop gain with the divider and 4 pF, both modes, codes 0 and 255, tt.

.. figure:: noise.png
   :width: 80%

   Output noise density, both modes, codes 0, 128 and 255, tt, from .noise.

The model's DNL and INL histograms of 100,000 samples and its noise density
at each corner are in ``doc/model_records.rst``, made by ``make
model-records``.

.. figure:: model_linearity.png
   :width: 80%

   Worst DNL and INL per sample of the model's Monte Carlo, all corners.

11 Layout of the buffer core
============================

wl_ota is drawn by ``layout/wl_ota.py`` (klayout.db) in 79.1 x 71.5 um. The
input pair is laid out A B B A by groups of four 12 um fingers with a dummy at
each end. The NMOS folding sinks M6A and M6B are interdigitated A B B A
twice, the mirror M7A and M7B B A A B, and Ca and Cs are equal 18.4 um
cap_mim_m3_1 plates in a band of their own. The power-down inverter and the
pulls of V1 and G sit in a column at the right edge. The configuration
``signoff/wl_ota.toml`` passes Magic's and the kit's KLayout DRC with no
error and matches the schematic in netgen. The extracted netlist (capacitance
only) is simulated for every figure marked extracted.

.. figure:: wl_ota_layout.png
   :width: 60%

   Layout of wl_ota.

12 Verification and open items
==============================

Every figure above comes from ngspice with the kit's combined device models,
the register from its synthesised kit-cell netlist, and every passive from the
kit. ngspice has no periodic noise analysis, so every noise figure is an
estimate from .noise.

The sign-off run also plants six faults, each a slip a designer could make,
and each must fail its row. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Row that fails
   * - ladder_swapped_bits
     - D5 and D6 cross at the inputs of the break-before-make gates
     - monotonic
   * - ladder_msb_switch_narrow
     - bit-7 VREFH switch 15 um wide instead of 150 um
     - model_mismatch_yield (model)
   * - code_reg_mode_without_load
     - FASTQ taken at every clock edge, without LOAD
     - logic_failures
   * - code_reg_d_ungated
     - D[7:0] left ungated by PD, so the legs keep drawing reference current
     - standby_vrefh
   * - pair_finger_on_inn
     - one INP finger of the input pair strapped to INN in the layout
     - LVS of ``signoff/wl_ota.toml``
   * - ota_v1_floating_in_pd
     - the power-down pull of V1 left out of wl_ota, in the schematic and the
       drawn core alike
     - pd_out_current

The divider's own design rule, a feedback factor within 2% of 0.5 up to
30 MHz, misses at four corner crossings with the extracted core (2.1 to
2.8%, review bench ``feedback_ac``), while every locked corner stays within
1.4%. A MIM across Rg met the rule but slowed fast settling at slow by 4 ns
(``settle_fast``, extracted core), so the item stays open in
``signoff/pending`` with its figures and its three recorded attempts. The
crossings of the corners are given in ``doc/crossings.rst``.

The project's own row that the tail, the sinks, the folded branches and the
output stage change by one ratio between the modes (largest over smallest at
most 1.05 at tt) misses at 1.21 (section 4, extracted core, the clean-clone
CI run of commit 53fcfcf). It stays open in ``signoff/pending`` (failure note
1.26), so the sign-off of the DAC ends SIGNOFF OPEN on it.

Two figures of the mode change miss their aims, which are not limits. OUT
moves by 0.36 to 0.55 LSB between the modes at a held code, against an aim
of 0.125 LSB (0.39 mV), so a calibration level should be taken in the mode
that uses it. The shift comes from the mirror M7, whose output conductance
sets most of the buffer's offset and differs between the modes. A load of
FAST 0 to 1 alone at a held code moves OUT by 67 to 90 mV, and FAST 1 to 0
alone by 17 to 20 mV, against an aim of one LSB, with 0 codes wrong. The
boost that keeps the mode step within 100 ns, and the rebalanced boost that
keeps the sinks above the tail under mismatch, raised the first of these from
about 16 mV.

The major carry (127 to 128 and back) is not a limit either. It moves OUT by
+35 to +43 mV (0.32 to 0.71 nV s) on the rising carry and by -72 to -90 mV
(0.67 to 1.36 nV s) on the falling one, and OUT is back within 1.6 mV in
20 to 41 ns. The MSB leg reaches LADDER through one 2R leg while the lower
legs arrive through the series arms.
