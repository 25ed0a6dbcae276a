template monocycle of tgen at one delay code
* ----------------------------------------------------------------------------------------------------
* template.sp: tgen template shape, centre and tap delays
* ----------------------------------------------------------------------------------------------------

.param vdd  = 1.2
.param code = 0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------------------------------
* tgen has its own supply source so that its current is measured alone
vdd       vdd    0      {vdd}
vdl       vdl    0      {vdd}

* ----------------------------------------------------------------------------------------------------
* clock and code
* ----------------------------------------------------------------------------------------------------
vclk      clks   0      pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
rclk      clks   clk    50

* code bits come from the logic through kit inverters
vc0       cb0    0      {vdd*(1-bit0)}
vc1       cb1    0      {vdd*(1-bit1)}
vc2       cb2    0      {vdd*(1-bit2)}
xci0      code0  cb0    vdl    0      sg13g2_inv_1
xci1      code1  cb1    vdl    0      sg13g2_inv_1
xci2      code2  cb2    vdl    0      sg13g2_inv_1

* ----------------------------------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------------------------------
iref      vdl    iref   20u
xbias     iref   vxt    vyr    vbp    vcmp   vdl    0      bias

* ----------------------------------------------------------------------------------------------------
* generator and loads
* ----------------------------------------------------------------------------------------------------
xtgen     clk    code0  code1  code2  vxt    tp     tn     tap0   tap1   tap2   tap3   vdd    0      tgen

* the core's template inputs, RF quiet, az and rst closed, all on the supply of the loads
xload     rfq    tp     tn     vxt    vyr    vbp    vcmp   vdl    0      vdl    0      vdl    0      outq   outqb  vdl    0      core
rrfq      rfq    0      50

* each tap drives one gate input of the phases logic
xl0       l0     tap0   vdl    vdl    0      sg13g2_nand2_1
xl1       l1     tap1   vdl    vdl    0      sg13g2_nand2_1
xl2       l2     tap2   vdl    vdl    0      sg13g2_nand2_1
xl3       l3     tap3   vdl    vdl    0      sg13g2_nand2_1

* ----------------------------------------------------------------------------------------------------
* time step: 2 ps around the measured second edge, coarse before it
* ----------------------------------------------------------------------------------------------------
.param period=20n fine_start=20.9n fine_span=4.1n fine_rate=20g
.include stepping.inc

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(clk) v(tp) v(tn) v(xload.xmult.s1) v(xload.xmult.s2) v(tap0) v(tap1) v(tap2) v(tap3) v(vdd) i(vdd)

.control
set num_threads=1
tran 1p 25n 0 50p

* clock edge and taps, at the second edge: the first edge after the operating point comes about
* 28 ps late, and the steady state is reached from the second on
let half = 0.5*v(vdd)[0]
meas tran tclk when v(clk)=$&half rise=2
meas tran t0 when v(tap0)=$&half rise=2
meas tran t1 when v(tap1)=$&half rise=2
meas tran t2 when v(tap2)=$&half rise=2
meas tran t3 when v(tap3)=$&half rise=2
let tap_delay0 = t0 - tclk
let tap_delay1 = t1 - tclk
let tap_delay2 = t2 - tclk
let tap_delay3 = t3 - tclk
echo "tap_delay0 = $&tap_delay0"
echo "tap_delay1 = $&tap_delay1"
echo "tap_delay2 = $&tap_delay2"
echo "tap_delay3 = $&tap_delay3"

* template centre, the zero crossing after the first lobe
let tpn = v(tp)-v(tn)
meas tran lobe max tpn from=21n to=25n
let half_lobe = 0.5*lobe
meas tran tlobe when tpn=$&half_lobe rise=1 td=21n
meas tran tzero when tpn=0 fall=1 td=$&tlobe
let t_centre = tzero - tclk
echo "t_centre = $&t_centre"

* supply over one clock period
meas tran iavg avg i(vdd) from=0.9n to=20.9n
let power_uw = -1e6*iavg*v(vdd)[0]
echo "power_uw = $&power_uw"

* one template pulse, 1 ps grid, +/- 0.5 ns around the centre, at tp - tn and at the drains of
* the RF triodes, where it meets the received pulse
let first = floor((tzero - 0.5n)/1p)
let last = first + 1000
set first = $&first
set last = $&last
let drain = v(xload.xmult.s1) - v(xload.xmult.s2)
linearize tpn drain
let tw = time[$first,$last]
let vw = tpn[$first,$last]
let dw = drain[$first,$last]
setscale tw
set wr_singlescale
set wr_vecnames
wrdata template.txt vw
wrdata drain.txt dw
.endc

.end
