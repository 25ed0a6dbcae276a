power_blocks: supply current of each block of the channel, RF quiet
* ----------------------------------------------------------------------------------------------------
* power_blocks.sp: channel blocks on separate supply sources
* ----------------------------------------------------------------------------------------------------
* A design run for the datasheet, not a sign-off bench: the blocks of channel.spice are placed one by
* one, each on its own 0 V source from vdd, with the channel's wire loads. Current is averaged over two
* bits after a warm-up bit, with the RF port quiet.

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/phases.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 rx_code=5
.param period=20n clock_delay=2n
.param code_bit0={vdd * (1 - (rx_code - 2 * floor(rx_code / 2)))}
.param code_bit1={vdd * (1 - (floor(rx_code / 2) - 2 * floor(rx_code / 4)))}
.param code_bit2={vdd * (1 - floor(rx_code / 4))}

* ----------------------------------------------------------------------------------------------------
* Supply, one ammeter per block, reference current, clock and code
* ----------------------------------------------------------------------------------------------------

vdd        vdd      0        {vdd}
vbias      vdd      vdd_bias   0
vtgen      vdd      vdd_tgen   0
vphases    vdd      vdd_phases 0
vcore      vdd      vdd_core   0
vcomp      vdd      vdd_comp   0
iref       vdd      iref     20u
vclock     clock_source 0    pulse(0 {vdd} {clock_delay} 50p 50p {period/2 - 50p} {period})
rclock     clock_source clk  50
vcode0     code0_n  0        {code_bit0}
vcode1     code1_n  0        {code_bit1}
vcode2     code2_n  0        {code_bit2}
xcode0     code0    code0_n  vdd 0    sg13g2_inv_1
xcode1     code1    code1_n  vdd 0    sg13g2_inv_1
xcode2     code2    code2_n  vdd 0    sg13g2_inv_1
rrf        rf       0        50

* ----------------------------------------------------------------------------------------------------
* Blocks as in channel.spice
* ----------------------------------------------------------------------------------------------------

xbias    iref vxt vyr vbp vcmp vdd_bias 0                                             bias
xtgen    clk code0 code1 code2 vxt tp tn tap0 tap1 tap2 tap3 vdd_tgen 0              tgen
xphases  clk tap0 tap1 tap2 tap3 az azb azc azcb rst rstb stb stbb vdd_phases 0      phases
xcore    rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd_core 0    core
xcomp    outp outn stb dout doutb vdd_comp 0                                         comp
xdoutinv dout_n   dout     vdd 0    sg13g2_inv_1
cw_tp    tp   0  8f   $ estimated wire load, as in the channel
cw_tn    tn   0  8f   $ estimated wire load, as in the channel
cw_outp  outp 0  3f   $ estimated wire load, as in the channel
cw_outn  outn 0  3f   $ estimated wire load, as in the channel
cw_stb   stb  0  4f   $ estimated wire load, as in the channel

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20p 62n 0 50p
* two bits after the warm-up bit: clock_delay + period to clock_delay + 3 periods
let start = 22n
let stop = 62n
meas tran bias_current avg i(vbias) from=$&start to=$&stop
meas tran tgen_current avg i(vtgen) from=$&start to=$&stop
meas tran phases_current avg i(vphases) from=$&start to=$&stop
meas tran core_current avg i(vcore) from=$&start to=$&stop
meas tran comp_current avg i(vcomp) from=$&start to=$&stop
meas tran total_current avg i(vdd) from=$&start to=$&stop
let bias_uw = bias_current * v(vdd)[0] * 1e6
let tgen_uw = tgen_current * v(vdd)[0] * 1e6
let phases_uw = phases_current * v(vdd)[0] * 1e6
let core_uw = core_current * v(vdd)[0] * 1e6
let comp_uw = comp_current * v(vdd)[0] * 1e6
let reference_uw = 20e-6 * v(vdd)[0] * 1e6
let total_uw = -total_current * v(vdd)[0] * 1e6
echo "bias_uw = $&bias_uw"
echo "tgen_uw = $&tgen_uw"
echo "phases_uw = $&phases_uw"
echo "core_uw = $&core_uw"
echo "comp_uw = $&comp_uw"
echo "reference_uw = $&reference_uw"
echo "total_uw = $&total_uw"
.endc
.end
