.. ----------------------------------------------------------------------------------------------------
.. datasheet.rst: dolir receive channel datasheet
.. ----------------------------------------------------------------------------------------------------

==========================================================
dolir: correlating IR-UWB receive channel, IHP SG13G2
==========================================================

1. Description
==============

dolir is the receive channel of an impulse-radio UWB link for a wearable medical patch. It takes
binary-PAM Gaussian monocycles (sigma 27 ps) at 50 Mb/s from a 50 ohm RF port and delivers one
decided bit per clock period. Each bit, a cascaded-MOS four-quadrant V-I multiplier multiplies the
received monocycle by a template monocycle made on chip, an auto-zeroed, mirror-loaded stage
integrates the product current on MIM capacitors during a window of about 1 ns around the template,
and a StrongARM comparator decides at the strobe. A 3-bit capacitor bank sets the template's delay.
The acquisition search (acq_search, SystemVerilog) steps the delay code over a 32-bit preamble and
keeps the code that correlates best; section 9 gives its accuracy and when it must run.

The channel is built in IHP SG13G2 with sg13_lv MOS at 1.2 V, kit resistors and cap_cmim
capacitors. The multiplier and integrator form one drawn cell (the core); the other blocks are
schematics simulated with junction areas and estimated wire loads.

.. code-block:: text

    rf ─[50R, Cc]─► mult ─ia,ib─► integ ──────────── outp,outn ─► comp ─dout─► acq_search
                     ▲  ▲          ▲ az,azc  ▲ rst                  ▲ stb             │
              tp,tn  │  │ vyr      └──── phases ────────────────────┘                 │ code[2:0]
    clk ─► tgen ─────┘  │                 ▲ taps, clk                                 │
            ▲ └─ taps ──┼─────────────────┘                                           │
            └─ code ────┼─────────────────────────────────────────────────────────────┘
    iref ─► bias ─ vxt, vyr, vbp, vcmp ─► mult, integ, tgen
                        └── core: mult and integ, drawn as one cell

2. Pins
=======

The channel's pins are those of the subcircuit ``channel`` in ``cells/channel.spice``. The search
(``rtl/acq_search.sv``) sits in the digital domain beside it.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - rf
     - input
     - RF port, terminated in 50 ohm on chip and AC-coupled to the multiplier
   * - clk
     - input
     - bit clock, 50 MHz; the rising edge starts a bit, the falling edge ends the decision
   * - iref
     - input
     - reference current, 20 uA sunk by the bias block
   * - code0, code1, code2
     - input
     - delay code of the template, from acq_search (code0 is the least significant bit)
   * - dout, doutb
     - output
     - decided bit and its complement, valid within 5 ns of the rising clock edge and held past the
       falling edge
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

The search's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Type
     - Function
   * - clk
     - input
     - the channel's clock; every register acts on the falling edge
   * - rst_n
     - input
     - asynchronous reset, active low; the search restarts at code 0 when it is released, which
       must happen before the preamble of each packet (section 9)
   * - dout
     - input
     - the channel's decision, sampled at the falling edge
   * - code[2:0]
     - output
     - delay code; steps once every four preamble bits, then holds the kept code
   * - locked
     - output
     - high once the kept code is set, 32 bits after reset

3. Operating conditions
=======================

The figures of this datasheet are given at the corners of section 4, inside the conditions below.
The preamble must be the search's ``PREAMBLE`` parameter, sent in time order
(``tests/cases/link_bits.txt`` holds the one used here). A 1 is a Gaussian monocycle whose positive
lobe comes first at rf, and a 0 is the inverted one.

The received pulse must arrive within the delay bank's span after the rising clock edge, between the
template centres of code 0 and code 7 at the present supply and temperature. Section 7 gives the
centre of rx_code and the step at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd, V
     - 1.08
     - 1.2
     - 1.32
   * - Temperature, C
     - 0
     - 27
     - 70
   * - Reference current into iref, uA
     -
     - 20
     -
   * - Clock frequency, MHz (50 ohm source, 50 ps edges)
     -
     - 50
     -
   * - RF source impedance, ohm
     -
     - 50
     -
   * - Received monocycle, peak at the matched port, mV
     - 10
     -
     -

