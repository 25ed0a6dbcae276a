.. ----------------------------------------------------------------------------------------------------
.. design_notes.rst: design failures met, with cause and fix
.. ----------------------------------------------------------------------------------------------------

=====================
dolir design notes
=====================

Each note gives the symptom, its cause, the fix and the run that showed it. Runs under ``build/`` are
design runs at one corner and are not kept. Figures come from the schematic unless a note says that
they come from the extracted core.

1. Template generator
=====================

1.1 Operating point lost behind open bank switches
--------------------------------------------------
Symptom: at code 0 the template bench stopped at the operating point with every node NaN and
"trouble with node clk". Cause: the bottom plates of the unused bank capacitors floated behind their
open switches, and the MIM model's small series resistance left the matrix ill-conditioned. Fix: each
bank unit has a small NMOS that ties its plate to vss while its code bit is low. Run: template bench
at typ, code 0.

1.2 Narrow pulse lost in the drivers
------------------------------------
Symptom: a 50 ps pulse from a small NAND followed by a split and two driver stages was either lost
or stretched to 170 ps. Cause: each stage low-passes the pulse. Fix: the NANDs sit in the last stage
before the drivers, so the pulse is formed where it is used. Run: template bench at typ.

1.3 Template too small for the multiplier
-----------------------------------------
Symptom: with the first cut of tgen in the channel, tp - tn peaked at 65 mV and ``mult_ac`` read
``g_ms`` = 2.35 against a budget of 6. Cause: the 4u MOS capacitors and 135 ohm resistors formed a
differentiator whose charge was mostly lost to the 100 fF of follower gates. Fix: 24u x 0.5u MOS
capacitors, drivers and pass gates six times the unit, NANDs and the edge stages three times, which
gives 0.24 V at typ, 0.14 V at slow_hot and 0.32 V at fast_cold with the spectral peak at 5.2, 3.9
and 6.4 GHz. Runs: ``benches/template.sp`` and ``benches/mult_ac.sp`` at typ.

1.4 Late first edge
-------------------
Symptom: in the first whole run the link kept code 7 for a pulse placed a third of a step after the
centre of code 5 (``code_error`` 2 at typ, 10 mV), and at slow_hot every code from 3 up read as
anticorrelated. Cause: the template bench and the pulse placement timed tgen's first edge after the
operating point, which comes about 28 ps late at typ, and the delay step was read as 22.7 ps where the
running channel has 15.7 ps. The step of the running channel is under the 20 to 25 ps of the budget
(a span of 110 ps against 140), which is still open. Fix: the template bench times the second clock edge, which is already in
the steady state, and the offset bench measures the second bit. Runs: ``link`` at typ and slow_hot in
``signoff run``; a three-bit design run that timed the strobe at each edge.

1.5 Operating point of the bank at slow_cold
--------------------------------------------
Symptom: the template bench stopped at slow_cold for codes 3 to 7 with "Transient op failed, timestep
too small". Cause: several bank capacitors switched onto one node. Fix: the simulator option
``rshunt=1e12`` in ``[spice]`` of ``signoff/dolir.toml`` (1 pA at 1 V to ground at every node),
later lowered to ``1e10`` (note 2.5). Run: ``template`` at slow_cold, code 3.

1.6 Template amplitude followed the edge rate
---------------------------------------------
Symptom: tp - tn peaked at +232 and -129 mV at typ and at 127 to 138 mV at the slow corners, so G
fell to 4.2 mS and ``noise_4g`` read 6.94 nV/rtHz at slow_hot. Cause: a CR differentiator driven by
an inverter delivers a charge that follows the edge rate, and the pulse was only one inverter delay
wide, so the NAND output did not reach the rail. Fix: the pulse former and drivers were replaced by
two slots of limited current. In slot 1 current is pulled from the node coupled to tn and pushed into
the one coupled to tp, and in slot 2 the reverse, so each lobe is one rise of tp against one fall of
tn. Two complementary edge chains time the slots, each level taking its input from the other chain.
The limits sit at vxt, so the current tracks the follower replica. Lobes within 1.3% of each other
and 238 to 252 mV at the four corners on the schematic. Runs: ``template`` and ``mult_ac`` at the four
corners.

