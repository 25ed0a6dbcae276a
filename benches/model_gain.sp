model_gain: multiplier transconductance against a held template, and its pole
* ----------------------------------------------------------------------------------------------------
* model_gain.sp: core with the template held, RF to differential current
* ----------------------------------------------------------------------------------------------------
* Run by python3 -m dolir.model_bench, which sweeps the held template and adds the analyses. az and
* rst are held closed, so each integration node sits at its own rest level, and 1 uF returns it to
* ground through an ammeter for the short-circuit current.

.include ../cells/bias.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param xt  = 0.1

* ----------------------------------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------------------------------

vdd    vdd    0     {vdd}
iref   vdd    iref  20u
xbias  iref vxt vyr vbp vcmp vdd 0                                   bias

* ----------------------------------------------------------------------------------------------------
* Phases held: az, azc and rst closed
* ----------------------------------------------------------------------------------------------------

vaz    az     0     {vdd}
vazb   azb    0     0
vazc   azc    0     {vdd}
vazcb  azcb   0     0
vrst   rst    0     {vdd}
vrstb  rstb   0     0

* ----------------------------------------------------------------------------------------------------
* Template held at +/- xt about its DC level through tgen's output resistance, RF through 50 ohm
* ----------------------------------------------------------------------------------------------------

vtp    tps    vxt   {xt}
rtp    tps    tp    200
vtn    tns    vxt   {-xt}
rtn    tns    tn    200
vrf    rfs    0     dc 0 ac 1
rrf    rfs    rf    50

* ----------------------------------------------------------------------------------------------------
* Core, current sense and comparator load
* ----------------------------------------------------------------------------------------------------

xcore  rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd 0  core
chda   xcore.ia  sa  1u
vsa    sa     0     0
chdb   xcore.ib  sb  1u
vsb    sb     0     0
vstb   stb    0     0
xcomp  outp outn stb dout doutb vdd 0  comp
xdoutl doutl dout vdd 0 sg13g2_inv_1
.ic v(dout)=0 v(doutb)={vdd}

* The sweep and the analyses are added by dolir.model_bench.
.end
