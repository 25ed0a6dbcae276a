comp_decision: StrongARM comparator decision against the channel's reset, kickback and power
* ----------------------------------------------------------------------------------------------------
* comp_decision.sp: comparator decision time, kickback and power
* ----------------------------------------------------------------------------------------------------
* The strobe and the reset switches are driven by the channel's own tgen and phases at rx_code, so the
* reset closes as late after the strobe as it does in the channel at the corner. A first run times the
* window of the second bit, and the steps are then placed just after each window opens.

.include ../cells/bias.spice
.include ../cells/tgen.spice
.include ../cells/phases.spice
.include ../cells/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd     = 1.2
.param rx_code = 5
.param vin_mv  = 1
.param vofs_mv = 0
.param vbase   = 0.45
.param vstep   = {vin_mv*0.5e-3}
.param vshift  = {vofs_mv*0.5e-3}
.param period  = 20n
.param clock_delay = 2n
.param step_delay  = 1n
.param hold_delay  = 9n
.param code_bit0 = {vdd * (1 - (rx_code - 2 * floor(rx_code / 2)))}
.param code_bit1 = {vdd * (1 - (floor(rx_code / 2) - 2 * floor(rx_code / 4)))}
.param code_bit2 = {vdd * (1 - floor(rx_code / 4))}

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------------------------------
* Supplies, reference current and common mode
* ----------------------------------------------------------------------------------------------------
vsup      vdd      0        {vdd}
vsupc     vddc     0        {vdd}
iref      vdd      iref     20u
vcm       vcm_src  0        {vdd-0.35}
rcm       vcm_src  vcmp     1k              $ estimated bias output
ccm       vcmp     0        2p              $ estimated bias decoupling

* ----------------------------------------------------------------------------------------------------
* Clock, code and the channel's phases
* ----------------------------------------------------------------------------------------------------
vclock    clock_source 0    pulse(0 {vdd} {clock_delay} 50p 50p {period/2 - 50p} {period})
rclock    clock_source clk  50
vcode0    code0_n  0        {code_bit0}
vcode1    code1_n  0        {code_bit1}
vcode2    code2_n  0        {code_bit2}
xcode0    code0    code0_n  vdd  0  sg13g2_inv_1
xcode1    code1    code1_n  vdd  0  sg13g2_inv_1
xcode2    code2    code2_n  vdd  0  sg13g2_inv_1

xbias     iref vxt vyr vbp vcmp_bias vdd 0                                   bias
xtgen     clk code0 code1 code2 vxt tp tn tap0 tap1 tap2 tap3 vdd 0          tgen
xphases   clk tap0 tap1 tap2 tap3 az azb azc azcb rst rstb stb stbb vdd 0    phases
cw_stb    stb      0        4f              $ estimated wire load, phases to comp, as in the channel