1.7 First template after power-up too small
-------------------------------------------
Symptom: the first pulse after the operating point was 211 mV instead of 250, and mult_ac and noise
take their held template level from it. Cause: the switch nodes of the slot drivers crept to a rest
level of 1.01 V by subthreshold conduction at the operating point, against 0.87 V in steady state.
Fix: a bias of about 1 uA on each switch node (``xk*``). Run: ``template`` at typ, first edge.

1.8 Common mode of the template set the offset
-----------------------------------------------
Symptom: on the extracted core the offset bench gave -18.6, -8.6 and -10.1 mV for the first three
seeds at typ. With the mismatch of the core alone the first seed exceeded the 20 mV search range. The
core bench with an ideal template gave a zero-input residue of 1.3 mV sigma over six seeds, and 3 to 8
mV once a 50 mV common-mode pulse was added to that template. Cause: the pull-downs of the slot
drivers turn on 15 to 20 ps before the push-ups, so (tp + tn)/2 dipped by 55 mV in each slot and vxt,
through the return resistors, by 21 mV. The common mode moves all four followers, and the mismatch of
the two sides' common-mode gain turns it into a differential charge. Fix: a gate load on a0 delays
the pull-downs of slot 1, which brings the integral of the common mode to -2.6% of that of tp - tn at
typ, but -28% at the slow corners and +42% at fast_cold, because the skew between the NMOS and PMOS
paths does not scale with one load. The offset on the extracted core then read 3.9 mV sigma over six
seeds at typ. Runs: ``core_bit`` with a common-mode pulse, seeds 1 to 6; ``offset`` at typ with six
samples on the extracted core, before and after.

2. Multiplier and integrator
============================

2.1 Template barely reached the triode drains
---------------------------------------------
Symptom: the one-bit run gave 4.4 mV at the comparator for 10 mV at the port. Cause: long-channel
followers loaded the template drive, and only about 30 mV of swing reached the triode drains. Fix:
followers at L 0.13 and a 1.9 pF RF coupling capacitor. Run: ``benches/core_bit.sp`` at typ.

2.2 Node leak halved the signal
-------------------------------
Symptom: the integrated difference decayed with a time constant of about 0.5 ns. Cause: the followers
and the loads put about 0.6 mS on each integration node. Fix: a cross-coupled PMOS pair across the
nodes gives the differential mode a negative conductance of about 0.8 mS. At fast_cold the difference
then grows slowly (time constant about +3 ns, a gain of 1.4 over the window), and az resets it every
bit. Run: ``benches/core_bit.sp`` at the four corners. The pair is finding 13 of the design review,
and the own row ``window_growth`` bounds its gain.

2.3 Under-damped auto-zero loop
-------------------------------
Symptom: ``az_step`` showed 6.5% overshoot with a 2u az switch. Cause: too much switch resistance for
the memory and node capacitance (damping about 0.66). Fix: a 3u switch, which gives 0.9% at typ and
1.6% at slow_cold. Run: ``benches/az_step.sp``.

2.4 Frozen auto-zero sample dominated the per-bit noise
------------------------------------------------------
Symptom: ``bit_noise`` at typ gave 6.36 mV rms at the comparator pins against 14.8 mV of signal for an
aligned 10 mV pulse (snr 2.3). Cause: a first-order az loop of time constant C/gm freezes a current
variance of about S gm/(4 C) on the dynamic gates, and with gm 1.45 mS (0.2 ns) that is about three
times the variance that the window itself integrates. A slower loop alone is barred, because the
same gm has to absorb the side mismatch within a tolerable spread of rest levels and the
``az_settling`` row allows about 1 ns. Fix: two loops. The coarse dynamic PMOS keeps its gm and its
switch, now phase azc, which closes with az at tap3 and opens at the falling clock edge. A fine
dynamic PMOS of 0.15 mS, switched by az, then corrects for about 10 ns what the coarse gates froze,
noise and injection alike, and only its own small gm freezes noise at TRIG. Runs: ``bit_noise`` with
``--split``, a design run on the schematic that repeats the quiet bits with node noise inside the
window alone; the frozen share is the rest of the spread in RSS, and the comparator's input noise
comes from ``.noise`` on the comparator. At 20 mV with the current template generator and comparator:

