comp_noise: comparator input-referred noise for one decision, .noise estimate
* ----------------------------------------------------------------------------------------------------
* comp_noise.sp: comparator input noise for one decision
* ----------------------------------------------------------------------------------------------------
* An estimate, because ngspice devices are silent in transient and the comparator is clocked. vn_mv is
* rms at the pins (outp - outn) for one decision. It holds the thermal and flicker noise of every
* comparator device at the bias of the start of evaluation, integrated over the first phase (t_int_ps,
* from the strobe midpoint until dp or dn has fallen by the latch NMOS threshold), and the kT/C left on
* dp and dn by the precharge switches. Noise during regeneration, of the reset switches and of the
* integrator is not included.

.include ../cells/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd     = 1.2
.param vin_mv  = 1
.param vbase   = 0.45
.param vstep   = {vin_mv*0.5e-3}

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------------------------------
* First phase: one decision at vin_mv, as in comp_decision.sp
* ----------------------------------------------------------------------------------------------------
vsup      vdd      0        {vdd}
vsupc     vddc     0        {vdd}
vcm       vcm_src  0        {vdd-0.35}
rcm       vcm_src  vcmp     1k              $ estimated bias output
ccm       vcmp     0        2p              $ estimated bias decoupling

vclk      clk_src  0        pulse({vdd} 0 3n 50p 50p 9.95n 20n)
rclk      clk_src  clk      50
xstb      stb      clk      vdd  0  sg13g2_inv_2

vrst      rst_src  0        pulse({vdd} 0 2n 50p 50p 1.45n 20n)
rrst      rst_src  rst_in   50
xrst      hold     rst_in   vdd  0  sg13g2_inv_1

vsp       sp       0        pwl(0 {vbase}  2.2n {vbase}  2.3n {vbase+vstep})
vsn       sn       0        pwl(0 {vbase}  2.2n {vbase}  2.3n {vbase-vstep})
rsp       sp       ip       50
rsn       sn       in       50

xcp       ip       outp     cap_cmim w=10u l=10u
xcn       in       outn     cap_cmim w=10u l=10u
xswp      outp     hold     vcmp  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswn      outn     hold     vcmp  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xdut      outp     outn     stb  dout  doutb  vddc  0  comp
xloadp    dload    dout     vdd  0  sg13g2_inv_1
xloadn    dloadb   doutb    vdd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------------------------------
* Start of evaluation: a second comparator with the strobe high and dp, dn held at vdd
* ----------------------------------------------------------------------------------------------------
* The 0 V sources hold dp and dn, so the latch stays off, and carry the currents that the first phase
* would integrate there. The CCVS senses them without noise, at 1 V per mA.
vsupn     vddn     0        {vdd}
vstbn     stbn     0        {vdd}
vcmn      cmn      0        {vdd-0.35}
vind      ind      0        dc 0 ac 1
einp      inp_n    cmn      ind  0  0.5
einn      inn_n    cmn      ind  0  -0.5
xnoise    inp_n    inn_n    stbn  doutn  doutbn  vddn  0  comp
vholdp    vddn     xnoise.dp  dc 0 ac 0
vholdn    vddn     xnoise.dn  dc 0 ac 0
hsensep   sensep   0        vholdp  1k
hsensen   sensen   0        vholdn  1k
btemp     kelvin   0        v=temper+273.15

.control
set num_threads=1

* ----------------------------------------------------------------------------------------------------
* Integration time
* ----------------------------------------------------------------------------------------------------
save v(stb) v(xdut.dp) v(xdut.dn) v(vdd) @n.xdut.xlat_np.nsg13_lv_nmos[vth] @n.xdut.xlat_nn.nsg13_lv_nmos[vth]
tran 2p 6n 0 10p
delete all
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran ts when v(stb)=$&half rise=1
let vth = (@n.xdut.xlat_np.nsg13_lv_nmos[vth] + @n.xdut.xlat_nn.nsg13_lv_nmos[vth])/2
let lowest = (v(xdut.dp) + v(xdut.dn) - abs(v(xdut.dp) - v(xdut.dn)))/2
let margin = supply - lowest - vth
meas tran tl when margin=0 rise=1 from=$&ts
meas tran vth_at find vth at=$&tl
let t_int = tl - ts
set t_int = "$&t_int"
set vth_at = "$&vth_at"

* ----------------------------------------------------------------------------------------------------
* Transconductance and dp capacitance at the start of evaluation
* ----------------------------------------------------------------------------------------------------
let f_top = 1/$t_int
let f_low = 0.1*f_top
set f_top = "$&f_top"
set f_low = "$&f_low"

op
let tk = v(kelvin)
set tk = "$&tk"

ac lin 1 $f_low $f_low
let gm = abs(v(sensep) - v(sensen))/1k
set gm = "$&gm"

alter vind acmag=0
alter vholdp acmag=1
ac lin 1 $f_top $f_top
let c_dp = abs(imag(i(vholdp)))/(2*pi*$f_top)
set c_dp = "$&c_dp"
alter vholdp acmag=0
alter vind acmag=1

* ----------------------------------------------------------------------------------------------------
* Input-referred density over the first-phase band
* ----------------------------------------------------------------------------------------------------
noise v(sensep, sensen) vind lin 40 $f_low $f_top
* inoise_total is the rms noise over the band, not its square
let en = inoise_total/sqrt($f_top - $f_low)
let vn_phase = en*sqrt(1/(2*$t_int))
let v_ktc = sqrt(2*boltz*$tk*$c_dp)/($gm*$t_int)
let vn_mv = 1e3*sqrt(vn_phase^2 + v_ktc^2)
let t_int_ps = 1e12*$t_int
let en_nv = 1e9*en
let ktc_mv = 1e3*v_ktc
let c_dp_ff = 1e15*$c_dp
let gm_ms = 1e3*$gm

echo "vth_latch_v = $vth_at"
echo "gm_ms = $&gm_ms"
echo "c_dp_ff = $&c_dp_ff"
echo "ktc_mv = $&ktc_mv"
echo "t_int_ps = $&t_int_ps"
echo "en_nv = $&en_nv"
echo "vn_mv = $&vn_mv"
.endc

.end
