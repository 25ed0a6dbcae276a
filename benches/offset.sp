offset: input-referred correlation offset of one bit, switching-point search
* ----------------------------------------------------------------------------------------------------
* offset.sp: one bit of the channel, signed RF amplitude search
* ----------------------------------------------------------------------------------------------------
* The second bit is the one measured, because tgen's first edge after the operating point is late.
* The first run finds the template centre of rx_code with the RF quiet. The pulse is then placed
* there, and a binary search over its signed amplitude finds where the decision turns. One run is
* one mismatch sample, kept across alterparam and reset by the seed option of the header, and a
* probed threshold shift is compared at every trial so that a redraw voids the run.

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
.param amplitude=0 pulse_time=1n sigma=27p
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

* ----------------------------------------------------------------------------------------------------
* RF port: Gaussian monocycle in the second bit, EMF twice the matched amplitude
* ----------------------------------------------------------------------------------------------------

brf        rf_source 0       v = {-2 * amplitude * sqrt(exp(1)) / sigma} * (time - {pulse_time}) * exp(-0.5 * ((time - {pulse_time}) / {sigma}) ** 2)
rrf        rf_source rf      50

* ----------------------------------------------------------------------------------------------------
* Channel, decision loaded as in the link
* ----------------------------------------------------------------------------------------------------

xchannel   rf clk iref code0 code1 code2 dout doutb vdd 0    channel
xdoutinv   dout_n   dout     vdd 0    sg13g2_inv_1

.options method=gear reltol=1e-4
.save v(clk) v(dout) v(xchannel.tp) v(xchannel.tn)

.control
set num_threads=1

* template centre of rx_code, RF quiet; this run is also the search's first trial, at zero amplitude
tran 20p 28n 0 20p
let template = v(xchannel.tp) - v(xchannel.tn)
meas tran lobe_time max_at template from=22n to=28n
meas tran centre when template=0 fall=1 td=$&lobe_time
meas tran decision find v(dout) at=27.9n
set centre = "$&centre"
set probe_first = "$&@n.xchannel.xcomp.xin_p.nsg13_lv_nmos[delvto]"

* switching point, 80 mV wide: the quiet run halves it, then 6 trials to 0.625 mV (0.18 mV rms of
* rounding); loop state in variables, which outlive the plots. The first draw is kept as printed text
* of six digits, so a drift under 0.1 uV is rounding.
if decision > 0.6
  set low = -0.04
  set high = 0
else
  set low = 0
  set high = 0.04
end
repeat 6
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam amplitude = $middle
  alterparam pulse_time = $centre
  reset
  tran 20p 28n 0 20p
  meas tran decision find v(dout) at=27.9n
  let drift = abs(@n.xchannel.xcomp.xin_p.nsg13_lv_nmos[delvto] - $probe_first)
  if drift > 1e-7
    echo "Error: the mismatch draw changed between trials of one sample"
  end
  if decision > 0.6
    set high = $middle
  else
    set low = $middle
  end
end
let vos_mv = ($low + $high) / 2 * 1e3
if abs(vos_mv) > 39.6
  echo "Error: the switching point lies outside the searched 80 mV"
end
echo "vos_mv = $&vos_mv"
.endc
.end
