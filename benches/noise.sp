noise: input-referred noise of the core at the template peak, .noise estimate
* ----------------------------------------------------------------------------------------------------
* noise.sp: output noise over the gain from the RF port
* ----------------------------------------------------------------------------------------------------
* az is held closed, so each integration node sits at its own rest level, and 1 uF returns it to
* ground through a noiseless sense resistor. The circuit is clocked, so this is an estimate. The
* 1 uF holds are put in only after the template run, whose first step they stall.

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/phases.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd    = 1.2
.param xpk    = 0.1
.param hold   = 1p

* ----------------------------------------------------------------------------------------------------
* Supply, bias and template generator
* ----------------------------------------------------------------------------------------------------
vdd      vdd     0       {vdd}
iref     vdd     iref    20u
xbias    iref vxt vyr vbp vcmp vdd 0                                   bias

* The template peak of this corner comes from a short run of tgen, loaded by the template inputs
* of a second multiplier and its taps by the phases gates, at code 0.
vclock   clock_source 0  pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
rclock   clock_source clk 50
xtgen    clk 0 0 0 vxt tpg tng tap0 tap1 tap2 tap3 vdd 0               tgen
xphases  clk tap0 tap1 tap2 tap3 azl azbl rstl rstbl stbl stbbl vdd 0  phases
xload    rfl tpg tng vxt vyr vdd vdd vdd 0                             mult
rrfl     rfl     0       50

* ----------------------------------------------------------------------------------------------------
* Phases held: az and rst closed
* ----------------------------------------------------------------------------------------------------
vaz    az     0     {vdd}
vazb   azb    0     0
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
* Core, comparator load and current sense
* ----------------------------------------------------------------------------------------------------
xcore  rf tp tn vxt vyr vbp vcmp az azb rst rstb outp outn vdd 0  core
vstb   stb    0     0
xcomp  outp outn stb dout doutb vdd 0  comp
xdoutl doutl dout vdd 0 sg13g2_inv_1
.ic v(dout)=0 v(doutb)={vdd}
chda   xcore.ia  sa  {hold}
rsa    sa     0     10  noisy=0
chdb   xcore.ib  sb  {hold}
rsb    sb     0     10  noisy=0


.control
set num_threads=1

* template peak of this corner
tran 5p 6n 0 5p
let template = v(tpg) - v(tng)
meas tran peak_high max template from=2n to=6n
meas tran peak_low min template from=2n to=6n
let template_peak_mv = (abs(peak_high) + abs(peak_low) + abs(abs(peak_high) - abs(peak_low))) / 2 * 1e3
let half_peak = template_peak_mv / 2e3
echo "template_peak_mv = $&template_peak_mv"
alterparam xpk = $&half_peak
alterparam hold = 1u
reset

set wr_singlescale
noise v(sa,sb) vrf lin 37 1e9 10e9
setplot noise1
wrdata noise.txt onoise_spectrum
ac lin 37 1e9 10e9
wrdata gain.txt mag(v(sa)-v(sb))/mag(v(rf))
.endc
.end
