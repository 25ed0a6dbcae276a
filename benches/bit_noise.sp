bit_noise: channel bits with seeded current noise at the integration nodes and switches
* ----------------------------------------------------------------------------------------------------
* bit_noise.sp: channel at rx_code with seeded noise sources
* ----------------------------------------------------------------------------------------------------
* Run by python3 -m dolir.bit_noise, which writes noise.txt, seeded noise currents sized from a .noise
* run, and adds the control section. The noise sources are instruments of this bench, because
* ngspice's devices are silent in transient. A file source is used, as trrandom's breakpoints at every
* step made the run eight times slower. Each switch's source sits across the switch, as a resistor's
* Norton noise, and is gated by the switch's own phase so that it is silent while the switch is open.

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
.param rf_mv=0 pulse_time=1n sigma=27p
.param period=20n clock_delay=2n
.param code_bit0={vdd * (1 - (rx_code - 2 * floor(rx_code / 2)))}
.param code_bit1={vdd * (1 - (floor(rx_code / 2) - 2 * floor(rx_code / 4)))}
.param code_bit2={vdd * (1 - floor(rx_code / 4))}

* ----------------------------------------------------------------------------------------------------
* Supply, reference current, clock and code
* ----------------------------------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------------------------------
* RF port: one Gaussian monocycle, EMF twice the matched amplitude
* ----------------------------------------------------------------------------------------------------

brf        rf_source 0       v = {-2e-3 * rf_mv * sqrt(exp(1)) / sigma} * (time - {pulse_time}) * exp(-0.5 * ((time - {pulse_time}) / {sigma}) ** 2)
rrf        rf_source rf      50

* ----------------------------------------------------------------------------------------------------
* Channel, decision loaded as in the link
* ----------------------------------------------------------------------------------------------------

xchannel   rf clk iref code0 code1 code2 dout doutb vdd 0    channel
xdoutinv   dout_n   dout     vdd 0    sg13g2_inv_1

* ----------------------------------------------------------------------------------------------------
* Noise sources
* ----------------------------------------------------------------------------------------------------

anoise     %v([nodea nodeb coarsea coarseb finea fineb reseta resetb paira pairb]) noise_file
.model noise_file filesource (file="noise.txt" amploffset=[0 0 0 0 0 0 0 0 0 0] amplscale=[1 1 1 1 1 1 1 1 1 1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
gnodea     xchannel.xcore.ia 0       nodea   0  1
gnodeb     xchannel.xcore.ib 0       nodeb   0  1
bswa       xchannel.xcore.ia xchannel.xcore.xinteg.ga  i = v(coarsea) * 0.5 * (1 + tanh((v(xchannel.azc) - {vdd / 2}) / 0.05))
bswb       xchannel.xcore.ib xchannel.xcore.xinteg.gb  i = v(coarseb) * 0.5 * (1 + tanh((v(xchannel.azc) - {vdd / 2}) / 0.05))
bsfa       xchannel.xcore.ia xchannel.xcore.xinteg.fa  i = v(finea) * 0.5 * (1 + tanh((v(xchannel.az) - {vdd / 2}) / 0.05))
bsfb       xchannel.xcore.ib xchannel.xcore.xinteg.fb  i = v(fineb) * 0.5 * (1 + tanh((v(xchannel.az) - {vdd / 2}) / 0.05))
brsa       xchannel.outn xchannel.vcmp                  i = v(reseta) * 0.5 * (1 + tanh((v(xchannel.rst) - {vdd / 2}) / 0.05))
brsb       xchannel.outp xchannel.vcmp                  i = v(resetb) * 0.5 * (1 + tanh((v(xchannel.rst) - {vdd / 2}) / 0.05))
bspa       xchannel.xcore.xinteg.ka xchannel.xcore.xinteg.km  i = v(paira) * 0.5 * (1 + tanh((v(xchannel.rst) - {vdd / 2}) / 0.05))
bspb       xchannel.xcore.xinteg.kb xchannel.xcore.xinteg.km  i = v(pairb) * 0.5 * (1 + tanh((v(xchannel.rst) - {vdd / 2}) / 0.05))

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(xchannel.stb) v(xchannel.outp) v(xchannel.outn) v(xchannel.az)
.end
