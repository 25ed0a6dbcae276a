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
The limits sit at vxt, so the current tracks the follower replica. On the template bench, tgen loaded by
the schematic core, the lobes came within 1.3% of each other and at 238 to 252 mV at the four corners.
In the running channel they are less equal, because the swing of the integration nodes reaches tp and
tn through the followers' gate-drain capacitance (note 5.8): the review of the built channel read them
7.7% apart at slow_hot. Runs: ``template`` and ``mult_ac`` at the four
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

1.9 The template's spread and the triodes' set the offset's tail at slow_hot (not fixed)
-----------------------------------------------------------------------------------------
Symptom: ``offset_sigma_slow_hot`` read 3.39 mV over its first 10 samples on the extracted core, but
4.31 mV over 30 and 5.46 mV over 100 (``make offset-slow-hot``, -17.2 to +16.6 mV); on the schematic the
same bench read 4.35 mV over 100. Most dies lie within 5 mV and a few 10 to 17 mV out. Cause: the
product of tgen's mismatch and the multiplier's triodes'. In a copy of the kit's model file each block's
spread was scaled to 1e-6, which keeps every die's draws. On the six widest extracted samples (-17.2 to
+16.6 mV), tgen's spread off gave -11.6 to +5.9 mV and the triodes' off -14.1 to +5.3 mV, while the
followers' and the bias's moved them by at most 5 mV; the comparator's off moved them by 1 to 9 mV, not
always towards zero. On three schematic dies of the tail (+19.7, -17.2 and +12.8 mV), the gain from the
port to the comparator's pins was 0.48 to 0.58 of a die with no mismatch, and 0.83 to 0.94 with tgen's
spread off, so there the comparator's offset weighs twice. tgen's mismatch spreads the template: its
peak-to-peak amplitude from 373 to 601 mV over 24 schematic dies (486 mV with no mismatch), the dip of
its common mode at a slot's start from -20 to -42 mV over six of them (-29 mV), and the net area of tp -
tn over the window from -24 to +141 mV ps (3 to 69 mV ps on the same dies with tgen's spread off). The
triodes' conductance spread is mostly the kit's length spread, 2 nm on 130 nm a device whatever its
width. Switching a block's mismatch off with mm_ok = 0 instead draws every later device anew, since
agauss draws no number for a zero spread, so such runs compare different dies; runs made that way had
also pointed at the bias. Tried and not kept: (1) the slot-1 pull-down load (xla0) 1.33 times wider, so
that at slow_hot the common mode dips at a slot's start about as far as it rises at its end (-17 and +17
mV against -29 and +7): 3.92 mV over 100 samples at slow_hot, but 3.76 mV at typ (2.46 as built), 3.64
mV at slow_cold and 4.61 mV at fast_cold over 30, where the common mode now rose 22 and 35 mV; the skew
between pull-down and push-up follows the corner, so no single load centres all four. (2) tgen's push-up
reference (xrefn, xrlp) eight times wider, sigma Vt 5 mV instead of 14: 5.28 mV over 100 samples on the
same draws, 2.54 mV at typ and 3.31 mV at fast_cold over 30. (3) A hold pair across the first slot level
(a1, b1), on the schematic with the pair's own spread left out to keep the draws: the three widest dies
read +17.2, -12.8 and +11.6 mV. A repair needs the template's spread or the triodes' cut at the root:
drive nodes whose outputs integrate to zero over the window by construction and an amplitude set by a
matched reference, or triodes whose length spread weighs less (longer channels, at the cost of the RF
input's capacitance); the row stays open (``signoff/pending``). Runs: ``make offset-slow-hot`` and
``signoff sim signoff/dolir.toml offset`` at each corner with 30 samples for each variant; the offset
deck run by sample with each block's spread scaled, on the extracted core and the schematic at slow_hot.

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
node). The shunt sets the operating point of those gates, and it is not the small error that was first
assumed: at the operating point it pulls the coarse gates to about 0.26 V at typ, so ia and ib start near
0.88 V against a rest level of 0.54 V, and the loops need about one bit to settle (note 5.13). Every
bench therefore measures from the second bit or later. Runs: ``window_gain`` at slow_cold; the offset
bench at typ on the extracted core, its operating point and the rest levels bit by bit.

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