4. Electrical characteristics
=============================

The figures below come from the last clean-clone run of ``.ci/run`` (``time bash .ci/run`` on a
fresh clone, whose ``signoff run signoff/dolir.toml`` writes build/signoff/dolir), unless a row says
otherwise. The core (mult and integ) is its extracted layout, capacitance only, in every bench, as the
project's own netlist: Magic's extraction with each drawn multi-finger device merged back into one
instance (``make extracted``, design note 5.10); bias, tgen, phases and comp are schematics with
junction areas and estimated wire loads. The 10 mV link runs at typ only, as the specification sets
it; the power at the other corners comes from their 20 mV runs. Noise and snr are estimates from
``.noise``, because ngspice's devices are silent in transient. The corners are those of
``signoff/dolir.limits.toml``: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives),
slow_hot (ss, 1.08 V, 70 C, wcs passives) and fast_cold (ff, 1.32 V, 0 C, bcs passives).

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 14

   * - Parameter (bench)
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - Source
   * - Bits correct of 64 after the preamble, 10 mV peak (link)
     - 64 at typ
     - 64
     -
     -
     -
     - extracted
   * - Bits correct of 64 after the preamble, 20 mV peak (link)
     - 64
     - 64
     - 64
     - 64
     - 64
     - extracted
   * - Supply power over the data bits, mW (link)
     - <= 5 at typ
     - 4.32
     - 3.59
     - 3.42
     - 5.34
     - extracted
   * - Eye, smallest signed outp - outn at the strobe, 10 mV, mV (link)
     -
     - 9.66
     -
     -
     -
     - extracted
   * - Eye, 20 mV, mV (link, own row)
     - >= 5
     - 20.1
     - 16.9
     - 9.92
     - 21.2
     - extracted
   * - Kept code against the code of the pulse, 10 mV (link)
     -
     - 1
     -
     -
     -
     - extracted
   * - Kept code against the code of the pulse, 20 mV (link, own row)
     - <= 1
     - 1
     - 0
     - 0
     - 1
     - extracted
   * - CPU time of one 98-bit link run in CI, s
     -
     - 935 to 942
     - 965
     - 909
     - 940
     - extracted
   * - Multiplier bandwidth, RF port to output current, GHz (mult_ac)
     - >= 5
     - 27.5
     - 28.5
     - 25.2
     - 29.8
     - extracted
   * - Multiplier G at the template peak, mS (mult_ac)
     -
     - 8.13
     - 8.85
     - 7.27
     - 8.93
     - extracted
   * - Input-referred noise at 4 GHz, nV/rtHz (noise, .noise)
     - <= 5
     - 3.56
     - 3.12
     - 4.02
     - 3.25
     - extracted
   * - Auto-zero residue of a 20 mV step after 5 ns, % (az_step)
     - <= 1
     - 0.72
     - 0.67
     - 0.68
     - 0.64
     - extracted
   * - Window growth, rst opening to strobe (window_gain)
     - <= 2
     - 0.752
     - 0.781
     - 0.419
     - 1.00
     - extracted
   * - Template spectral peak, GHz, codes 0 to 7 (template)
     - 3.1 to 10.6
     - 5.71 to 5.72
     - 4.01
     - 3.98
     - 7.63 to 7.64
     - schematic tgen, extracted load
   * - Template generator power, uW (template)
     -
     - 202 to 204
     - 155 to 157
     - 156 to 158
     - 259 to 262
     - schematic
   * - Model against transistors, worst error of outp - outn, % (model)
     - <= 10
     - 2.23
     - 5.59
     - 3.11
     - 2.11
     - model, extracted
   * - Core bandwidth alone, GHz (core_ac, ``signoff/core.toml``)
     - >= 5
     - 23.6
     - 24.8
     - 21.8
     - 25.5
     - extracted, Magic's netlist

