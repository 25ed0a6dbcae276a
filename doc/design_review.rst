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
     - own row ``eye_20mv`` on the link at every corner; ``model_agreement`` (the model's
       correlation per bit against the transistors at every corner).
   * - 8
     - With an even run of top scores the lower middle code is kept, which is the worse one when the
       pulse lies a third of a step early.
     - moderate
     - The corners place the pulse on both sides of a code (rx_shift of plus and minus 1/3). A
       decision carries only a sign, so the kept code is within one step of the best.
     - own row ``code_error_20mv`` on the link at every corner; pytest ``test_acq_search.py``;
       ``logic_bench`` row (``tools/logic_tb.py`` sweeps the placement in sixths of a step at 10 and
       20 mV on the model).
   * - 9
     - A swapped template passes every bits row, because the search finds a side lobe.
     - moderate
     - The link prints ``code_error`` and ``eye_mv``, with own rows on them.
     - own rows ``code_error_20mv`` and ``eye_20mv`` (a swap read ``code_error`` 4 at typ in the review's
       run). The planted tp/tn swap of the first model bench was withdrawn (finding 21).
   * - 10
     - The link run has no bound on its CPU time.
     - moderate
     - The link sets a longest step of 50 ps (design notes 5.7 and 5.11). Circuit faults aim at short
       benches: the noise bench and the model bench (design note 5.15).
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

3. Review of the first cut
==========================

After the first cut landed, the design was read again against the specification and worked by hand,
and two of its cases were measured with review decks on the schematic at typ. The table gives the
findings, their fixes and the rows or runs that cover them. Figures are from the extracted core unless
stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Per-bit noise breaks the 10 mV main figure, and ``.noise`` at 4 GHz cannot show it. Seeded
       current noise at the integration nodes gave 6.9 mV rms at the comparator pins against 13.7 mV
       of signal at typ, about 6.0 mV of it the az sample frozen on the dynamic gates.
     - serious
     - A per-bit noise bench of the project's own, and a two-step auto-zero: the coarse loop opens at
       the falling clock edge and a fine loop of 0.15 mS, which ends at TRIG, corrects what it froze
       (design note 2.4). Frozen share at typ 1.29 mV against 2.77 mV for the window, on the
       schematic.
     - bench ``bit_noise`` at every corner; own rows ``snr_10mv`` (typ) and ``snr_20mv`` (every
       corner), at least 3.7: 5.21 at 10 mV, 5.40 to 14.9 at 20 mV, extracted core.
   * - 12
     - Offset at the slow corners: the comparator's 3.9 mV at its pins becomes about 9 mV at the port
       at slow_hot, and az injection mismatch adds about 5 mV.
     - serious
     - Comparator offset at its pins 1.30 mV at typ and 1.11 mV at slow_hot (design note 3.3). The
       coarse switch's injection is corrected by the fine loop, and the fine switch's is under 0.1 mV
       at the node. The common mode of the template, found while closing this row, is the larger term
       (design note 1.8).
     - ``offset_sigma`` (30 samples, typ): 2.40 mV; own rows ``offset_sigma_slow_cold`` and
       ``offset_sigma_fast_cold`` (10 samples each): 1.44 and 2.36 mV, met (design notes 3.6 and
       2.12); ``offset_sigma_slow_hot`` (30 samples): 4.12 mV, not met (row 18).
   * - 13
     - The cross-coupled pair regenerates at fast_cold, and nothing bounds it.
     - moderate
     - Kept with an own row on the gain of a differential node step from the opening of rst to the
       strobe, az open: 1.09 at fast_cold, 0.76 at typ, 0.48 and 0.37 at the slow corners, extracted
       core.
     - bench ``window_gain``; own row ``window_growth`` (at most 2, every corner).
   * - 14
     - The template sets G at the slow corners, and its lobes are unequal: +232 and -129 mV at typ,
       127 to 138 mV at the slow corners.
     - moderate
     - Template generator of current-limited slots with limits that track the follower replica
       (design note 1.6): lobes within 3% of each other and 219 to 235 mV at the four corners with the
       drawn core as load.
     - ``noise_4g`` and ``mult_bw`` at every corner: 3.34 to 4.32 nV/rtHz and G 6.76 to 8.36 mS on
       the extracted core; ``template_peak`` at every code and corner.

4. Changes since the review
===========================