2.9 Routing gave a systematic offset
-----------------------------------
Symptom: on the extracted core fa - fb stepped by 1.26 mV when az opened (0.00 on the schematic), and
the offset bench read +1.56 mV at typ with no mismatch. Cause: the routing was not symmetric about the
core's axis. azb coupled 0.833 fF to fa and 1.065 fF to fb because side b's risers ran beside the phase
risers, the vcmp spine coupled 2.08 fF to outn and 0.38 fF to outp, tp coupled 5.21 fF to ib and
1.60 fF to ia, and vdd reached fa and ga with 1.0 to 1.5 fF more than fb and gb. Fix: every row is
placed as the mirror image of its left half, each differential pair of nets runs on two tracks that
are mirror images about the axis (or is split at the axis), ties continue as screens beside the gate
risers, and vcmp has a spine on each side. All 74 a-to-b coupling pairs of the extraction now agree
within 2% or 0.03 fF, fa - fb moves by 0.5 uV when az opens, and the offset with no mismatch reads
-0.31 mV (the search resolves 0.625 mV). Runs: ``signoff extract`` before and after, ``az_step`` at
typ with fa and fb probed, the offset bench at typ and slow_hot with no mismatch.

2.10 Mirrored routing loads the integration nodes
-------------------------------------------------
Symptom: the first mirrored routing put ia and ib side by side, 17.5 fF apart. Cause: the pair's twin
tracks share one channel. Fix: a supply track between them brings the coupling to 3.6 fF at the cost of
6 um of height. Each integration node now carries 92.6 fF of wiring against 68.6 fF before, the core
measures 60.60 by 198.10 um (12,005 um2 against 11,612) and its bandwidth falls by about 7% (21.8 GHz
at slow_hot by Magic's netlist). Run: ``signoff run signoff/core.toml`` before and after.

2.11 Shorted dummies carry their node's metal as junction
---------------------------------------------------------
Symptom: the half-size switch dummies (source and drain on fa, fb, ga or gb) came out of the extraction
with a source area of 5.2 to 6.1 pm2 and a perimeter of 55 to 63 um against 0.17 to 0.51 pm2 drawn,
about 7 fF of junction that is not there. Cause: Magic merges the terminals of a device whose source
and drain are one net, and ext2spice then gives the terminal left without an area the node's whole
Metal1 area. A one-device case shows it: the same 0.5 um dummy reads 5.27 pm2 with 4 um plates of
Metal1, 13.27 pm2 with 12 um plates and 0.37 pm2 strapped on Metal2 only, while one with separate
source and drain reads its drawn 0.17 pm2; the PCell has no option that changes this. Fix: the project's
own netlist (note 5.10) gives such a dummy's source the drawn area of its drain; the extraction that
signoff itself simulates in ``signoff/core.toml`` keeps the false area, which the open list records.
The mirrored routing makes the false area equal on both sides (fa and fb 5.81 pm2, ga and gb 5.45 pm2).
Runs: ``signoff extract`` of the core and of the one-device cases.

2.12 Rest difference turned the template's common-mode kick into offset
-----------------------------------------------------------------------
Symptom: the offset bench read 6.62 mV sigma over 16 seeds at slow_cold on the schematic, against 4,
and 6.57 mV over 10 samples at slow_hot on the extracted core. Cause: the mismatch of the core, not
the gain to the comparator. With the offset bench printing the pins at each strobe (slow_cold, 16
seeds), the core's mismatch alone gave 6.84 mV at the port (the multiplier's 6.15, the integrator's
2.38), the comparator's alone 2.33 mV, that of tgen and bias 0.43 mV, and the gain from the port to
the pins was 0.85 to 1.02 in the core's runs; the same core mismatch gave 1.52 mV at typ. The loops
absorb a side's current mismatch by moving that node's rest level, so ia and ib rest some 20 to 30 mV
apart. The cross-coupled pair took each gate from the other node, so its two devices ran at different
gm. In the window the template's edges lift the nodes' common mode by about 70 mV at slow_cold (35 mV
at typ), because the followers nearly cut off on the falling lobes (a drain falls to 8 mV at
slow_cold), and the pair turned about a fifth of the rest difference into a differential step before
the strobe. A fixed load 2% wider on one side (25 uA, 15 mV of rest difference) moved the pins by 3.0
mV at slow_cold and 1.5 mV at typ. Fix: the pair's gates are AC-coupled to the opposite node through
200 fF and held at the nodes' common mode (km, the midpoint of two rhigh resistors, note 2.13) until
rst opens, so both devices carry the same current whatever the rest difference; with the first cut's
81 kohm resistors the same 2% load moved the pins by 0.6 mV at slow_cold and 0.1 mV at typ. The pair
is 10.5u wide, against 7.5u, to make up for the coupling divider and the 22 fF of wiring on ka and kb,
and the pair's current still follows the dynamic loads' one, as before. Tried and not kept: 8.5u and
9.5u, whose window gain on the extracted core fell below that of the earlier design at typ and
slow_hot; the gates held at a fixed-current bias (a diode of one pair finger on 50 uA from iref),
which spread the window gain less over corners but read 6.12 and 7.46 mV at slow_cold and slow_hot
over 16 seeds on the schematic. The gates are released on rst rather than az: released on az, the az
and azb edges left 0.04 fC more on kb than on ka and the offset with no mismatch read -0.94 mV on the
extracted core; the closed switches share that kick out. For the same reason the row of those switches
repeats its left half instead of mirroring it (layout/core.py). With the fix the offset bench reads
2.46 mV sigma at typ over 30 samples, and 2.23, 3.39 and 2.81 mV at slow_cold, slow_hot and fast_cold
over 10 each, on the extracted core; the mean at typ, -2.19 mV, misses its own row
(``signoff/pending``). The auto-zero residue after 5 ns reads 0.64 to 0.72% at the four corners,
against at most 0.06% with the gates wired to the opposite node (``az_settling``, at most 1%); why was
not looked into. Runs: ``tools/sim.py benches/offset.sp`` with 16 seeds a corner on the schematic,
whole and with each block's mismatch off; quiet channel bits with one device 2% wider; ``window_gain``
at the corners and crossings on each variant's extracted core; ``signoff sim signoff/dolir.toml
offset`` at the four corners on the extracted core.