.. list-table::
   :header-rows: 1

   * - Corner
     - window, mV rms
     - frozen, mV rms
     - comparator, mV rms
     - sigma at the pins, mV
     - signal, mV
     - snr
   * - typ
     - 1.91
     - 1.44
     - 0.15
     - 2.40
     - 27.7
     - 11.5
   * - slow_cold
     - 1.98
     - 1.60
     - 0.13
     - 2.55
     - 18.5
     - 7.28
   * - slow_hot
     - 1.98
     - 1.45
     - 0.16
     - 2.46
     - 13.5
     - 5.51
   * - fast_cold
     - 1.81
     - 1.11
     - 0.15
     - 2.13
     - 35.3
     - 16.6

On the extracted core the signal is smaller (16.9, 13.2, 9.84 and 20.0 mV) and sigma 1.34 to
1.82 mV, for an snr of 10.4, 7.27, 5.40 and 14.9 (whole sign-off run); 5.21 at typ and 10 mV.

2.5 Operating point with the coarse gates floating
--------------------------------------------------
Symptom: the window-gain bench stopped at slow_cold with every node NaN and "Transient op failed".
Cause: the operating point is the idle phase, in which azc is open, so the coarse gates hang on their
memory capacitors and the matrix is ill-conditioned. Fix: ``rshunt=1e10`` (100 pA at 1 V on every
node); the held gates lose under 10 uV over the 10 ns that the fine loop corrects anyway. Run:
``window_gain`` at slow_cold.

2.6 Auto-zero residue read against the wrong rest
--------------------------------------------------
Symptom: ``az_step`` on the extracted core read 767 to 1866% at every corner. Cause: the bench took
the residue against the rest difference before az closed, which the fine loop leaves, while the coarse
loop, closed again from 21.9 ns, settles to a rest difference of its own. Fix: the step's response is
the difference from a run without the step. 0.015% at typ, extracted. Run: ``az_step`` at typ.

2.7 Phase spines kicked the held gates apart
--------------------------------------------
Symptom: on the extracted core the node difference jumped by 29 mV on the coarse gates when az opened
and drifted by 150 mV in the window. Cause: in the drawn core the az spine ran beside the memory spine
of side a and the azb spine beside that of side b (1.35 and 1.25 fF), so the two edges kicked the
held gates in opposite directions. Fix: every phase spine has a twin on the other side, outside the
supply spines, az runs between the fa and fb tracks above the switches, and a vss track screens the
memory tracks from the other phases. az now couples 2.04 and 2.05 fF to fa and fb. Run: ``az_step``
at typ, extracted, with the memory nodes probed.

2.8 Drawn core halved the signal
--------------------------------
Symptom: ``bit_noise`` at typ read 6.9 mV of signal on the extracted core against 13.8 mV on the
schematic, and snr 3.46. Cause: the template spines ran from the bottom edge past the coupling MIM,
which put 28 fF of wiring on tp and tn beside about 50 fF of follower gates, and coupled tp and tn to
each other and to rfg by 3 to 6 fF; the template at the triode drains fell by a quarter. ia and ib
carry 70 fF of wiring. The template bench also placed the pulse from a tgen loaded by a schematic
multiplier. Fix: the template enters at the sides of the drawn core on the follower channel, with a
vss track between tp and tn (22 fF each, no coupling to rfg), the template benches load tgen with the
core itself, and the new template generator (note 1.6) drives the heavier load. Runs: ``bit_noise``
and ``mult_ac`` at typ, extracted.

3. Comparator
=============

3.1 Memory from the output latch
--------------------------------
Symptom: at 0.85 mV every decision came out 1. Cause: a NAND latch on the StrongARM's latch nodes
loaded the two sides unequally according to its stored state. Fix: an inverter on each latch node and a
NOR latch behind them. Run: ``benches/comp_decision.sp`` at typ.

3.2 Slow regeneration at 1.08 V
-------------------------------
Symptom: the decision at 1 mV takes 0.76 ns at slow_cold against a budget of 0.4 ns. Cause: at 1.08 V
the latch devices sit near weak inversion, and the regeneration time constant is about 90 ps. Twenty
sizing variants stayed between 0.54 and 0.72 ns. The budget is moved to 0.8 ns, because the latch nodes
are more than 100 mV apart when the reset switches close at stb + 0.5 ns, and dout is sampled only at
the falling clock edge, about 8 ns later. Run: ``benches/comp_decision.sp`` at slow_cold.

