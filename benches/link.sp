link: dolir channel with the acquisition search in d_cosim
* ----------------------------------------------------------------------------------------------------
* link.sp: whole channel, preamble and data at the RF port
* ----------------------------------------------------------------------------------------------------
* Run by python3 -m dolir.link, which places the received pulses, writes rf_source.spice into the
* run folder, links the compiled search there as ./acq_cosim and reads link.txt back.

.include ../cells/core.spice
.include ../cells/channel.spice
.include rf_source.spice

.param vdd=1.2 rf_mv=10 rx_code=5 rx_shift=0
.param period=20n clock_delay=2n warmup_bits=2 bits=96

* ----------------------------------------------------------------------------------------------------
* Supply, reference current, clock and reset
* ----------------------------------------------------------------------------------------------------

vdd        vdd      0        {vdd}
iref       vdd      iref     20u
vclock     clock_source 0    pulse(0 {vdd} {clock_delay} 50p 50p {period/2 - 50p} {period})
rclock     clock_source clk  50
vreset     reset_source 0    pwl(0 0 {clock_delay + warmup_bits * period - 5n} 0 {clock_delay + warmup_bits * period - 4.95n} {vdd})

* ----------------------------------------------------------------------------------------------------
* RF port: source of 50 ohm, EMF twice the matched port amplitude
* ----------------------------------------------------------------------------------------------------

rrf        rf_source rf      50

* ----------------------------------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------------------------------

xchannel   rf clk iref code0 code1 code2 dout doutb vdd 0    channel

* ----------------------------------------------------------------------------------------------------
* Acquisition search: kit gates on both sides of the bridges
* ----------------------------------------------------------------------------------------------------

xdoutinv   dout_n   dout     vdd 0    sg13g2_inv_1
xdoutbuf   dout_buf dout_n   vdd 0    sg13g2_inv_1
abridge_in [dout_buf reset_source clk] [d_dout d_reset d_clock] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

asearch    [d_dout d_reset d_clock] [d_locked d_code2 d_code1 d_code0] search
.model search d_cosim simulation="ivlng" sim_args=["./acq_cosim"]

abridge_out [~d_code0 ~d_code1 ~d_code2 d_locked] [code0_n code1_n code2_n locked] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f
xcode0     code0    code0_n  vdd 0    sg13g2_inv_1
xcode1     code1    code1_n  vdd 0    sg13g2_inv_1
xcode2     code2    code2_n  vdd 0    sg13g2_inv_1
cw_locked  locked   0        1f

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(clk) v(dout_buf) v(xchannel.stb) v(xchannel.outp) v(xchannel.outn) v(code0) v(code1) v(code2) v(locked) i(vdd)

* The transient, measures and waveform table are added by dolir.link, which knows the times.
.end