The corners do not bound the noise. It is highest at 1.08 V and 70 C, where the multiplier's G is
smallest (6.20 mS at ff, 1.08 V, 70 C in ``doc/crossings.rst``).

5. Per-bit noise and bit-error rate
===================================

The bit_noise bench estimates the noise of one decision at the comparator pins. A ``.noise`` run of
the core at rest sizes seeded current sources at the integration nodes and switches, which then run
through 30 quiet bits of the whole phase sequence, so the auto-zero sample and the window both
appear; the comparator's input noise is added in RSS. bit_noise also gives the upper one-sided 95%
confidence bound of sigma over its 30 bits (1.28 times the estimate) and the snr on it. The table
gives the clean-clone CI run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bit_noise, .noise estimate)
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - Noise sigma at the pins, 20 mV run, mV
     - 1.73
     - 2.12
     - 1.96
     - 1.39
   * - Its upper 95% bound over 30 bits, mV
     - 2.21
     - 2.72
     - 2.50
     - 1.77
   * - Aligned signal at the pins, 20 mV, mV
     - 19.1
     - 17.9
     - 11.7
     - 21.5
   * - snr at 20 mV (own row, at least 3.7)
     - 11.1
     - 8.43
     - 5.96
     - 15.5
   * - snr on the bound at 20 mV (own row, at least 3.7)
     - 8.65
     - 6.59
     - 4.66
     - 12.2
   * - snr at 10 mV (own row, at least 3.7)
     - 5.54
     -
     -
     -
   * - snr on the bound at 10 mV (own row, at least 3.7)
     - 4.34
     -
     -
     -

The signal scales with the input and the noise does not, so the error rate of one bit from noise
alone is Q(snr) at any amplitude, with snr scaled from the 20 mV run. The plot
(``doc/bit_error_amplitude.png``, drawn by ``tools/datasheet_plots.py`` from the clean-clone CI run)
leaves out the offset of section 6, which shifts each curve by the offset over the signal per mV. At
10 mV the rate is about 2e-8 at typ, 1e-5 at slow_cold and 1.5e-3 at slow_hot.

.. image:: bit_error_amplitude.png

6. Offset
=========

The correlation offset is the signed RF amplitude at which the decision turns, found by a binary
search of the channel at rx_code over fixed-seed mismatch samples, untrimmed, one transient a
sample whose decisions come from bits 2 to 8 (offset bench, extracted core, the clean-clone CI run;
the 100-sample figure from ``make offset-slow-hot`` on the same design). The search resolves 0.625 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure (offset)
     - Value
     - Limit
     - Samples
   * - Offset sigma at typ, mV
     - 2.40
     - <= 4
     - 30
   * - Offset mean at typ, mV (own rows)
     - -2.15
     - -1 to +1
     - 30, not met
   * - Offset sigma at slow_cold, mV (own row)
     - 1.44
     - <= 4
     - 10
   * - Offset sigma at slow_hot, mV (own row)
     - 4.12, not met
     - <= 4
     - 30
   * - Offset sigma at slow_hot, mV (``make offset-slow-hot``)
     - 5.49, not met
     - <= 4
     - 100
   * - Offset sigma at fast_cold, mV (own row)
     - 2.36
     - <= 4
     - 10
   * - Offset mean at slow_cold, slow_hot and fast_cold, mV
     - -2.00, -3.52, -1.75
     -
     - 10, 30 and 10