The parts below differ from the reviewed plan. The review of the first cut read the first two and
worked their cases (findings 11 and 13); the review of the built channel read the third (section 5)
and found it sound.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - What covers it
   * - A cross-coupled PMOS pair across the integration nodes
     - The followers and loads leak about 0.7 mS from each node, which halves the signal before the
       strobe.
     - finding 13; own row ``window_growth``.
   * - Followers in moderate inversion, with gm about 1.3 times the triode conductance, not 3 times
     - At 0.8 mA and a 70 mV rest drain voltage the ratio is capped near (gm/ID) x V0, and wider
       followers load the template drive.
     - the review of the first cut (follower source pole 19 GHz at slow_hot); ``mult_bw`` at every
       corner.
   * - Two-step auto-zero with the phase azc, closed from tap3 (later, tap3 delayed) to the falling
       clock edge
     - Finding 11: the frozen az sample dominated the per-bit noise.
     - ``az_settling`` and ``bit_noise`` at every corner; the review of the built channel.
   * - The search chooses its kept code a bit ahead, for both values of the last preamble bit
     - The path from dout through the whole choice missed setup by 0.135 ns at the slow corner
       (design note 5.9).
     - ``logic_setup`` and ``logic_hold``; ``acq_kept_code``, ``acq_bank_ends``, ``logic_bench``
       and ``logic_reset`` with the same rule.

5. Review of the built channel
==============================

