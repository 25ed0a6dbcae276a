.. ----------------------------------------------------------------------------------------------------
.. design_review.rst: review findings of the plan and their cover
.. ----------------------------------------------------------------------------------------------------

=======================
dolir design review
=======================

1. Findings
===========

The plan was reviewed before any circuit work by reading it against the specification, with hand
arithmetic and the kit's model files, and no simulation. The table gives each failing case, its
severity, the fix now in the design, and the test or run that covers it. A run named here is a bench
of ``signoff/dolir.toml`` unless it is called a design run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An equalizing switch pulls both integration nodes to their mean after auto-zero. With about 3%
       current mismatch between the sides each node then relaxes back towards its own rest level
       within the window, leaving 2 to 7 mV at the RF port.
     - serious
     - No equalizing switch. Each node keeps its own rest level, and series MIM capacitors pass only
       the change during the window to the comparator, whose inputs are reset to vcmp until the
       window opens.
     - ``offset`` row (30 mismatch samples); design run ``benches/core_bit.sp`` prints the rest
       difference and the zero-RF residue at the strobe.
   * - 2
     - A current-biased triode pair at 0.5 mA cannot reach G of 6 mS, and at fast_cold the triode
       leaves the triode region at the template peak.
     - serious
     - Triode biased at constant overdrive so the pair current follows K, about 0.8 mA per pair,
       rest drain voltage and template swing about 70 mV each, weak-inversion followers. G is
       budgeted per corner.
     - ``mult_ac`` prints ``g_ms`` at every corner; triode margin at fast_cold and slow_cold in the
       design run ``benches/core_bit.sp``.
   * - 3
     - The noise bench and its budget used reference planes a factor of 2 apart, because ngspice
       refers ``.noise`` to the source EMF.
     - serious
     - Every figure is referred to the RF port. The noise bench divides the output noise by the AC
       gain from the port node.
     - pytest ``test_resistor_noise_reads_at_port_and_source`` (0.644 nV/rtHz at the port, 1.287 at
       the source, 27 C); ``noise_4g`` row at every corner.
   * - 4
     - No comparator input pair works at the integrator's common mode at slow_cold.
     - serious
     - The comparator is AC-coupled through the series MIM capacitors and reset to vcmp, about
       vdd - 0.35 V, so an NMOS-input StrongARM works at every corner.
     - design run ``benches/comp_decision.sp`` at slow_cold and fast_cold; ``bits_20mv`` row at
       slow_cold.
   * - 5
     - Mid-rail transmission gates are off at 1.08 V, so the auto-zero loop rings and leaves a
       residue from bit to bit.
     - serious
     - Dynamic PMOS overdrive of at least 0.2 V puts the integration node at 0.3 to 0.6 V, where an
       NMOS az switch has enough overdrive. A locked row bounds the residue.
     - ``az_settling`` row (``az_step`` bench) at every corner; ``bits_20mv`` at slow_cold.
   * - 6
     - The template peak falls below 3.1 GHz at slow_hot with a 4.5 GHz typical design.
     - serious
     - Typical target 5.6 to 6.4 GHz, phase times restated with corner factors of 0.65 to 1.75.
     - ``template_peak`` row at every corner and every code.
   * - 7
     - The signal budget left out node capacitance and leak, so the offset budget's gain was about
       1.1 rather than 1.5.
     - moderate
     - Node capacitance counts the devices and the coupling divider. The offset is referred through
       a gain of 1.2.
     - own row ``eye_20mv`` on the link at every corner.
   * - 8
     - With an even run of top scores the lower middle code is kept, which is the worse one when the
       pulse lies a third of a step early.
     - moderate
     - The corners place the pulse on both sides of a code (rx_shift of plus and minus 1/3). A
       decision carries only a sign, so the kept code is within one step of the best.
     - own row ``code_error_20mv`` on the link at every corner; pytest ``test_acq_search.py``.
   * - 9
     - A swapped template passes every bits row, because the search finds a side lobe.
     - moderate
     - The link prints ``code_error`` and ``eye_mv``, with own rows on them. A planted tp/tn swap
       aimed at the model agreement row comes with the model.
     - own rows ``code_error_20mv`` and ``eye_20mv``; the planted swap is listed in
       ``signoff/pending`` until the model exists.
   * - 10
     - The link run has no bound on its CPU time.
     - moderate
     - The link sets a maximum step of 20 ps. Circuit faults aim at short benches.
     - the link prints its CPU time per run.

2. Second reading
=================

A second reading of the plan found one more case that held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - With the pulse on code 0 at slow_hot the step grows to 44 ps, codes 0 and 1 both score 4, and
       the lower-middle rule may keep code 1, which has a quarter of code 0's correlation.
     - serious
     - An even run that touches code 0 or code 7 keeps the middle code nearer that end.
     - pytest ``test_acq_search.py`` (runs at code 0 and code 7).

3. Changes since the review
===========================

Two parts of the design now differ from the reviewed plan, and neither has had the review that a
change of architecture needs. Both are listed in ``signoff/pending`` until it is done.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - What a review must work through
   * - A cross-coupled PMOS pair across the integration nodes
     - The followers and loads leak about 0.6 mS from each node, which halves the signal before the
       strobe.
     - The pair is positive feedback: at fast_cold the node difference grows with a time constant of
       about +3 ns within the window. Its reset by az at every corner, and its effect on offset and
       on the model's integrator, must be shown.
   * - Followers in moderate inversion, with gm about 1.3 times the triode conductance, not 3 times
     - At 0.8 mA and a 70 mV rest drain voltage the ratio is capped near (gm/ID) x V0, and wider
       followers load the template drive.
     - The follower source pole and the share s of the triode current at slow_hot.
