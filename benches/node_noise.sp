node_noise: current noise density at the integration nodes, template at rest, az and rst open
* ----------------------------------------------------------------------------------------------------
* node_noise.sp: integration-node noise and switch resistance for bit_noise
* ----------------------------------------------------------------------------------------------------
* A step of the bit_noise bench. The core sits as in the window: template at rest, az and rst open,
* so the held dynamic gates add only their channel noise. Before that, with the switches closed, a
* 1 A AC current into each switch's far node reads its on-resistance at 1 MHz, where the memory and
* series capacitors are far above it.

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
.param probe  = 0

.include core_at_peak.inc

* ----------------------------------------------------------------------------------------------------
* Current sense and switch probes
* ----------------------------------------------------------------------------------------------------
chda   xcore.ia  sa  {hold}
rsa    sa     0     10  noisy=0
chdb   xcore.ib  sb  {hold}
rsb    sb     0     10  noisy=0
iga    0      xcore.xinteg.ga  dc 0 ac {probe}
ifa    0      xcore.xinteg.fa  dc 0 ac {probe}
iout   0      outn             dc 0 ac {probe}
ika    0      xcore.xinteg.ka  dc 0 ac {probe}

.control
set num_threads=1
alterparam xpk = 0
alterparam hold = 1u
alterparam probe = 1
reset

* switch on-resistance
ac lin 1 1e6 1e6
let coarse_switch_gds = 1 / mag(v(xcore.xinteg.ga) - v(xcore.ia))
let fine_switch_gds = 1 / mag(v(xcore.xinteg.fa) - v(xcore.ia))
let reset_switch_gds = 1 / mag(v(outn) - v(vcmp))
let pair_switch_gds = 1 / mag(v(xcore.xinteg.ka) - v(xcore.xinteg.km))
echo "coarse_switch_gds = $&coarse_switch_gds"
echo "fine_switch_gds = $&fine_switch_gds"
echo "reset_switch_gds = $&reset_switch_gds"
echo "pair_switch_gds = $&pair_switch_gds"

* node noise with the switches open
alterparam probe = 0
reset
let supply = @vdd[dc]
alter vaz dc = 0
alter vazb dc = $&supply
alter vazc dc = 0
alter vazcb dc = $&supply
alter vrst dc = 0
alter vrstb dc = $&supply
set wr_singlescale
noise v(sa,sb) vrf dec 20 1e7 1e10
setplot noise1
let density = onoise_spectrum / 10
wrdata node_density.txt density
.endc
.end