3.3 Offset above its budget
---------------------------
Symptom: ten fixed seeds gave an offset sigma of 4.5 mV at the input of the series MIMs (3.8 mV at the
pins) against 2.5 mV. Cause: the 8u tail drove the pair to gm/ID of about 4, dp and dn collapsed
within 50 ps, and the first-phase gain that divides the latch mismatch was about 2. Fix: a 1u tail
(gm/ID about 9), an input pair of 20 um2, latch NMOS of 8u x 0.3u, and a bootstrap that lifts dp and
dn as evaluation starts, so they fall further before the latch conducts. Ten seeds now give 1.69 mV at
typ and 1.41 mV at slow_hot (1.30 and 1.11 mV at the pins). dp and dn peak about 0.5 V above vdd for
0.1 ns, which forward-biases only the drain junctions of the precharge PMOS. Run:
``benches/comp_offset.sp`` with seeds 1 to 10 at typ and slow_hot.

3.4 Decision time traded for offset
-----------------------------------
Symptom: the decision at 1 mV takes 1.80 ns at slow_cold and 1.83 ns at slow_hot against the 0.8 ns
of note 3.2. Cause: the slow first phase that gives the offset its gain lasts 0.7 ns at slow_cold,
and the larger latch then regenerates with a time constant of about 150 ps at 1.08 V. Twenty sizing
variants kept the same trade. The budget is moved to 2 ns: dout is sampled at the falling clock edge,
about 8 ns later, and all four corners decide correctly with the reset switches closing 0.45 ns after
the strobe. Run: ``benches/comp_decision.sp`` at the four corners.

3.5 Pair charge landed on the floating inputs
---------------------------------------------
Symptom: wider or longer input pairs did not lower the latch's share of the offset, and a 2 nm length
shift of one input device moved the switching point by 0.58 mV. Cause: when the strobe turns the tail
on, the gate charge of the pair lands on the AC-coupled inputs, which halves the signal within
0.2 ns, and that charge scales with W. Fix: W held at 20u with L 1u, and the weak tail with the
bootstrap. Run: waveform runs of the comparator at typ.

3.6 Offset at slow_hot above its own row
----------------------------------------
Symptom: 6.01 mV sigma over 10 samples at slow_hot against 4, with 3.39 mV over 30 at typ, on the
extracted core. Cause: the spread at the comparator pins is about 2.9 mV at both corners, but the
gain from the RF port to the pins is 0.49 at slow_hot against 0.85 at typ (signal of ``bit_noise``),
because the integration nodes leak more there (window gain 0.37). With the same 10 draws the figure
is 3.99 mV with the comparator's mismatch switched off (mm_ok = 0 in a copy of comp.spice) and
4.50 mV with that of tgen and bias off, so the comparator and the template drive share the rest.
Tried: a comparator with its input pair (40u by 1u) and latch NMOS (16u) twice as large read
6.41 mV against 5.63 mV with the present comparator over the same 10 seeds on the schematic, because
its larger input capacitance lowers the coupling divider, so it was not kept. Not fixed; open in
``signoff/pending``. Runs: ``offset`` at slow_hot with 10 samples, whole and with each share off;
``tools/sim.py benches/offset.sp --corner slow_hot --seed 1..10`` on both comparators.

4. Bias
=======

4.1 Narrow replicas read a higher threshold
-------------------------------------------
Symptom: vxt came out 40 mV above the value that the core needs, and the pair replica carried 25% less
than 1/40 of a pair. Cause: narrow-width threshold rise of the 1.25u and 1.5u replica devices. Fix: a
1.7u follower replica at a lower current density for vxt, and a one-finger replica (1/12) of the pair
for vbp. Run: bias at the four corners against the core's working values.

5. Benches and logic
====================

5.1 Search stepped twice a bit
------------------------------
Symptom: the search locked after 16 bits instead of 32. Cause: an adc_bridge with a low threshold
under its high threshold passes an unknown level, and Verilog counts 1 to x and x to 0 as two falling
edges. Fix: both thresholds at vdd/2. Run: a d_cosim test of the search alone.

5.2 Holding capacitors stalled the template run
-----------------------------------------------
Symptom: the noise bench stopped with "timestep too small" at its first step. Cause: the 1 uF holds
on the integration nodes. Fix: the holds are 1 pF during the short template run and 1 uF for
``.noise`` and ``.ac``. Run: ``benches/noise.sp`` at typ.