2.13 The hold node of the pair's gates lagged the common mode
--------------------------------------------------------------
Symptom: with the pair's gates held through 81 kohm resistors, ``model_agreement`` read 13.7% at
slow_hot and 10.1% at fast_cold on the extracted core, against 2.3 and 3.7% on the schematic, and the
transistors gave 7 to 14% more than the model at every reference bit. The charge injected at three
times and the multiplier's charge no longer met the same integrator. Cause: km, the resistors'
midpoint, had 40 kohm and about 15 fF to ground, and its track ran beside rstb with 5.2 fF. At
slow_hot the rising rstb lifted km from 0.37 to 0.59 V as the window opened, against a common mode of
0.40 V, and km relaxed through the window, feeding the nodes a common-mode current that changed
through the window. In copies of the extracted netlist at slow_hot, km driven by an ideal common-mode
source read 5.0%; the rstb coupling removed alone, 11.2%; 40, 20 and 10 kohm resistors, 9.0, 6.7 and
5.8%. Fix: the km track moved off rstb with a vss track between (0.64 fF left), and 40 kohm resistors,
12 uS across the nodes. Tried and not kept: 20 kohm, which read 6.6% at slow_hot but 4.02 mV for
``offset_sigma_slow_hot``; a 24 fF MIM from each node to km, 10.9% at slow_hot and 9.0% at fast_cold.
With the fix ``model_agreement`` reads 3.16, 7.45, 8.58 and 7.93% at typ, slow_cold, slow_hot and
fast_cold. The transistors still gave 6 to 8% more than the model at every bit at fast_cold, with
km driven by the ideal source too (7.0%); that came from the model bench's calibration of the
integrator, not from the circuit (design note 5.24). Runs:
``python3 -m dolir.model_bench --corner slow_hot`` (and fast_cold) with ``DOLIR_CORE`` naming each
edited copy of ``build/extracted/core_own.spice``; ``signoff sim signoff/dolir.toml model`` and
``offset`` at the four corners.

2.14 Mirrored MIM plates closer than the wide-line space
--------------------------------------------------------
Symptom: one break of the kit's rule M5.f (at least 0.6 um beside a line wider than 10 um over a run
of more than 10 um), at (0, 142.3): the Metal5 bottom plates of the MIMs of ka and kb, 12.7 um wide
each, stood 0.5 um apart over 12.7 um. signoff's drc passed the layout. Cause: the MIMs stood at
+-6.6 um, set by their taps alone. The kit's KLayout deck takes the rule as a separation between the
layer and its own wide part, and that reports a wide line beside a narrow one but nothing between two
wide lines. Fix: the two MIMs stand at +-6.7 um, 0.7 um apart; their taps and the spines did not move.
The coupling from ka to kb falls from 2.29 to 1.93 fF, that from ia to ib moves by 0.07 fF, and no
other capacitance of the extraction by more than 0.03 fF. ``make wide-space`` (``tools/wide_space.py``)
checks M1.f to M5.f on every sign-off run, with its known-answer layouts in
``tests/test_wide_space.py``.

Magic now lists the two MIMs earlier in the extraction, and ngspice draws mismatch in the order of the
devices, so the offset bench's fixed seeds draw other values for part of the devices: at slow_cold,
sample 9 moved from +3.44 to -0.31 mV and the other nine by at most two of the search's steps, and the
same netlist with the two MIMs' lines put back in their old places reads +3.44 mV again. The
fixed-seed rows moved with it: the offset sigma at typ from 2.46 to 2.40 mV (mean -2.19 to -2.15), at
slow_cold from 2.23 to 1.44, at fast_cold from 2.81 to 2.36, and at slow_hot from 4.31 to 4.12 over
30 samples and from 5.46 to 5.49 mV over 100. With no mismatch the offset reads -0.31 mV at typ
before and after. Runs: ``tools/wide_space.py`` on the layouts before and after (one hit, then none),
the kit's deck (``run_drc.py`` without density) and ``signoff run signoff/core.toml`` after, both
clean; the offset bench's sample 9 at slow_cold from its run folder, with the netlist as extracted
and with the two lines moved back; ``tools/sim.py benches/offset.sp`` at typ with no mismatch on both
cores; the clean-clone CI.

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
0.1 ns, which forward-biases the drain junctions of the precharge PMOS, and the latch nodes lp and ln
overshoot vdd by 0.14 to 0.16 V as well (note 3.8 lowers both). Run:
``benches/comp_offset.sp`` with seeds 1 to 10 at typ and slow_hot.