* Gate loads of the integrator's switches on the phases, as in integ.spice
xlaz1     0        az       0     0  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlaz2     0        az       0     0  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlazb1    0        azb      0     0  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlazb2    0        azb      0     0  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlazc1    0        azc      0     0  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlazc2    0        azc      0     0  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlazcb1   0        azcb     0     0  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlazcb2   0        azcb     0     0  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ----------------------------------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------------------------------
* Bits 0 to 4 carry -, +, -, +, - vin_mv, bit 5 none. Each step comes step_delay after its clock edge,
* just after rst opens, and is held until the reset switches have closed again. vofs_mv is added to
* every step; a shift of the rest level would not reach the comparator through the series MIMs.
.param ton0 = {clock_delay + step_delay}
.param toff0 = {clock_delay + hold_delay}
vsp       sp       0        pwl(0 {vbase}
+ {ton0}            {vbase} {ton0+0.1n}            {vbase+vshift-vstep} {toff0}            {vbase+vshift-vstep} {toff0+0.1n}            {vbase}
+ {ton0+period}     {vbase} {ton0+period+0.1n}     {vbase+vshift+vstep} {toff0+period}     {vbase+vshift+vstep} {toff0+period+0.1n}     {vbase}
+ {ton0+2*period}   {vbase} {ton0+2*period+0.1n}   {vbase+vshift-vstep} {toff0+2*period}   {vbase+vshift-vstep} {toff0+2*period+0.1n}   {vbase}
+ {ton0+3*period}   {vbase} {ton0+3*period+0.1n}   {vbase+vshift+vstep} {toff0+3*period}   {vbase+vshift+vstep} {toff0+3*period+0.1n}   {vbase}
+ {ton0+4*period}   {vbase} {ton0+4*period+0.1n}   {vbase+vshift-vstep} {toff0+4*period}   {vbase+vshift-vstep} {toff0+4*period+0.1n}   {vbase})
vsn       sn       0        pwl(0 {vbase}
+ {ton0}            {vbase} {ton0+0.1n}            {vbase-vshift+vstep} {toff0}            {vbase-vshift+vstep} {toff0+0.1n}            {vbase}
+ {ton0+period}     {vbase} {ton0+period+0.1n}     {vbase-vshift-vstep} {toff0+period}     {vbase-vshift-vstep} {toff0+period+0.1n}     {vbase}
+ {ton0+2*period}   {vbase} {ton0+2*period+0.1n}   {vbase-vshift+vstep} {toff0+2*period}   {vbase-vshift+vstep} {toff0+2*period+0.1n}   {vbase}
+ {ton0+3*period}   {vbase} {ton0+3*period+0.1n}   {vbase-vshift-vstep} {toff0+3*period}   {vbase-vshift-vstep} {toff0+3*period+0.1n}   {vbase}
+ {ton0+4*period}   {vbase} {ton0+4*period+0.1n}   {vbase-vshift+vstep} {toff0+4*period}   {vbase-vshift+vstep} {toff0+4*period+0.1n}   {vbase})
rsp       sp       ip       50
rsn       sn       in       50

xcp       ip       outp     cap_cmim w=10u l=10u
xcn       in       outn     cap_cmim w=10u l=10u
xswp      outp     rstb     vcmp  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswn      outn     rstb     vcmp  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------------------------------
xdut      outp     outn     stb  dout  doutb  vddc  0  comp
xloadp    dload    dout     vdd  0  sg13g2_inv_1
xloadn    dloadb   doutb    vdd  0  sg13g2_inv_1

.save v(stb) v(rst) v(rstb) v(az) v(azc) v(dout) v(doutb) v(outp) v(outn) v(vdd) i(vsupc)
+ v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln) v(xdut.tail)

.control
set num_threads=1

* ----------------------------------------------------------------------------------------------------
* Window of the second bit
* ----------------------------------------------------------------------------------------------------
* Its clock edge is at clock_delay + period, 22 ns.
tran 5p 27n 0 5p
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran opening when v(rst)=$&half fall=1 td=22n
let step_at = opening - 22n + 80p
alterparam step_delay = $&step_at
reset

* ----------------------------------------------------------------------------------------------------
* Six bits
* ----------------------------------------------------------------------------------------------------
tran 2p 112n 0 10p
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran ts1 when v(stb)=$&half rise=2
meas tran ts2 when v(stb)=$&half rise=3
meas tran ts3 when v(stb)=$&half rise=4
meas tran ts4 when v(stb)=$&half rise=5
meas tran ts5 when v(stb)=$&half rise=6

* phase edges of the second bit
let search = ts1-4n
meas tran open1 when v(rst)=$&half fall=1 td=$&search
meas tran rclose1 when v(rstb)=$&half fall=1 td=$&ts1
meas tran aclose1 when v(az)=$&half rise=1 td=$&ts1
meas tran cclose1 when v(azc)=$&half rise=1 td=$&ts1
let window_ns = (ts1-open1)*1e9
let reset_ns = (rclose1-ts1)*1e9
let az_ns = (aclose1-ts1)*1e9
let azc_ns = (cclose1-ts1)*1e9
let first_reset = min(reset_ns, min(az_ns, azc_ns))

