bit_wave: one aligned bit of the channel at typ, waveforms for the datasheet
* ----------------------------------------------------------------------------------------------------
* bit_wave.sp: template, integration, comparator and phases of one bit
* ----------------------------------------------------------------------------------------------------
* A design run, not a sign-off bench: tools/plot_bit.py runs it and draws doc/bit_typ.png. The
* pulse of 10 mV peak at the port is placed on the template centre found by a first, quiet run.

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/phases.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include ../cells/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 rx_code=5
.param amplitude=0 pulse_time=1n sigma=27p
.param period=20n clock_delay=2n
.param code_bit0={vdd * (1 - (rx_code - 2 * floor(rx_code / 2)))}
.param code_bit1={vdd * (1 - (floor(rx_code / 2) - 2 * floor(rx_code / 4)))}
.param code_bit2={vdd * (1 - floor(rx_code / 4))}

vdd        vdd      0        {vdd}
iref       vdd      iref     20u
vclock     clock_source 0    pulse(0 {vdd} {clock_delay} 50p 50p {period/2 - 50p} {period})
rclock     clock_source clk  50
vcode0     code0_n  0        {code_bit0}
vcode1     code1_n  0        {code_bit1}
vcode2     code2_n  0        {code_bit2}
xcode0     code0    code0_n  vdd 0    sg13g2_inv_1
xcode1     code1    code1_n  vdd 0    sg13g2_inv_1
xcode2     code2    code2_n  vdd 0    sg13g2_inv_1

brf        rf_source 0       v = {-2 * amplitude * sqrt(exp(1)) / sigma} * (time - {pulse_time}) * exp(-0.5 * ((time - {pulse_time}) / {sigma}) ** 2)
rrf        rf_source rf      50

xchannel   rf clk iref code0 code1 code2 dout doutb vdd 0    channel
xdoutinv   dout_n   dout     vdd 0    sg13g2_inv_1

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 10p 42n 0 5p
let template = v(xchannel.tp) - v(xchannel.tn)
meas tran lobe_time max_at template from=22n to=32n
meas tran centre when template=0 fall=1 td=$&lobe_time
let amplitude_v = 0.01
alterparam amplitude = $&amplitude_v
alterparam pulse_time = $&centre
reset
tran 2p 42n 0 2p
linearize v(rf) v(xchannel.tp) v(xchannel.tn) v(xchannel.xcore.ia) v(xchannel.xcore.ib) v(xchannel.outp) v(xchannel.outn) v(xchannel.az) v(xchannel.rst) v(xchannel.stb) v(dout)
set wr_singlescale
set wr_vecnames
wrdata bit_wave.txt v(rf) v(xchannel.tp)-v(xchannel.tn) v(xchannel.xcore.ia) v(xchannel.xcore.ib) v(xchannel.outp) v(xchannel.outn) v(xchannel.az) v(xchannel.rst) v(xchannel.stb) v(dout)
.endc
.end
