model_mult: multiplier block with its template, short-circuit outputs, received pulses
* ----------------------------------------------------------------------------------------------------
* model_mult.sp: tgen and core, az and rst held, charge per bit at the outputs
* ----------------------------------------------------------------------------------------------------
* Run by python3 -m dolir.model_bench, which writes rf_source.spice and code_source.spice (the code
* of each bit) into the run folder and adds the transient. tgen is loaded as in the channel (core,
* phases, wire loads); az and rst are held closed, so each integration node sits at its own rest
* level, and 1 uF returns it to ground through an ammeter for the short-circuit current.

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/phases.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include rf_source.spice
.include code_source.spice

.param vdd=1.2
.param period=20n clock_delay=2n

* ----------------------------------------------------------------------------------------------------
* Supply, bias, clock and code
* ----------------------------------------------------------------------------------------------------

vdd        vdd      0        {vdd}
iref       vdd      iref     20u
xbias      iref vxt vyr vbp vcmp vdd 0                               bias
vclock     clock_source 0    pulse(0 {vdd} {clock_delay} 50p 50p {period/2 - 50p} {period})
rclock     clock_source clk  50
xcode0     code0    code0_n  vdd 0    sg13g2_inv_1
xcode1     code1    code1_n  vdd 0    sg13g2_inv_1
xcode2     code2    code2_n  vdd 0    sg13g2_inv_1

* ----------------------------------------------------------------------------------------------------
* Template generator, loaded as in the channel
* ----------------------------------------------------------------------------------------------------

xtgen      clk code0 code1 code2 vxt tp tn tap0 tap1 tap2 tap3 vdd 0      tgen
xphases    clk tap0 tap1 tap2 tap3 azl azbl azcl azcbl rstl rstbl stbl stbbl vdd 0  phases
cw_tp      tp       0        8f   $ wire load as in the channel
cw_tn      tn       0        8f   $ wire load as in the channel

* ----------------------------------------------------------------------------------------------------
* Phases held: az, azc and rst closed
* ----------------------------------------------------------------------------------------------------

vaz        az       0        {vdd}
vazb       azb      0        0
vazc       azc      0        {vdd}
vazcb      azcb     0        0
vrst       rst      0        {vdd}
vrstb      rstb     0        0

* ----------------------------------------------------------------------------------------------------
* RF port, core, current sense and comparator load
* ----------------------------------------------------------------------------------------------------

rrf        rf_source rf      50
xcore      rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd 0  core
chda       xcore.ia sa       1u
vsa        sa       0        0
chdb       xcore.ib sb       1u
vsb        sb       0        0
vstb       stb      0        0
xcomp      outp outn stb dout doutb vdd 0  comp

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(clk) i(vsa) i(vsb) v(xcore.xmult.s1) v(xcore.xmult.s2)

* The transient and the table are added by dolir.model_bench, which knows the times.
.end
