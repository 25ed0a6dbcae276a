* ----------------------------------------------------------------------------------------------------
* core_at_peak.inc: core held at the template peak of its corner
* ----------------------------------------------------------------------------------------------------
* Shared by mult_ac and noise. az is held closed, so each integration node sits at its own rest level.
* xpk is set from a short run of tgen, loaded by the template inputs of a second core
* and its taps by the phases gates, at code 0, and returns ia and ib to ground through its own sense.

* ----------------------------------------------------------------------------------------------------
* Supply, bias and template generator
* ----------------------------------------------------------------------------------------------------
vdd      vdd     0       {vdd}
iref     vdd     iref    20u
xbias    iref vxt vyr vbp vcmp vdd 0                                   bias

vclock   clock_source 0  pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
rclock   clock_source clk 50
xtgen    clk 0 0 0 vxt tpg tng tap0 tap1 tap2 tap3 vdd 0               tgen
xphases  clk tap0 tap1 tap2 tap3 azl azbl azcl azcbl rstl rstbl stbl stbbl vdd 0  phases
xload    rfl tpg tng vxt vyr vbp vcmp vdd 0 vdd 0 vdd 0 outl outlb vdd 0  core
rrfl     rfl     0       50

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
* Template at its peak, RF through 50 ohm
* ----------------------------------------------------------------------------------------------------
vtp    tps    vxt   {xpk}
rtp    tps    tp    200
vtn    tns    vxt   {-xpk}
rtn    tns    tn    200
vrf    rfs    0     dc 0 ac 1
rrf    rfs    rf    50

* ----------------------------------------------------------------------------------------------------
* Core and comparator load
* ----------------------------------------------------------------------------------------------------
xcore  rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd 0  core
vstb   stb    0     0
xcomp  outp outn stb dout doutb vdd 0  comp
xdoutl doutl dout vdd 0 sg13g2_inv_1
.ic v(dout)=0 v(doutb)={vdd}

* ----------------------------------------------------------------------------------------------------
* Template peak of this corner
* ----------------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 6n 0 5p
let template = v(tpg) - v(tng)
meas tran peak_high max template from=2n to=6n
meas tran peak_low min template from=2n to=6n
let template_peak_mv = (abs(peak_high) + abs(peak_low) + abs(abs(peak_high) - abs(peak_low))) / 2 * 1e3
let half_peak = template_peak_mv / 2e3
echo "template_peak_mv = $&template_peak_mv"
alterparam xpk = $&half_peak
reset
.endc
