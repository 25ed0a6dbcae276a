offset: input-referred correlation offset of one bit, switching-point search
* ----------------------------------------------------------------------------------------------------
* offset.sp: channel bits, signed RF amplitude search in one transient
* ----------------------------------------------------------------------------------------------------
* One run is one mismatch sample. Bits 0 and 1 run with the RF quiet and are not decided on: tgen's
* first edge after the operating point is late, and the operating point leaves the coarse gates low,
* so the loops settle through the first bit. Bit 1 gives the template centre of rx_code. The control
* section then acts as the bench's successive-approximation instrument from bit 2 on. It pauses the
* transient before each falling clock edge, reads the decision, and sets the amplitude of the next
* bit's pulse, which sits on the centre found in bit 1. Seven decisions cost nine bits.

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
.param sigma=27p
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
* RF port: a Gaussian monocycle each bit, EMF twice the matched amplitude
* ----------------------------------------------------------------------------------------------------
* The control section sets the amplitude (V at the port) and the centre (s) of the pulses as DC levels.

vamplitude amplitude 0       0
vcentre    centre   0        0
brf        rf_source 0       v = {-2 * sqrt(exp(1)) / sigma} * v(amplitude) * (time - v(centre) - {period} * floor((time - v(centre)) / {period} + 0.5))
+                            * exp(-0.5 * ((time - v(centre) - {period} * floor((time - v(centre)) / {period} + 0.5)) / {sigma}) ** 2)
rrf        rf_source rf      50

* ----------------------------------------------------------------------------------------------------
* Channel, decision loaded as in the link
* ----------------------------------------------------------------------------------------------------

xchannel   rf clk iref code0 code1 code2 dout doutb vdd 0    channel
xdoutinv   dout_n   dout     vdd 0    sg13g2_inv_1

* KLU solves a transient of the channel faster; decks with .noise keep the default solver
.options method=gear reltol=1e-4 klu
.save v(dout) v(xchannel.tp) v(xchannel.tn)

.control
set num_threads=1

* a pause before each falling clock edge, bits 2 to 8
let pause = 47.9n
repeat 7
  stop when time = $&pause
  let pause = pause + 20n
end
* A longest step of 250 ps gives the same switching points as 20 ps (design note 5.13).
tran 20p 168n 0 250p

* bit 1: template centre of rx_code; bit 2, RF quiet: the first decision
let template = v(xchannel.tp) - v(xchannel.tn)
meas tran lobe_time max_at template from=22n to=27.9n
meas tran centre when template=0 fall=1 td=$&lobe_time
meas tran decision find v(dout) at=47.9n
alter vcentre = $&centre

* switching point, 80 mV wide: the quiet bit halves it, then 6 bits to 0.625 mV (0.18 mV rms of
* rounding); loop state in variables, which outlive the plots
if decision > 0.6
  set low = -0.04
  set high = 0
else
  set low = 0
  set high = 0.04
end
repeat 6
  let middle = ($low + $high) / 2
  alter vamplitude = $&middle
  resume
  let decision = v(dout)[length(v(dout)) - 1]
  if decision > 0.6
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
let vos_mv = ($low + $high) / 2 * 1e3
if abs(vos_mv) > 39.6
  echo "Error: the switching point lies outside the searched 80 mV"
end
echo "vos_mv = $&vos_mv"
.endc
.end