3.4 Decision time traded for offset
-----------------------------------
Symptom: the decision at 1 mV takes 1.80 ns at slow_cold and 1.83 ns at slow_hot against the 0.8 ns
of note 3.2. Cause: the slow first phase that gives the offset its gain lasts 0.7 ns at slow_cold,
and the larger latch then regenerates with a time constant of about 150 ps at 1.08 V. Twenty sizing
variants kept the same trade. The budget is moved to 2 ns: dout is sampled at the falling clock edge,
about 8 ns later, and all four corners decide correctly with the reset switches closing 0.45 ns after
the strobe. That reset time was the bench's own; in the channel the resets closed 0.33 to 0.78 ns after
the strobe, before a quiet bit had decided (note 3.7). Run: ``benches/comp_decision.sp`` at the four
corners.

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
extracted core. Cause: the spread at the comparator pins is about 2.9 mV at both corners, but the gain
from the RF port to the pins is 0.49 at slow_hot against 0.85 at typ (signal of ``bit_noise``),
because the integration nodes leak more there (window gain 0.37). With the same 10 draws the figure is
3.99 mV with the comparator's mismatch switched off (mm_ok = 0 in a copy of comp.spice) and 4.50 mV
with that of tgen and bias off, so the comparator and the template drive share the rest. Tried: a
comparator with its input pair (40u by 1u) and latch NMOS (16u) twice as large read 6.41 mV against
5.63 mV with the present comparator over the same 10 seeds on the schematic, because its larger input
capacitance lowers the coupling divider, so it was not kept. At slow_cold the core's mismatch carried
the larger share; note 2.12 gives its cause and the fix, after which this corner reads 3.39 mV over
the same 10 samples, but 5.46 mV over 100 (note 1.9). Runs:
``offset`` at slow_hot with 10 samples, whole and with each share off; ``tools/sim.py
benches/offset.sp --corner slow_hot --seed 1..10`` on both comparators.

3.7 Resets closed before a quiet bit was decided
-------------------------------------------------
Symptom: in the channel az and rst closed 0.33 ns (fast_cold) to 0.78 ns (slow_hot) after the strobe,
while a quiet bit took 0.67 to 2.05 ns to decide. No bit was wrong, but a small input was decided on
pins that were already being reset. Cause: az, azc and rst closed on tap3 itself, four chain stages
after tap2, and the comparator's decision bench hid this with a reset of its own, 0.45 ns after the
strobe. Fix: five kit delay cells on tap3 inside phases close all three 1.6 ns (fast_cold) to 3.4 ns
(slow_hot) after the strobe, 0.9 ns or more after the slowest quiet decision, and az still closes 15 ns
or more before the next window. The window itself is unchanged. ``comp_decision`` now takes its strobe
and resets from the channel's own bias, tgen and phases and prints the margin from the decision to the
first reset: 1.18, 1.33, 1.57 and 0.92 ns at typ, slow_cold, slow_hot and fast_cold, and 0.89 ns or more
at the six crossings, which ``tools/crossings.py`` now holds to at least 0.5 ns. The coarse loop is now
closed 3.7 ns instead of 6.3 ns at slow_hot and the fine loop 14.4 ns; the az residue with this timing
is 0.047% at slow_hot. Runs: quiet channel bits and ``comp_decision`` at the four corners and the
crossings, on the schematic.

3.8 Bootstrap above the supply range
------------------------------------
Symptom: dp and dn reached vdd + 0.54 V at fast_cold, so the input pair saw 1.38 V from drain to
source for about 100 ps each bit. Cause: a 15.5 fF lift driven by an inv_2 arrived before the pair
conducted. Fix: 12.5 fF driven by an inv_1, a slower lift during which the pair already discharges dp
and dn: they peak at vdd + 0.42 V at fast_cold (0.35 V at typ), the pair sees 1.28 V at most, and lp
and ln overshoot by 0.14 V. Shrinking the capacitor alone would need about 7.6 fF and cost 13% of
offset; the chosen lift costs 7% (ten seeds: 1.80 against 1.68 mV at typ, 1.56 against 1.47 mV at
slow_hot, at the input of the series MIMs), and decisions come about 5% sooner. Runs: a sweep of the
capacitor and its driver with ``comp_offset`` and ``comp_decision``.

