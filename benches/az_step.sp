az_step: settling of the integrator's auto-zero loop after a 20 mV step
* ----------------------------------------------------------------------------------------------------
* az_step.sp: differential step on the integration nodes as az closes
* ----------------------------------------------------------------------------------------------------
* The window of the bit at 20 ns opens as usual with the RF quiet. A differential step is put on the
* integration nodes through 25 fF just before az closes at 21.9 ns, and the residue is taken 5 ns later.
* The step's response is the difference from a run without it, because the coarse loop, closed from
* 21.9 ns on, settles to a rest difference of its own, not to the one that the fine loop left.

.include ../cells/bias.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd    = 1.2
.param step_v = 0

* ----------------------------------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------------------------------
vdd      vdd     0       {vdd}
iref     vdd     iref    20u
xbias    iref vxt vyr vbp vcmp vdd 0                                   bias

* ----------------------------------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------------------------------
vaz    azs    0     pulse({vdd} 0 20n  40p 40p 1.86n 20n)
raz    azs    az    50
vazb   azbs   0     pulse(0 {vdd} 20n  40p 40p 1.86n 20n)
razb   azbs   azb   50
vazc   azcs   0     pulse({vdd} 0 10n  40p 40p 11.9n 20n)
razc   azcs   azc   50
vazcb  azcbs  0     pulse(0 {vdd} 10n  40p 40p 11.9n 20n)
razcb  azcbs  azcb  50
vrst   rsts   0     pulse({vdd} 0 20.4n 40p 40p 1.46n 20n)
rrst   rsts   rst   50
vrstb  rstbs  0     pulse(0 {vdd} 20.4n 40p 40p 1.46n 20n)
rrstb  rstbs  rstb  50

* ----------------------------------------------------------------------------------------------------
* Template at rest, RF quiet, step
* ----------------------------------------------------------------------------------------------------
rtp    vxt    tp    200
rtn    vxt    tn    200
rrf    rf     0     50
vstp   stps   0     pwl(0 0 21.8n 0 21.84n {step_v})
vstn   stns   0     pwl(0 0 21.8n 0 21.84n {-step_v})
xcinp  stps   xcore.ia    cap_cmim  w=4u l=4u
xcinn  stns   xcore.ib    cap_cmim  w=4u l=4u

* ----------------------------------------------------------------------------------------------------
* Core and comparator load
* ----------------------------------------------------------------------------------------------------
xcore  rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd 0  core
vstb   stb    0     0
xcomp  outp outn stb dout doutb vdd 0  comp
xdoutl doutl dout vdd 0 sg13g2_inv_1
.ic v(dout)=0 v(doutb)={vdd}

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(xcore.ia) v(xcore.ib)

.control
set num_threads=1

* without the step
tran 2p 27n 0 5p
linearize v(xcore.ia) v(xcore.ib)
let quiet = v(xcore.ia) - v(xcore.ib)
set quiet_plot = "$curplot"

* with the step
alterparam step_v = 0.02
reset
tran 2p 27n 0 5p
linearize v(xcore.ia) v(xcore.ib)
let vd = v(xcore.ia) - v(xcore.ib) - {$quiet_plot}.quiet
meas tran stepd  find vd at=21.89n
meas tran endd   find vd at=26.9n
meas tran vmin   min vd from=21.9n to=26.9n
let step_mv       = stepd * 1000
let residue_pct   = abs(endd) / abs(stepd) * 100
let overshoot_pct = -vmin / abs(stepd) * 100
echo "step_mv = $&step_mv"
echo "residue_pct = $&residue_pct"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
