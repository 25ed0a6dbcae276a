mult_ac: multiplier transconductance and bandwidth at the template peak
* ----------------------------------------------------------------------------------------------------
* mult_ac.sp: RF port to differential output current
* ----------------------------------------------------------------------------------------------------
* az is held closed, so each integration node sits at its own rest level, and 1 uF returns it to
* ground through an ammeter for the short-circuit current.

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

.include core_at_peak.inc

* ----------------------------------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------------------------------
chda   xcore.ia  sa  1u
vsa    sa     0     0
chdb   xcore.ib  sb  1u
vsb    sb     0     0

.control
set num_threads=1
ac dec 40 1e7 1e11
let gd    = mag(i(vsa)-i(vsb))/mag(v(rf))
meas ac glow find gd at=2e8
let g_ms  = glow*1000
let gcut  = glow/sqrt(2)
meas ac fcut when gd=gcut fall=last
let bw_ghz = fcut/1e9
echo "g_ms = $&g_ms"
echo "bw_ghz = $&bw_ghz"
.endc
.end
