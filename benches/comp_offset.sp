comp_offset: comparator offset, switching-point search at its AC-coupled inputs
* ----------------------------------------------------------------------------------------------------
* comp_offset.sp: comparator offset by binary search
* ----------------------------------------------------------------------------------------------------
* The differential step is applied before the series MIMs, as in comp_decision.sp, so vos_mv includes
* the coupling divider. vos_pins_mv is outp - outn just before the strobe at the switching point. One
* run is one mismatch sample, which the seed option keeps across alterparam and reset.

.include ../cells/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd     = 1.2
.param vin_mv  = 0
.param vbase   = 0.45
.param vstep   = {vin_mv*0.5e-3}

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

* The reset switches open 1 ns before the strobe and close 3.4 ns after it, as late as the channel's
* own closing at slow_hot (reset_ns of comp_decision.sp), so the comparator decides before its inputs
* are reset, as in the channel.
vrst      rst_src  0        pulse({vdd} 0 2n 50p 50p 4.4n 20n)
rrst      rst_src  rst_in   50
xrst      hold     rst_in   vdd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------------------------------
* Inputs, one step in the window
* ----------------------------------------------------------------------------------------------------
vsp       sp       0        pwl(0 {vbase}  2.2n {vbase}  2.3n {vbase+vstep})
vsn       sn       0        pwl(0 {vbase}  2.2n {vbase}  2.3n {vbase-vstep})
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

.save v(stb) v(dout) v(outp) v(outn) v(vdd)

.control
set num_threads=1

* The search spans +-range mV in 2 + halvings trials. Loop state is kept in variables, which outlive
* the plots of each trial.
set range = 16
set halvings = 12
set low = -$range
set high = $range
set first_draw = "$&@n.xdut.xin_p.nsg13_lv_nmos[delvto]"
set failed = 0

* ----------------------------------------------------------------------------------------------------
* End points, one of each sign
* ----------------------------------------------------------------------------------------------------
alterparam vin_mv = $high
reset
tran 2p 7.5n 0 10p
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran ts when v(stb)=$&half rise=1
let before = ts-10p
let after = ts+4n
set half = "$&half"
set before = "$&before"
set after = "$&after"
let vd = v(outp)-v(outn)
meas tran vd_high find vd at=$before
meas tran q_high find v(dout) at=$after
set vd_high = "$&vd_high"
if q_high < $half
  set failed = 1
end

alterparam vin_mv = $low
reset
tran 2p 7.5n 0 10p
let vd = v(outp)-v(outn)
meas tran vd_low find vd at=$before
meas tran q_low find v(dout) at=$after
set vd_low = "$&vd_low"
if q_low > $half
  set failed = 1
end

if $failed > 0
  echo "Error: the switching point lies outside +-$range mV"
end

* ----------------------------------------------------------------------------------------------------
* Binary search
* ----------------------------------------------------------------------------------------------------
repeat $halvings
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vin_mv = $middle
  reset
  tran 2p 7.5n 0 10p
  meas tran decision find v(dout) at=$after
  let drift = abs(@n.xdut.xin_p.nsg13_lv_nmos[delvto] - $first_draw)
  if drift > 1e-7
    echo "Error: the mismatch draw changed between trials of one sample"
  end
  if decision > $half
    set high = $middle
  else
    set low = $middle
  end
end

* ----------------------------------------------------------------------------------------------------
* Offset at the step and at the pins
* ----------------------------------------------------------------------------------------------------
let switch = ($low + $high) / 2
set switch = "$&switch"
alterparam vin_mv = $switch
reset
tran 2p 7.5n 0 10p
let vd = v(outp)-v(outn)
meas tran vd_switch find vd at=$before
let vos_mv = $switch
let vos_pins_mv = 1e3*vd_switch
let divider = ($vd_high - $vd_low)/(2e-3*$range)

echo "vos_mv = $&vos_mv"
echo "vos_pins_mv = $&vos_pins_mv"
echo "divider = $&divider"
.endc

.end