* decision times
* A wrong decision never brings dout to the expected level, so the ramp ends the search 4 ns after the
* strobe and keeps every measure defined.
let settle = 4n
let late1 = supply*(time-ts1)/(2*settle)
let late2 = supply*(time-ts2)/(2*settle)
let late3 = supply*(time-ts3)/(2*settle)
let late4 = supply*(time-ts4)/(2*settle)
let good1 = v(dout)*(time gt ts1)
let good2 = (supply-v(dout))*(time gt ts2)
let good3 = v(dout)*(time gt ts3)
let good4 = (supply-v(dout))*(time gt ts4)
let seen1 = (good1+late1+abs(good1-late1))/2
let seen2 = (good2+late2+abs(good2-late2))/2
let seen3 = (good3+late3+abs(good3-late3))/2
let seen4 = (good4+late4+abs(good4-late4))/2
meas tran td1 when seen1=$&half rise=1 from=$&ts1
meas tran td2 when seen2=$&half rise=1 from=$&ts2
meas tran td3 when seen3=$&half rise=1 from=$&ts3
meas tran td4 when seen4=$&half rise=1 from=$&ts4
let worst = max(max(td1-ts1, td2-ts2), max(td3-ts3, td4-ts4))
let decision_ns = worst*1e9

* margin to the first of az, azc and rst to close, any of which moves the inputs in the channel
let margin_ns = first_reset - decision_ns

* decisions, read once the reset switches have closed again
let after = 6n
let at1 = ts1+after
let at2 = ts2+after
let at3 = ts3+after
let at4 = ts4+after
meas tran q1 find v(dout) at=$&at1
meas tran q2 find v(dout) at=$&at2
meas tran q3 find v(dout) at=$&at3
meas tran q4 find v(dout) at=$&at4
let correct = (q1 gt half)+(q2 lt half)+(q3 gt half)+(q4 lt half)
let ones = (q1 gt half)+(q2 gt half)+(q3 gt half)+(q4 gt half)

* kickback on the floating inputs, from the strobe until the reset closes
let vd = v(outp)-v(outn)
let kick_end = ts5+reset_ns*1e-9
meas tran vd0 find vd at=$&ts5
meas tran vdmax max vd from=$&ts5 to=$&kick_end
meas tran vdmin min vd from=$&ts5 to=$&kick_end
let kick_mv = 1e3*max(vdmax-vd0, vd0-vdmin)
meas tran vcm0 find v(outp) at=$&ts5
meas tran vcmin min v(outp) from=$&ts5 to=$&kick_end
let kick_cm_mv = 1e3*(vcm0-vcmin)

* input at the strobe
let before = ts1-10p
meas tran vin1 find vd at=$&before
let vin_at_stb_mv = 1e3*vin1

* discharge and latch nodes above the supply
let pair_end = ts5+2n
let vds_p = v(xdut.dp)-v(xdut.tail)
let vds_n = v(xdut.dn)-v(xdut.tail)
meas tran dp_peak max v(xdut.dp) from=$&ts1 to=$&pair_end
meas tran dn_peak max v(xdut.dn) from=$&ts1 to=$&pair_end
meas tran lp_peak max v(xdut.lp) from=$&ts1 to=$&pair_end
meas tran ln_peak max v(xdut.ln) from=$&ts1 to=$&pair_end
meas tran vds_p_max max vds_p from=$&ts1 to=$&pair_end
meas tran vds_n_max max vds_n from=$&ts1 to=$&pair_end
let dpdn_over_mv = 1e3*(max(dp_peak, dn_peak)-supply)
let lpln_over_mv = 1e3*(max(lp_peak, ln_peak)-supply)
let pair_vds_v = max(vds_p_max, vds_n_max)

* power over bits 1 to 4
let pstart = ts1-1n
let pstop = ts1+79n
meas tran iavg avg i(vsupc) from=$&pstart to=$&pstop
let power_uw = -1e6*supply*iavg

echo "window_ns = $&window_ns"
echo "reset_ns = $&reset_ns"
echo "az_ns = $&az_ns"
echo "azc_ns = $&azc_ns"
echo "decision_ns = $&decision_ns"
echo "margin_ns = $&margin_ns"
echo "correct = $&correct"
echo "ones = $&ones"
echo "kick_mv = $&kick_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "vin_at_stb_mv = $&vin_at_stb_mv"
echo "dpdn_over_mv = $&dpdn_over_mv"
echo "lpln_over_mv = $&lpln_over_mv"
echo "pair_vds_v = $&pair_vds_v"
echo "power_uw = $&power_uw"
.endc

.end