5.3 Seeded noise sources slowed the per-bit run eightfold
---------------------------------------------------------
Symptom: the quiet run of ``bit_noise`` ran out of its 20 minutes. Cause: each trrandom source sets a
breakpoint at every sample, and ngspice restarts its integration there. Fix: a file source that joins
seeded samples linearly, written by ``dolir/bit_noise.py``; 16 s for 82 ns without noise and 22 s
with it. pytest ``test_sampled_noise_gives_the_density_that_sized_it`` checks the sizing against
S R / (4 C) on a parallel RC. Run: the signal run of ``bit_noise`` at typ.

5.4 Integrated noise of ngspice is rms
--------------------------------------
Symptom: the comparator's input density read 144 nV/rtHz where its spectrum showed 2.5. Cause:
``inoise_total`` is the rms over the band, not its square. Fix: it is divided by the square root of
the bandwidth. Run: ``benches/comp_noise.sp`` at typ.

5.5 A deck-level save emptied later analyses
---------------------------------------------
Symptom: the ``.noise`` and ``.ac`` runs after a transient lost their vectors. Cause: ``.save`` in the
netlist applies to every analysis. Fix: ``save`` in the control section, then ``delete all`` after
the transient. Run: ``benches/comp_noise.sp``.

5.6 Noise before the operating point stalled a crossing
-------------------------------------------------------
Symptom: the quiet run of ``bit_noise`` stopped at its first step with "timestep too small" at tt
MOS with wcs passives, where the signal run had passed. Cause: the seeded sources had a value at
time zero, so the operating point was solved with noise currents in the switches and the
integration nodes. Fix: the sources are silent before 1 ns, ahead of the first clock edge. Run:
``tools/crossings.py``, bit_noise at tt_passives_wcs.

5.7 Sign-off over its time budget on the extracted core
-------------------------------------------------------
Symptom: the whole sign-off ran for 46 minutes against the 30 aimed at. Cause: the extracted core has
172 devices against 35 in its schematic (every finger, and 36 dummies), and one 96-bit link run at a
slow corner takes about 20 minutes of one core against 11 with the schematic core; 40 offset samples
and 5 per-bit noise runs share the other cores. Tried: reltol 1e-3 ran the link 1.6 times faster,
but moved the eye at slow_hot from 7.99 to 8.75 mV and three offset samples by 0.55 to 1.0 mV, too
much against limits of 5 and 4 mV, so reltol stays 1e-4. Kept: the offset search takes its first
halving from the quiet run that finds the template centre, and searches 80 mV in seven runs a
sample instead of nine. Runs: ``link`` at slow_hot, ``offset`` at typ with 3 samples, both at the two
tolerances. Later, the link's maximum step was raised from 20 to 50 ps: the run at typ and 20 mV on
the schematic decided the same 96 bits, kept the same code and moved the eye from 28.685 to 28.693 mV,
in 766 s of CPU against 866 s. Runs: ``dolir.link`` at typ, 20 mV, both steps.

5.8 Model template taken outside the channel
--------------------------------------------
Symptom: the first model bench agreed with the transistors within 6.3 % at typ but missed by 21.7 %
at slow_cold, on the bits placed one delay step late (2.39 mV on transistors against 2.91 mV in the
model). Cause: the template came from the multiplier run, where the integration nodes are held. In
the channel those nodes swing in the window and reach tp and tn through the followers' gate-drain
capacitance, which moved the drain difference by up to 6 mV of its 108 mV near the template centre.
Fix: the model takes its template from a quiet bit of the channel run with injected charge, and the
multiplier run gives only the delay of the received pulse. Worst errors, extracted core: 2.9, 6.6,
2.9 and 3.8 % at typ, slow_cold, slow_hot and fast_cold. Runs: ``signoff sim signoff/dolir.toml model``
at each corner, before and after.

5.9 Search missed setup at the slow corner
------------------------------------------
Symptom: the routed search had a setup slack of -0.135 ns at the slow corner with the 5 % derate,
on every bit of ``code``. Cause: at the last preamble bit, dout ran through the last code's score
and the whole choice of the kept code, about 27 gates, within the 5 ns that dout leaves before the
falling edge. Fix: the choice is made a bit ahead for both values of the last bit, from registers
only, and dout selects one of the two. Slack then 3.37 ns at the slow corner and hold 0.19 ns at the
fast one. Run: ``tools/logic_flow.sh``.

