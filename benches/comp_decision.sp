comp_decision: StrongARM comparator decision, kickback and power
* ----------------------------------------------------------------------------------------------------
* comp_decision.sp: comparator decision time, kickback and power
* ----------------------------------------------------------------------------------------------------

.include ../cells/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd     = 1.2
.param vin_mv  = 1
.param vofs_mv = 0
.param vbase   = 0.45
.param vstep   = {vin_mv*0.5e-3}
.param vshift  = {vofs_mv*0.5e-3}

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------------------------------
* Supplies and common mode
* ----------------------------------------------------------------------------------------------------
vsup      vdd      0        {vdd}
vsupc     vddc     0        {vdd}
vcm       vcm_src  0        {vdd-0.35}
rcm       vcm_src  vcmp     1k              $ estimated bias output
ccm       vcmp     0        2p              $ estimated bias decoupling

* ----------------------------------------------------------------------------------------------------
* Strobe and reset phases
* ----------------------------------------------------------------------------------------------------
vclk      clk_src  0        pulse({vdd} 0 3n 50p 50p 9.95n 20n)
rclk      clk_src  clk      50
xstb      stb      clk      vdd  0  sg13g2_inv_2

* The reset switches open 1 ns before each strobe and close 0.5 ns after it.
vrst      rst_src  0        pulse({vdd} 0 2n 50p 50p 1.45n 20n)
rrst      rst_src  rst_in   50
xrst      hold     rst_in   vdd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------------------------------
* Strobes 0 to 4 carry -, +, -, +, - vin_mv, strobe 5 none. vofs_mv is added to every step; a shift of
* the rest level would not reach the comparator through the series MIMs.
vsp       sp       0        pwl(0 {vbase}
+ 2.2n {vbase} 2.3n {vbase+vshift-vstep} 5n {vbase+vshift-vstep} 5.1n {vbase}
+ 22.2n {vbase} 22.3n {vbase+vshift+vstep} 25n {vbase+vshift+vstep} 25.1n {vbase}
+ 42.2n {vbase} 42.3n {vbase+vshift-vstep} 45n {vbase+vshift-vstep} 45.1n {vbase}
+ 62.2n {vbase} 62.3n {vbase+vshift+vstep} 65n {vbase+vshift+vstep} 65.1n {vbase}
+ 82.2n {vbase} 82.3n {vbase+vshift-vstep} 85n {vbase+vshift-vstep} 85.1n {vbase})
vsn       sn       0        pwl(0 {vbase}
+ 2.2n {vbase} 2.3n {vbase-vshift+vstep} 5n {vbase-vshift+vstep} 5.1n {vbase}
+ 22.2n {vbase} 22.3n {vbase-vshift-vstep} 25n {vbase-vshift-vstep} 25.1n {vbase}
+ 42.2n {vbase} 42.3n {vbase-vshift+vstep} 45n {vbase-vshift+vstep} 45.1n {vbase}
+ 62.2n {vbase} 62.3n {vbase-vshift-vstep} 65n {vbase-vshift-vstep} 65.1n {vbase}
+ 82.2n {vbase} 82.3n {vbase-vshift+vstep} 85n {vbase-vshift+vstep} 85.1n {vbase})
rsp       sp       ip       50
rsn       sn       in       50

xcp       ip       outp     cap_cmim w=10u l=10u
xcn       in       outn     cap_cmim w=10u l=10u
xswp      outp     hold     vcmp  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswn      outn     hold     vcmp  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------------------------------
xdut      outp     outn     stb  dout  doutb  vddc  0  comp
xloadp    dload    dout     vdd  0  sg13g2_inv_1
xloadn    dloadb   doutb    vdd  0  sg13g2_inv_1

.save v(stb) v(dout) v(doutb) v(outp) v(outn) v(vdd) i(vsupc)

.control
set num_threads=1
tran 2p 106n 0 10p

* strobe edges
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran ts1 when v(stb)=$&half rise=2
meas tran ts2 when v(stb)=$&half rise=3
meas tran ts3 when v(stb)=$&half rise=4
meas tran ts4 when v(stb)=$&half rise=5
meas tran ts5 when v(stb)=$&half rise=6

* decision times
* A wrong decision never brings dout to the expected level, so the ramp ends the search 2 ns after the
* strobe and keeps every measure defined.
let settle = 2n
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

* decisions
let at2 = ts2+settle
let at3 = ts3+settle
let at4 = ts4+settle
let at1 = ts1+settle
meas tran q1 find v(dout) at=$&at1
meas tran q2 find v(dout) at=$&at2
meas tran q3 find v(dout) at=$&at3
meas tran q4 find v(dout) at=$&at4
let correct = (q1 gt half)+(q2 lt half)+(q3 gt half)+(q4 lt half)
let ones = (q1 gt half)+(q2 gt half)+(q3 gt half)+(q4 gt half)

* kickback on the floating inputs
let vd = v(outp)-v(outn)
let kick_end = ts5+0.45n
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

* power over strobes 1 to 4
let pstart = ts1-1n
let pstop = ts1+79n
meas tran iavg avg i(vsupc) from=$&pstart to=$&pstop
let power_uw = -1e6*supply*iavg

echo "decision_ns = $&decision_ns"
echo "correct = $&correct"
echo "ones = $&ones"
echo "kick_mv = $&kick_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "vin_at_stb_mv = $&vin_at_stb_mv"
echo "power_uw = $&power_uw"
.endc

.end