The sigma meets its limit at typ, slow_cold and fast_cold, and misses it at slow_hot: 4.12 mV over
the 30 samples of CI and 5.49 mV over 100 (``make offset-slow-hot``, samples from -15.3 to +18.4 mV).
64 of the 100 dies lie within 5 mV and 7 lie more than 10 mV out, where tgen's mismatch and that of
the multiplier's triodes meet; on three such dies run on the schematic, the gain from the port to the
comparator was about half that of a die with no mismatch (design note 1.9). The integrator's
cross-coupled pair has its gates coupled to the opposite node through 200 fF and held at the nodes'
common mode until the window opens, so the rest difference that the auto-zero loops leave between the
nodes does not turn the template's common-mode kick into offset (design note 2.12). The mean at typ
does not meet its own row: -2.15 mV against at least -1, with a standard error of 0.44 mV. With no
mismatch the offset reads -0.31 mV, the bench's smallest reading, so the mean comes with the mismatch.
Thirty other fixed seeds, run outside sign-off (``tools/sim.py benches/offset.sp --seed`` 31 to 60),
give a mean of -0.17 mV with a sigma of 2.62 mV; the two means differ by three times the standard
error of their difference, which is not explained. The row stays open (``signoff/pending``). The
samples are drawn in the order of the devices in the netlist, so a redrawn layout whose extraction
lists its devices in another order draws other dies (design note 2.14).

7. Template
===========

The template generator makes tp - tn from an inverter chain, a NAND and a MOS-capacitor CR stage;
the delay bank moves it by one step a code. The spectra of one pulse at every code and corner
(template bench, schematic tgen loaded by the extracted core, the clean-clone CI run) are drawn in
``doc/template_spectra.png`` by ``tools/datasheet_plots.py``. Their peaks lie between 3.98 and 7.64
GHz and move by less than 0.02 GHz over the codes. The grey band is 3.1 to 10.6 GHz.

.. image:: template_spectra.png

The delay step and the template centre of rx_code, from quiet bits of the multiplier block at rx_code
and its neighbour in the model bench (clean-clone CI run), are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model bench)
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - rx_code of the corner
     - 5
     - 2
     - 6
     - 1
   * - Delay step, ps
     - 15.2
     - 28.9
     - 25.6
     - 10.9
   * - Template centre after the clock edge, ns
     - 1.378
     - 2.055
     - 2.187
     - 0.913

8. Real-number model
====================

The model (``model/``, SystemVerilog under Verilator) reads like the channel's equations. The
received port voltage v reaches the triodes ``delay_s`` late through one pole and meets the sampled
template x of the code there, i = G(x) v with G(x) = g1 x + g3 x^3. The integrator gives
dv/dt = growth v + i / C from the opening of rst to the strobe, to which the offset at the pins and
the az residue of the previous bit add. The comparator decides on that sum plus its offset and the
per-bit noise, which numpy draws. acq_search itself, unchanged, chooses the code. Every parameter
comes from block runs at the corner, made by the model bench (``dolir/model_bench.py``):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - G(x), pole
     - ``benches/model_gain.sp``: the core with the template held at eight levels through 200 ohm;
       low-frequency gain and -3 dB point of the differential short-circuit current
   * - delay
     - ``benches/model_mult.sp``: tgen and core with the integration nodes held; charge of the
       output current for pulses of both signs at -1, 0 and +1 steps, the delay fitted on a 0.1 ps
       grid to the odd part, half the difference of the two signs (design note 5.22)
   * - template, C, growth, window, offset, residue
     - ``benches/model_channel.sp``: the channel at rx_code with the RF quiet and charge injected
       on the integration nodes at the template centre, which sets C, and 0.1 ns either side, which
       set the growth there; the template is that of the quiet bit, as the swing of the integration
       nodes shapes it (design note 5.8)
   * - step, centre
     - ``benches/model_mult.sp``: quiet bits at rx_code and one neighbour

Every run lets the channel settle from its operating point for five bits before the bits that it
measures, and every measured bit carries the same source points 4 ps apart about the template, so
that a quiet bit whose template the model takes steps there as a bit with a pulse does (design note
5.24). C and the growth are those where the multiplier's charge arrives: over the whole window the
response to charge is not one exponential of the time to the strobe.

