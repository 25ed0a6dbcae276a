model_channel: channel for the model's block runs and its transistor reference
* ----------------------------------------------------------------------------------------------------
* model_channel.sp: channel with RF, charge and code from files
* ----------------------------------------------------------------------------------------------------
* Run by python3 -m dolir.model_bench, which writes rf_source.spice, injection.spice and
* code_source.spice (the code of each bit) into the run folder and adds the transient. The injected
* charge is the bench's instrument, never part of a cell.

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/phases.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include ../cells/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include rf_source.spice
.include code_source.spice
.include injection.spice

.param vdd=1.2
.param period=20n clock_delay=2n

* ----------------------------------------------------------------------------------------------------
* Supply, reference current, clock and code
* ----------------------------------------------------------------------------------------------------

vdd        vdd      0        {vdd}
iref       vdd      iref     20u
vclock     clock_source 0    pulse(0 {vdd} {clock_delay} 50p 50p {period/2 - 50p} {period})
rclock     clock_source clk  50
xcode0     code0    code0_n  vdd 0    sg13g2_inv_1
xcode1     code1    code1_n  vdd 0    sg13g2_inv_1
xcode2     code2    code2_n  vdd 0    sg13g2_inv_1

* ----------------------------------------------------------------------------------------------------
* RF port: source of 50 ohm, EMF twice the matched port amplitude
* ----------------------------------------------------------------------------------------------------

rrf        rf_source rf      50

* ----------------------------------------------------------------------------------------------------
* Channel, decision loaded as in the link
* ----------------------------------------------------------------------------------------------------

xchannel   rf clk iref code0 code1 code2 dout doutb vdd 0    channel
xdoutinv   dout_n   dout     vdd 0    sg13g2_inv_1

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(clk) v(xchannel.rst) v(xchannel.stb) v(xchannel.outp) v(xchannel.outn) v(xchannel.xcore.xmult.s1) v(xchannel.xcore.xmult.s2)

* The transient and the table are added by dolir.model_bench, which knows the times.
.end
