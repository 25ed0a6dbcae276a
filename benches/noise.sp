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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd    = 1.2
.param xpk    = 0.1
.param hold   = 1p

.include core_at_peak.inc

* ----------------------------------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------------------------------
chda   xcore.ia  sa  {hold}
rsa    sa     0     10  noisy=0
chdb   xcore.ib  sb  {hold}
rsb    sb     0     10  noisy=0


.control
set num_threads=1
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