The parameters at each corner, extracted core (clean-clone CI run), are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - g1, mS/V
     - 73.0
     - 83.1
     - 70.0
     - 74.1
   * - g3, mS/V^3
     - -525
     - -646
     - -518
     - -513
   * - Pole, GHz
     - 18.8
     - 18.9
     - 17.8
     - 19.8
   * - Delay, ps
     - 1.4
     - 1.1
     - 1.4
     - 1.3
   * - Integration capacitance, fF
     - 414
     - 481
     - 451
     - 389
   * - Growth at the template centre, 1/ns
     - -0.181
     - -0.224
     - -0.438
     - +0.088
   * - Window, ns after the clock edge
     - 0.956 to 1.942
     - 1.426 to 2.920
     - 1.552 to 3.067
     - 0.619 to 1.306
   * - Offset at the pins, mV
     - +0.909
     - +0.717
     - +0.602
     - +1.199

The same channel run then takes eight reference bits at rx_code (+/-10 and +/-20 mV, placed -1 to +1
step from the centre) and three at the check code on rx_code's other side, on transistors, and the
model runs the same pulses at the same codes. The worst error of outp - outn at the strobe is 2.23,
5.59, 3.11 and 2.11 % at typ, slow_cold, slow_hot and fast_cold, against a limit of 10 %. The bench
steps at up to 20 ps; at 10 ps it reads 4.99 and 2.92 % at slow_cold and fast_cold, and at 5 ps 4.93
and 3.13 % (design runs on the extracted core, model against transistors), so the figure at 20 ps
lies within 0.8 points of the settled one. The largest errors fall on the bits placed one step late,
where the correlation is small and the multiplier's charge has an even part, the same for either sign
of the pulse (0.13 fC against an odd part of 3.5 fC at slow_cold), which the linear model leaves out:
it makes the transistors' -20 mV bit there smaller and their +10 mV bit larger than the model's.

The model_ber bench runs the model bench's block simulations at typ itself, through the sign-off's
netlist, so its parameters are those of the extracted core, and takes the receiver's per-bit noise
from bit_noise's own ``.noise`` run through the model's window response, with the comparator's input
noise in RSS (1.51 mV rms a bit at the pins, an estimate, design note 5.21). White noise is added at
the RF port, and Eb is the received energy of one bit there. It also runs the AWGN points with an
offset of 3.4 and 6.8 mV at the port added, 1.4 and 2.8 times the offset's sigma at typ. The
clean-clone CI run (30,000 bits a point) gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (model_ber, typ, 20 mV, model)
     - Value
     - Limit
   * - Eb/N0 at a bit-error rate of 1e-3, AWGN, dB
     - 7.99
     -
   * - AWGN loss against ideal antipodal signalling (6.79 dB), dB
     - 1.20
     - <= 2 (stretch)
   * - The same with 3.4 mV of offset at the port, dB
     - 2.73
     -
   * - The same with 6.8 mV of offset at the port, dB
     - 5.04
     -
   * - Bit-error rate over 100 LOS realisations at 7.99 dB, 64 data bits each
     - 0.307
     - printed (stretch)

The loss comes from the receiver's own noise and from the template, whose shape differs from the
received monocycle. A Gaussian estimate from the model's noiseless correlation, which holds because
the model is linear in the port voltage, puts 1e-3 at 7.81 dB (a loss of 1.02 dB); the counted 7.99 dB
lies within the counting error of 30,000 bits, some 30 errors at 1e-3. The offsets of 3.4 and 6.8 mV
at the port cost 1.5 and 3.8 dB more, so at 10 mV the offset, not the noise, sets how far the margin
reaches (section 6). On a noiseless preamble the model's search kept code 5, the pulse's code, whose
noiseless correlation is 19.5 mV against 20.3 mV at code 6 (about 0.3 dB), and the AWGN points run
with the receiver on code 5.