Once the specification stood on the extracted core, the circuits, the layout script, the extracted
netlist and the model were read again, each for one concern, with short one-bit decks on the schematic
and the extracted core and the figures of a clean clone's CI. The table gives the findings, the fix and
the row or run that covers each. Figures are from the extracted core (the project's own netlist, design
note 5.10) unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - Offset rather than noise sets how many dice meet the 10 mV main figure: with CI's figures at
       typ (signal 8.45 mV at the pins, noise 1.62 mV, offset mean 2.06 and sigma 3.39 mV at the port)
       about 72% of dice decide 64 of 64 with 95% probability.
     - serious
     - The systematic offset removed (findings 16 and 19) and held by own rows on the offset mean; the
       offset trim is later work.
     - own rows ``offset_mean_high`` and ``offset_mean_low`` (30 samples at typ, within 1 mV);
       ``offset_mean_low`` reads -2.15 mV, unmet (``signoff/pending``); ``offset_sigma`` and the
       own sigma rows at the other corners.
   * - 16
     - The core's routing gives a systematic offset that no sigma row sees: azb coupled 0.833 fF to
       fa and 1.065 fF to fb, and fa - fb stepped by about 1 mV when az opened.
     - serious
     - Every differential pair of nets routed as a mirror image about the core's axis, the vcmp spine
       doubled (design note 2.9). The largest a-to-b difference is 0.15 fF, under 1.2%; the
       offset with no mismatch reads -0.31 mV at typ, the offset bench's smallest reading.
     - own rows ``offset_mean_high`` and ``offset_mean_low``; ``signoff run signoff/core.toml``
       (DRC, LVS, ``core_bw``).
   * - 17
     - The shorted switch dummies come out of the extraction with their node's whole Metal1 area as
       source area, about 7 fF of false junction on fa, fb, ga and gb.
     - moderate
     - Magic's doing for any device whose source and drain are one net, shown on a one-device case
       (design note 2.11). The project's own netlist gives those sources their drawn area; signoff's
       own extraction keeps the false area.
     - pending row ``tool_shorted_dummy_area``; pytest ``test_merge_fingers.py`` (a shorted dummy takes
       its drawn area).
   * - 18
     - The template's common-mode null is set at typ, while the offset it drives is worst at slow_hot.
     - serious
     - The null stays set at typ. The pair's gates are held at the nodes' common mode until the
       window (design note 2.12). A null set at slow_hot moved the miss to fast_cold, so the slow_hot
       tail, tgen's spread times the triodes', stays open (design note 1.9).
     - ``offset_sigma_slow_cold`` and ``offset_sigma_fast_cold``, met; ``offset_sigma_slow_hot`` (30
       samples) and ``make offset-slow-hot`` (100), not met, pending.
   * - 19
     - The comparator's inputs were reset 0.33 to 0.78 ns after the strobe, before a quiet bit had
       decided (0.67 to 1.95 ns).
     - moderate
     - az, azc and rst close on tap3 delayed, first by five delay cells (design note 3.7), then by one
       RC node, 1.7 to 3.7 ns after the strobe (design note 3.10). ``comp_decision`` runs with the
       channel's own strobe and resets.
     - ``comp_decision`` at the four corners (margin 0.98 ns or more) and the crossings (0.64 ns or
       more, ``doc/crossings.rst``); ``az_settling`` and ``window_growth``.
   * - 20
     - The bootstrap lifted dp and dn to 1.85 to 1.87 V at fast_cold, 1.36 to 1.40 V across the input
       pair.
     - minor
     - 12.5 fF lifted by an inv_1: dp and dn within vdd + 0.42 V, the pair within 1.28 V, for 7% more
       comparator offset (design note 3.8).
     - ``comp_offset`` and ``comp_decision`` before and after, at the four corners.
   * - 21
     - The planted model fault was caught at one corner, and not by the mechanism that its patch
       stated.
     - moderate
     - ``bank_unit_doubled``: code0's bank capacitor drawn at twice a unit. The model's straight bank
       then places the template at the check code 9 to 25 ps from where the channel puts it (design
       notes 5.17 and 5.18).
     - the fault, with the delay fitted to the odd part of the multiplier's charge (design note
       5.22): its run in the last clean-clone CI read ``model_agreement`` at 56.3, 386, 224 and 39.8%
       at typ, slow_cold, slow_hot and fast_cold, against 2.23, 5.59, 3.11 and 2.11% without it.
   * - 22
     - The bit-error benches ran on committed schematic parameters and left the offset out.
     - serious
     - ``model_ber`` runs the model bench's block simulations at typ through the sign-off netlist and
       writes its parameters in its run folder; it prints the loss with 3.4 and 6.8 mV of offset at
       the port beside the nominal die's (design note 5.21).
     - ``model_ber`` (``awgn_loss_db``, ``awgn_loss_offset1_db``, ``awgn_loss_offset2_db``,
       ``los_ber``).
   * - 23
     - CI took 377 CPU minutes, past what a machine of two cores finishes in 120 minutes.
     - serious
     - The own netlist, one transient an offset sample, a step schedule for the template bench, KLU,
       faults on short benches (design notes 5.10 to 5.16); the link's deck kept, as every cheaper form
       was less accurate (design note 5.11); the later resets delayed by one RC node instead of five
       delay cells (design notes 3.10 and 5.23). The last clean clone took 239.7 CPU minutes and
       41.1 minutes on 8 cores, over the budget, 50.6 of them in the model bench and its planted
       fault (design note 5.24; ``ci_cpu_budget``).
     - ``time bash .ci/run`` on a clean clone, CPU and wall time in the README.
   * - 24
     - The search cannot resolve the channel's polarity.
     - moderate
     - Not built here: the threshold search measures each candidate's correlation with the trim DAC.
     - none yet.
   * - 25
     - Documents described what is not built: rst driving PMOS dummies, only the precharge drains above
       vdd, lobes within 1.3%, rshunt costing under 10 uV, a core of quads and a MIM array.
     - minor
     - Each corrected to what was measured (phases.spice, comp.spice, design notes 1.6, 2.5 and 3.3,
       the datasheet's area section).
     - read.
   * - 30
     - The CPU row could not be met even in principle by the plan's own ceilings.
     - serious
     - At most 200 CPU minutes as built and 230 with the later modes, a mode's transistor rows at one
       corner in CI. Not met on the last clean clone (239.7 CPU minutes); an earlier one of the
       benches before design note 5.24 took 196.1 (finding 23, ``ci_cpu_budget``).
     - ``time bash .ci/run`` on a clean clone.
   * - 31
     - bit_noise read 1.47 to 2.18 mV with three seeds of its sources, so its snr rows had less margin
       than they showed.
     - moderate
     - Six seeds show the bits independent and the spread what 30 bits give (design note 5.14).
       bit_noise also prints the snr on the upper 95% bound of sigma.
     - own rows ``snr_bound_10mv`` and ``snr_bound_20mv``; ``tools/noise_seeds.py``.
   * - 32
     - The offset row names no corner but ran at typ and slow_hot only; slow_cold read 6.62 mV.
     - serious
     - The pair's gates AC-coupled and held at the nodes' common mode (design notes 2.12, 2.13).
     - own rows ``offset_sigma_slow_cold`` and ``offset_sigma_fast_cold``.
   * - 33
     - Model bench calibrated on unsettled bits; its step hid an 11.2% miss at slow_cold.
     - serious
     - Five settling bits, C and growth at the template centre, one grid in every measured bit
       (note 5.24).
     - ``model_agreement``; runs at 10 and 5 ps.
