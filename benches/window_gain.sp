window_gain: growth of a differential step on the integration nodes over the window, az open
* ----------------------------------------------------------------------------------------------------
* window_gain.sp: node step at the window's opening, read at the strobe
* ----------------------------------------------------------------------------------------------------
* The channel runs at rx_code with the RF quiet. A first run times the opening of rst and the rise of
* stb in the second bit. The second run puts a differential step on ia and ib through 25 fF just
* after rst opens, and the step's share of ia - ib at the strobe, over its share just after it, is the
* gain of the window, which the cross-coupled pair lifts above the leak.

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/phases.spice
.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/comp.spice
.include ../cells/core.spice
.include ../cells/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 rx_code=5
.param step_v=0 step_time=30n
.param period=20n clock_delay=2n
.param code_bit0={vdd * (1 - (rx_code - 2 * floor(rx_code / 2)))}
.param code_bit1={vdd * (1 - (floor(rx_code / 2) - 2 * floor(rx_code / 4)))}
.param code_bit2={vdd * (1 - floor(rx_code / 4))}

* ----------------------------------------------------------------------------------------------------
* Supply, reference current, clock and code
* ----------------------------------------------------------------------------------------------------

vdd        vdd      0        {vdd}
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
* Channel and step
* ----------------------------------------------------------------------------------------------------

xchannel   rf clk iref code0 code1 code2 dout doutb vdd 0    channel
xdoutinv   dout_n   dout     vdd 0    sg13g2_inv_1
vstp       stps     0        pwl(0 0 {step_time} 0 {step_time + 20p} {step_v})
vstn       stns     0        pwl(0 0 {step_time} 0 {step_time + 20p} {-step_v})
xcinp      stps     xchannel.xcore.ia    cap_cmim  w=4u l=4u
xcinn      stns     xchannel.xcore.ib    cap_cmim  w=4u l=4u

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(xchannel.rst) v(xchannel.stb) v(xchannel.xcore.ia) v(xchannel.xcore.ib)

.control
set num_threads=1

* window of the second bit
tran 5p 26n 0 5p
let half = @vdd[dc] / 2
meas tran opening when v(xchannel.rst)=$&half fall=1 td=22n
meas tran strobe when v(xchannel.stb)=$&half rise=1 td=22n
let nodes = v(xchannel.xcore.ia) - v(xchannel.xcore.ib)
let early = opening + 100p
let window_ns = (strobe - opening) * 1e9
set window_ns = "$&window_ns"
let late = strobe - 10p
meas tran quiet_early find nodes at=$&early
meas tran quiet_late find nodes at=$&late
set early = "$&early"
set late = "$&late"
set quiet_early = "$&quiet_early"
set quiet_late = "$&quiet_late"

* step just after rst opens
let start = opening + 20p
alterparam step_time = $&start
alterparam step_v = 0.02
reset
tran 5p 26n 0 5p
let nodes = v(xchannel.xcore.ia) - v(xchannel.xcore.ib)
meas tran step_early find nodes at=$early
meas tran step_late find nodes at=$late
let step_mv = (step_early - $quiet_early) * 1e3
let window_gain = (step_late - $quiet_late) / (step_early - $quiet_early)
echo "step_mv = $&step_mv"
echo "window_ns = $window_ns"
echo "window_gain = $&window_gain"
.endc
.end