3.9 Offset bench reset inside the first phase
---------------------------------------------
Symptom: at slow_hot ``comp_offset`` read 1.41 mV with its reset closing 0.45 ns after the strobe and
1.47 mV with the reset after the decision. Cause: at 1.08 V the first phase lasts about 0.7 ns, so the
bench's early reset cut into the decision. Fix: the bench resets 3.4 ns after the strobe, as the channel
does at slow_hot. Run: ``comp_offset`` with seeds 1 to 10 at typ and slow_hot.

3.10 The reset delay as one RC
------------------------------
Symptom: the five kit delay cells of note 3.7 made every transient of the channel dearer: a 10-bit
cut of the link deck took 220 s of CPU against 145 s with the resets on tap3 itself (design note
5.23). Cause: twenty inverter stages, eight with 0.5 um channels and slow edges, switching twice a
bit. Fix: tap3 drives a 12 kohm rhigh resistor into a 175 fF MIM capacitor through an inv_1, and a
second inv_1 squares the ramp: one slow node. The first of az, azc and rst now closes 2.38, 3.69,
3.27 and 1.70 ns after the strobe at typ, slow_cold, slow_hot and fast_cold (1.6 to 3.4 ns with the
delay cells), 1.32, 1.97, 1.53 and 0.98 ns after the quiet decision, and az closes 16.5, 14.7, 15.1
and 17.5 ns before the next window. The RC follows the passives rather than the MOS, so the crossings
that pair slow MOS with fast passives and the reverse were run again (``doc/crossings.rst``). The
same 10-bit cut takes 125 s. Runs: ``benches/comp_decision.sp`` at the four corners, the crossings of
comp_decision, az_step, window_gain and bit_noise, and the 10-bit link cut, on the schematic phases.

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

5.10 The extracted core split every finger
------------------------------------------
Symptom: a channel bench cost about 40% more CPU on the extracted core than on its schematic, and the
extracted core read less template and less bandwidth than the schematic. Cause: Magic writes each
finger of a multi-finger device as a device of its own, 162 MOS instances with 36 end dummies against
35 in the schematic. The kit's model gives every instance the outer fringe capacitance and edge terms
of a whole device, and its statistical model draws the length mismatch (2 nm sigma) once an instance,
so a split device carries too much gate capacitance and too little length mismatch. The kit's own LVS
reports a PCell device as one instance with its ng, as the schematics have it. Fix: the project signs
off on its own netlist, ``tools/merge_fingers.py`` (``make extracted``): Magic's extraction with the
fingers of each drawn device merged into one instance (w summed, ng counted, junction areas summed per
net), the dummies whose four terminals sit on one rail left out, and every wiring capacitance kept,
26 MOS instances in all. Compared on the same layout (the one before note 2.9) and the same benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - own netlist
   * - signal at the comparator pins, typ, 20 mV aligned (bit_noise), mV
     - 16.9
     - 21.3
   * - eye at 20 mV (link), typ and slow_hot, mV
     - 18.1, 7.90
     - 21.8, 9.22
   * - template lobe at typ, code 5 (template), mV
     - 240.5
     - 260.4
   * - multiplier bandwidth (mult_ac), typ, slow_cold, slow_hot, fast_cold, GHz
     - 25.6, 26.9, 23.6, 27.7
     - 30.3, 31.5, 27.7, 32.8
   * - G at the template peak (mult_ac), mS
     - 7.51, 8.23, 6.76, 8.36
     - 8.35, 9.00, 7.40, 9.16
   * - offset over 30 samples at typ, sigma and mean, mV
     - 3.39, +2.06
     - 4.46, +2.77