Over the LOS channel the receiver captures only the paths that fall in its one template, and in
about half of the realisations the first path arrives with its sign inverted, so the search keeps a code
about four steps early, where the template's other lobe correlates weakly. The rate therefore stays
high at every Eb/N0. The curves of ``make ber`` on the design as committed (100,000 bits a point
over AWGN, 200 realisations of 256 data bits a point over the LOS channel, run folder ``build/ber``)
are drawn in ``doc/ber_model.png`` by ``tools/datasheet_plots.py``. That run takes its parameters from
the model bench's block runs at typ on the schematic, outside signoff, so its noise is 2.69 mV a bit
at the pins against 1.51 mV on the extracted core, with a larger signal as well; it reaches 1e-3 just
under 8 dB (9.6e-4 at its point at 8 dB), against 7.99 dB counted in the CI's run.

.. image:: ber_model.png

The points of that run are listed below; the Gaussian column is the estimate from the noiseless
correlation, and the ideal column is Q(sqrt(2 Eb/N0)).

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 20 18 18

   * - Channel
     - Eb/N0, dB
     - Errors
     - Bit-error rate
     - Gaussian
     - Ideal
   * - AWGN
     - 4
     - 2145 of 100000
     - 0.0215
     - 0.0216
     - 0.0125
   * - AWGN
     - 5
     - 1182 of 100000
     - 0.0118
     - 0.0119
     - 0.00595
   * - AWGN
     - 6
     - 582 of 100000
     - 0.00582
     - 0.00577
     - 0.00239
   * - AWGN
     - 7
     - 260 of 100000
     - 0.0026
     - 0.0024
     - 0.000773
   * - AWGN
     - 8
     - 96 of 100000
     - 0.00096
     - 0.000832
     - 0.000191
   * - AWGN
     - 9
     - 23 of 100000
     - 0.00023
     - 0.000232
     - 3.36e-05
   * - AWGN
     - 10
     - 5 of 100000
     - 5e-05
     - 5.01e-05
     - 3.87e-06
   * - LOS
     - 6
     - 16992 of 51200
     - 0.332
     -
     - 0.00239
   * - LOS
     - 9
     - 13283 of 51200
     - 0.259
     -
     - 3.36e-05
   * - LOS
     - 12
     - 10057 of 51200
     - 0.196
     -
     - 9.01e-09
   * - LOS
     - 15
     - 7444 of 51200
     - 0.145
     -
     - 9.12e-16
   * - LOS
     - 18
     - 5573 of 51200
     - 0.109
     -
     - 1.4e-29
   * - LOS
     - 21
     - 4368 of 51200
     - 0.0853
     -
     - 5.3e-57
   * - LOS
     - 24
     - 3547 of 51200
     - 0.0693
     -
     - 1.44e-111

9. Acquisition search
=====================

The search scores four preamble bits a code, from code 0 to code 7, at the falling clock edge, then
keeps the centre of the longest run of top scores. Of an even run it keeps the middle code nearer
the bank's end where the run touches code 0 or code 7, and the lower one elsewhere. The choice is
made a bit ahead for both values of the last preamble bit, so dout only selects between two codes
(design note 5.9). While the channel's offset is small against the signal at the best code, the
kept code is within one step of the best, because each decision carries only a sign. An offset near
that signal makes the preamble decisions follow the offset, and the kept code can then correlate
with the inverted sign.

The search runs once after rst_n is released and then holds its code. The kept code holds only at
the supply and temperature at which the search ran, because the template's delay moves with both.
Release rst_n before the preamble of each packet, and keep the supply steady from the preamble to the
last data bit.