The signal and bandwidth rise because the template inputs and the integration nodes lose the fringe
capacitance that the split counted once a finger. The offset sigma rises, partly because the draws
differ (the draw follows the netlist's order, and 30 samples give a standard error of 13%) and partly
because each drawn device now takes the kit's length mismatch once, as its schematic does; the sigma
row is specified on the schematic's terms, so the own netlist is the one that answers it. CPU, same
design and load: an offset sample of the offset bench then in use 186 against 107 s, four link bits
81 against 60 s. Runs: ``signoff sim`` of ``template``, ``mult_ac``, ``offset`` (2 and 30 samples),
``bit_noise`` and ``link`` on both netlists; the Magic figures of the whole run of this design
(``build/main/full3``).

5.11 The link's time step (not changed)
---------------------------------------
Symptom: the link costs about 11 s of CPU a bit against about 7 s for a bit of the other channel
benches, with twice their time points in the busy part of each bit. Cause: ngspice sets the truncation
tolerance trtol to 1 whenever a circuit holds an XSPICE device (here the bridges and d_cosim of the
search), against the default of 7 of every other bench, and the RF source is a table of points 4 ps
apart, each a breakpoint. Tried: twelve bits at slow_hot, 20 mV, on the own netlist, compared at the
strobe with a reference of the present deck at a 10 ps longest step:

.. list-table::
   :header-rows: 1

   * - Variant
     - largest margin difference, mV
     - CPU, s
   * - table source, 50 ps longest step, trtol 1 (the link as it is)
     - 0.017
     - 182
   * - source as an expression of time, trtol 1, 50 ps
     - 0.056
     - 142
   * - expression, trtol 1, steps near 45 ps for 6 ns a bit, 250 ps elsewhere
     - 0.064
     - 163
   * - expression, trtol 7 (``set xtrtol``), 45 ps for 6 ns a bit
     - 0.715
     - 102
   * - expression, trtol 7, 18 ps for 6 ns a bit
     - 0.234
     - 124
   * - expression, trtol 7, 9 ps for 3.6 ns a bit
     - 0.047
     - 94

The CPU times are of runs side by side; the second and the last used KLU (note 5.16). Whole runs
with trtol 7 and 45 ps moved the eye at slow_hot from 9.22 to 10.56 mV. The table's
breakpoints are what hold the pulse to fine steps, and every cheaper form was less accurate than the
deck as it is, so the link is kept (its run is cheaper only by the own netlist, note 5.10). Runs:
twelve-bit link decks at slow_hot, each variant and the reference; ``signoff sim`` of ``link`` at typ
and slow_hot, 20 mV, with the deck as it is and with trtol 7.

5.12 The template bench stepped at 2 ps for 25 ns
-------------------------------------------------
Symptom: one template run cost 65 s of CPU, and the bench runs 32 times a sign-off and once or more in
the link, bit_noise and model benches. Cause: its longest step of 2 ps held through both clock periods,
while only the second edge is measured. A coarser step alone moves the centre: 2.1, 3.9 and 3.2 ps late
with 10, 20 and 50 ps. ngspice has no longest step that varies with time. Fix: a stepping node
(``benches/stepping.inc``), a sine on a capacitor of its own that connects to nothing in the channel,
holds the step near 2 ps from 20.9 to 25 ns; before that the step may grow to 50 ps.
Centre 1.37166 against 1.37165 ns, spectral peak 5.7983 GHz in both, lobe 0.26% lower, 26 against 49 s
of CPU in the same conditions. Runs: the template deck at typ, code 5, with each step schedule.

5.13 The offset search measured an unsettled bit
------------------------------------------------
Symptom: the offset bench ran seven transients a sample, each up to its second bit, and cost about
2.3 min of CPU a sample. Cause: a transient a trial repeats the operating point and the first bit each
time, and that bit is not settled: the operating point leaves the coarse gates at 0.26 V (note 2.5),
and the rest difference of ia and ib reads 26.8 mV at the end of bit 0 against 16.9 mV from bit 1 on.
Fix: one transient a sample. The control section pauses before each falling clock edge, reads the
decision and sets the next pulse's amplitude on a DC source, so the bench's own instrument runs the
successive approximation; bits 0 and 1 are warm-up, bit 1 gives the template centre, and the seven
decisions take bits 2 to 8. On the same 8 samples (typ, own netlist, present design) the old bench
read -1.56, 1.56, -2.19, 1.56, -3.44, 0.31, -0.31 and -3.44 mV, the new one -1.56, 1.56, -0.31, 0.31,
-4.06, -1.56, -1.56 and -5.31 mV; with the first decision in bit 1 instead of bit 2, only sample 6
differs (0.31 mV, its sign decided wrongly in bit 1). With a 250 ps longest step and no stepping node
the 8 switching points are the same as with 9, 18 or 45 ps in the window; with no mismatch the offset
reads -0.31 mV at typ and at slow_hot. CPU 175 against 119 s a sample in the same conditions, 89 s with
KLU and the 250 ps step. Runs: ``offset`` with 8 samples in each form; a sample with the rest levels
recorded bit by bit.

5.14 Per-bit noise seeds
------------------------
Symptom: bit_noise at typ and 10 mV read 1.63, 1.47 and 2.18 mV at the pins with the seeds 1, 7 and 13
of its noise sources, more spread than 30 independent bits seemed to give. Cause: chance. Six seeds on
the present design (1, 7, 13, 19, 25, 31) give spreads of 1.65, 1.51, 2.24, 1.74, 1.94 and 1.85 mV,
pooled 1.84 mV: their spread is 13.9% of the pooled value against 13.1% for independent bits,
Bartlett's test of equal variances gives 5.5 against 11.1 at 95%, and the pooled autocorrelation of the
bits at lags 1, 2 and 3 is +0.05, 0.00 and -0.11 against a standard error of 0.075. Fix: bit_noise also
prints the snr on the upper 95% bound of sigma over its 30 bits, 1.28 times the spread (chi-square
with 29 degrees of freedom), and own rows hold that snr at 3.7 or more. Runs: ``bit_noise`` at typ,
10 mV, with ``--noise-seed``; ``tools/noise_seeds.py`` on their folders.

5.15 Faults on long benches
---------------------------
Symptom: the planted faults took about 35 min of CPU. Cause: a fault reruns its row at every corner,
and tgen_cap_oversized named template_peak, 32 template runs. Fix: the same slip is judged by noise_4g,
one short run a corner, which it fails with 45 to 47 nV/rtHz against 5 (the template shrinks, so the
held template gives little gain); the model fault is bank_unit_doubled (notes 5.17 and 5.18). Run:
``noise`` at typ and slow_hot with the patch applied to a copy.

5.16 Sparse solver
------------------
Symptom: the linear solves took a large share of each time point of the channel. Fix: KLU in the decks
that run only a transient (link, offset, template, bit_noise, window_gain, az_step and the model bench's
transients); decks with ``.noise`` keep the default solver, which KLU breaks. Four bits of a link deck
took 72 against 89 s of CPU with the same 2760 time points, and twelve bits of the link 188 against
207 s with the same margins. KLU reports a singular matrix at the
first try of some operating points, which gmin stepping then solves; the command benches no longer
take that recovered warning for a failure (``dolir.spice.failures``). Run: a four-bit link deck with
each solver; ``template`` at every corner and code.

5.17 Template placement followed the time step
-----------------------------------------------
Symptom: a quiet bit of the multiplier block placed the template centre at 1.3789 ns at typ, against
1.3749 ns from the template bench. Cause: the time step, not the loads. The template bench steps at
2 ps, the model bench's channel and multiplier runs at up to 20 ps, and with the coarser step tgen's
template comes 3.6 ps later at typ and 5.7 ps later at slow_cold. Fix: the model bench places its bits
about the centre that its own runs produce, from quiet bits of the multiplier block. slow_cold's worst
bit (10 mV, one step late) then reads 1.27 mV instead of 2.39 mV, and the model's absolute error on it
fell from 0.158 to 0.116 mV, while the percentage rose because the bit is smaller. Runs: design runs at
typ, code 5, at three time steps; ``model`` at the four corners.

5.18 The delay bank is not straight
-----------------------------------
Symptom: reference bits from one step early to one step late missed by 9.4% at typ on the bit one step
late. Cause: the bank's steps are unequal, 18.0, 17.0, 17.0, 13.0, 16.5, 15.0 and 15.5 ps from code 0
to 7 at typ, the step from code 3 to 4 being the shortest at every corner, so a straight bank through
rx_code and its neighbour puts another code 1.5 to 1.8 ps off. Fix: the model bench's check bits at the
code across rx_code lie from one step early to the centre, where the error is about 2% a picosecond
rather than 7%. The straight bank still puts far codes up to about 6.5 ps off (code 0 from code 5 at
typ), which the model's LOS figure and the logic bench inherit. Runs: a survey of every code at every
corner; ``model`` at typ.

5.19 The template grows over the first bits
-------------------------------------------
Symptom: one 20 mV bit read 17.498 mV as the first bit of a run and 17.323 mV later in it. Cause: the
drain template grows by 4.5% from bit 1 to bit 6 (198.6 to 208.1 mV peak to peak at typ) as the channel
settles from its operating point. Fix: every run of the model bench lets five bits pass before the
bits that it measures (design note 5.24). Runs: settling runs at typ and at each corner.

5.20 The model spent its time reading its input
-----------------------------------------------
Symptom: 0.82 ms of model time a bit with text input and 0.28 ms with dense binary. Cause: Verilator's
``$fread`` reads byte by byte, about 80% of the model's time. Fix: each bit's binary record holds only
the span of non-zero samples, 0.17 ms a bit. Run: the model under perf at typ.

5.21 Per-bit noise of the bit-error bench
-----------------------------------------
Symptom: ``model_ber`` needed the receiver's per-bit noise from CI's own runs, and the transient
``bit_noise`` costs about 23 s of CPU a bit. Cause: the seeded noise sources need a step no longer
than their samples through 32 bits. Fix: ``model_ber`` takes the node noise density of bit_noise's own
``.noise`` run through the model's window response, 1.51 mV against 1.62 mV from the transient at typ,
and adds the comparator's input noise in RSS. The estimate leaves out the noise that the az loops
freeze before the window, so the model's noise is about 7% low. Run: ``model_ber`` at typ.

5.22 The model's delay was fitted to the even part of the charge as well
------------------------------------------------------------------------
Symptom: the model missed the transistors by 12.1% at slow_cold on the -20 mV reference bit placed
one delay step late (-3.88 mV on transistors, -4.35 mV in the model), the worst of every corner, after
the core's routing was mirrored. Cause: the multiplier run placed +20 mV pulses only, and the delay of
the received pulse was fitted to their whole charge. That charge holds an even-order part, the same
for a pulse of either sign: 0.15 fC of 3.21 fC one step late at slow_cold, where the two lobes of the
product nearly cancel. The linear model fitted a delay 0.2 to 0.4 ps short
to it, and one step late a bit changes by about 10% a picosecond at slow_cold. Tried first: a
droop of the multiplier's gain with the pulse's energy so far, a third-order term, which matched the
reference bits when fitted to them (4.1% at slow_cold) but whose own calibration bits, 10 and 30 mV
three quarters of a step late, read a ratio of 3.014 on transistors against 2.991 in the model: no
compression, so the term was not kept. Fix: the multiplier run places each pulse with both signs and
fits the delay to the odd part of the charge, half their difference; the run takes three bits more.
Delay at typ, slow_cold, slow_hot and fast_cold 2.1, 2.0, 2.1 and 2.1 ps (1.9, 1.6, 1.8 and 1.8 ps
before); worst errors 3.01, 7.59, 3.22 and 2.28% (3.40, 12.12, 5.52 and 2.03% before). The even part,
0.02 to 0.15 fC, is printed and left out of the model. Runs: ``signoff sim signoff/dolir.toml model``
at the four corners, before and after, on the own netlist of the mirrored core.

5.23 The later resets made the link dearer
------------------------------------------
Symptom: in the last clean-clone CI each 98-bit link run took 2109 to 2206 s of CPU, about 36
minutes, against about 24 in the CI that the review of the built channel timed, and the whole CI
took 406.6 CPU minutes against 377. Cause: the five ``sg13g2_dlygate4sd3_1`` cells that close az,
azc and rst after the comparator has decided (design note 3.7). Each holds four inverters, two of
them with 0.5 um channels and slow edges, and they switch twice a bit. The link deck of that CI cut
to 10 bits at typ and 20 mV took 220 s of CPU and 17,974 time points; with the phases of before the
delay cells, 145 s and 14,857 points; with the comparator of before its smaller bootstrap, 214 s;
without KLU, 225 s. Fix: the delay as one RC node (design note 3.10), 125 s for the same cut; in the
next clean-clone CI a whole link run took 1557 to 1703 s and the whole CI 331.4 CPU minutes and
52.4 minutes of wall time. Runs: the link deck of the CI cut to 10 bits, five variants, each on a
core of its own; the two clean-clone CIs.

5.24 The model bench calibrated on unsettled bits, and its time step hid the miss
------------------------------------------------------------------------------------
Symptom: ``model_agreement`` read 11.2% at slow_cold against at most 10, and 10.4 to 11.2% with
maximum steps of 20, 10, 5 and 2.5 ps: the model read 4 to 6% high at every reference bit and 11% on
-20 mV one delay step late, and 6 to 8% low at fast_cold. Cause: the bench, not the circuit. Its
charge bits were bits 2 to 4 and its template bit 1, while the channel settles from its operating
point over about five bits (at slow_cold the response to charge at the centre read 7.4% above its
settled value in bit 2, and the template grew by 3.6% up to bit 9). C and the growth came from a
straight fit of the logarithm of that response at -0.25, 0 and +0.25 ns, where the response is not one
exponential: settled, it lies 4% under that line at the centre at slow_cold. And the quiet bits whose
templates the model takes stepped at the maximum step about the template, where bits with a pulse
step at the pulse's points, so the model met each pulse with a template placed otherwise than the
transistors did, by an amount that followed the step. Fix: every run lets five bits pass first; C is
set by the charge at the centre and the growth by charges 0.1 ns either side; every measured bit
carries the same 4 ps points about the template, found by a first run at a 50 ps step. Worst errors
2.23, 5.59, 3.11 and 2.11% at typ, slow_cold, slow_hot and fast_cold with the 20 ps step; 4.99 and
2.92% at slow_cold and fast_cold with 10 ps, 4.93 and 3.13% with 5 ps. What is left is largest one
step late, where the multiplier's charge has an even part (0.13 of 3.5 fC at slow_cold) that the
linear model leaves out. A second-order term fitted offline to nine placements, a gain times
the low-passed pulse times the low-passed product of pulse and template, gave 63% of that part one
step late and 0.06 fC where it is nil, and was not built. Runs: ``python3 -m dolir.model_bench`` with ``DOLIR_CORE`` and ``MAX_STEP`` at 20, 10 and 5 ps
at slow_cold and fast_cold; charge at 19 times about the centre, and in nine bits of one run at each
corner; ``signoff sim signoff/dolir.toml model`` at the four corners.