The logic's benches gave the results below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check (bench)
     - Result
     - Limit
   * - Self-checking bench on the model, failed cases of 39 (logic_tb)
     - 0
     - 0
   * - Unknown outputs after reset, power-up and mid-search (logic_reset, Icarus)
     - 0
     - 0
   * - Wrong states after reset, after an unknown bit and mid-search (logic_reset)
     - 0
     - 0 (own row)
   * - Routing violations, stock ORFS flow (logic_flow)
     - 0
     - 0
   * - Worst setup slack, slow and fast Liberty, 5 % derate, ns (logic_flow)
     - 3.37
     - >= 0
   * - Worst hold slack, slow and fast Liberty, 5 % derate, ns (logic_flow)
     - 0.19
     - >= 0
   * - Kept code for nine score patterns and at the bank ends (acq_cases, Icarus)
     - 0 misses
     - 0 (own rows)

The routed search holds 33 flip-flops and 813 instances with fill. The flow's constraints give dout
at most 5 ns after the rising edge and want code and locked 2 ns before the next one.

10. Power by block
==================

The supply power of each block was measured in the design run ``benches/power_blocks.sp`` at typ
(``python3 tools/sim.py benches/power_blocks.sp --corner typ``, schematic, RF quiet, two bits after a
warm-up bit, run again on the design as committed), with each block on its own supply ammeter.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Power, uW
     - Share, %
   * - core (mult and integ)
     - 3806
     - 89.2
   * - tgen
     - 202
     - 4.7
   * - bias
     - 180
     - 4.2
   * - comp
     - 29
     - 0.7
   * - phases (with the RC delay of the resets)
     - 25
     - 0.6
   * - reference current, 20 uA from vdd
     - 24
     - 0.6
   * - total
     - 4267
     - 100

The link bench's supply power at typ, over the data bits on the extracted core, is in section 4.

11. Area
========

The drawn core (mult and integ) measures 60.60 by 227.05 um, 13,759 um2 by signoff's figure
``core.area_um2`` (``make layout``); the mirrored routing of design note 2.9 added 393 um2 to the
11,612 um2 of the first drawing, and the pair's coupling MIMs, gate switches and resistors (design
note 2.12) 1,754 um2 more. The other blocks are not drawn yet; their areas below are estimates by
``tools/device_area.py --core-um2 13759`` from the devices of their schematics: 1.3 times the MIM
area, 1.5 times the standard-cell area, and the MOS and resistor area times 58.4, the ratio that gives
the drawn core's own area the same way. The core is rows of matched devices in ABCDDCBA and ABBA order
with end dummies and single MIM capacitors, so the estimates are likely high for tgen, whose MOS
capacitors are compact.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Block
     - Devices
     - Area, um2
     - Source
   * - core (mult and integ)
     - 43
     - 13,759
     - drawn
   * - tgen
     - 174
     - 26,613
     - estimate
   * - bias (four 2 pF decoupling MIMs)
     - 18
     - 10,961
     - estimate
   * - comp
     - 19
     - 2,791
     - estimate
   * - phases
     - 14
     - 374
     - estimate
   * - channel
     -
     - 54,498
     - core drawn, rest estimated

.. image:: core_layout.png

12. Open items
==============

``signoff/pending`` lists what is not met. The offset mean at typ (section 6) is -2.15 mV against
at least -1. The offset sigma at slow_hot (section 6) is 4.12 mV over 30 samples and 5.49 mV over 100
against at most 4. The logic
bench's parameter files come from the schematic before the pair's gates were AC-coupled; written
again from the present schematic they make two of its 39 cases fail
(``model_params_earlier_schematic``). The last clean-clone CI took 239.7 CPU minutes against its
budget of 200; its model bench and the planted fault that reruns that bench took 50.6 minutes of it
(README, run time; ``ci_cpu_budget``). Signoff's own extraction gives the shorted switch dummies a false source area,
which the project's netlist corrects (``tool_shorted_dummy_area``). Signoff's drc, the kit's KLayout
deck, does not report two lines wider than 10 um closer than 0.6 um (rules M1.f to M5.f);
``make wide-space`` checks them on the drawn core in CI and finds none (``tool_kit_deck_wide_space``,
design note 2.14). The LOS bit-error rate is printed and gates nothing.
The two-step auto-zero has had its independent review (``doc/design_review.rst``, section 4).
