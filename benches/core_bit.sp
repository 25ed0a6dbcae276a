core_bit: one-bit design bench of the multiplier and integrator
* ----------------------------------------------------------------------------------------------------
* core_bit.sp: aligned monocycles through the core, one bit each
* ----------------------------------------------------------------------------------------------------
* Bits start at TRIG = 20, 40 and 60 ns with 1, 2 and 0 times rf_mv at the port. The template and the
* received pulse are Gaussian monocycles of sigma 27 ps centred at TRIG + 0.9 ns, and the strobe is
* taken at TRIG + 1.4 ns.

.include ../cells/mult.spice
.include ../cells/integ.spice
.include ../cells/core.spice

* ----------------------------------------------------------------------------------------------------
* Parameters (bias stand-ins at typical values)
* ----------------------------------------------------------------------------------------------------
.param vdd    = 1.2
.param rf_mv  = 10
.param xpk    = 0.1
.param vxt_v  = 0.633
.param vyr_v  = 0.61
.param vsgp   = 0.815
.param vcmp_v = {vdd-0.35}

* ----------------------------------------------------------------------------------------------------
* Supply and bias stand-ins
* ----------------------------------------------------------------------------------------------------
vdd    vdd    0     {vdd}
* Stand-ins for the bias block: DC through 2 kohm with 2 pF of decoupling.
vxtsrc vxts   0     {vxt_v}
rxt    vxts   vxt   2k
cxt    vxt    0     2p
vyrsrc vyrs   0     {vyr_v}
ryr    vyrs   vyr   2k
cyr    vyr    0     2p
vbpsrc vbps   0     {vdd-vsgp}
rbp    vbps   vbp   2k
cbp    vbp    vdd   2p
vcmsrc vcms   0     {vcmp_v}
rcm    vcms   vcmp  2k
ccm    vcmp   0     2p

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
* Template and RF
* ----------------------------------------------------------------------------------------------------
vtp    tps    0     pwl(
+ 0 {vxt_v}  765p {vxt_v+xpk*(-0.00003)}  770p {vxt_v+xpk*(-0.00007)}  775p {vxt_v+xpk*(-0.00017)}  780p {vxt_v+xpk*(-0.00038)}  785p {vxt_v+xpk*(-0.00081)}
+ 790p {vxt_v+xpk*(-0.00167)}  795p {vxt_v+xpk*(-0.00333)}  800p {vxt_v+xpk*(-0.00641)}  805p {vxt_v+xpk*(-0.01189)}  810p {vxt_v+xpk*(-0.02125)}  815p {vxt_v+xpk*(-0.03657)}
+ 820p {vxt_v+xpk*(-0.06060)}  825p {vxt_v+xpk*(-0.09668)}  830p {vxt_v+xpk*(-0.14836)}  835p {vxt_v+xpk*(-0.21887)}  840p {vxt_v+xpk*(-0.31017)}  845p {vxt_v+xpk*(-0.42178)}
+ 850p {vxt_v+xpk*(-0.54964)}  855p {vxt_v+xpk*(-0.68519)}  860p {vxt_v+xpk*(-0.81518)}  865p {vxt_v+xpk*(-0.92249)}  870p {vxt_v+xpk*(-0.98815)}  875p {vxt_v+xpk*(-0.99439)}
+ 880p {vxt_v+xpk*(-0.92825)}  885p {vxt_v+xpk*(-0.78497)}  890p {vxt_v+xpk*(-0.57016)}  895p {vxt_v+xpk*(-0.30013)}  900p {vxt_v+xpk*(+0.00000)}  905p {vxt_v+xpk*(+0.30013)}
+ 910p {vxt_v+xpk*(+0.57016)}  915p {vxt_v+xpk*(+0.78497)}  920p {vxt_v+xpk*(+0.92825)}  925p {vxt_v+xpk*(+0.99439)}  930p {vxt_v+xpk*(+0.98815)}  935p {vxt_v+xpk*(+0.92249)}
+ 940p {vxt_v+xpk*(+0.81518)}  945p {vxt_v+xpk*(+0.68519)}  950p {vxt_v+xpk*(+0.54964)}  955p {vxt_v+xpk*(+0.42178)}  960p {vxt_v+xpk*(+0.31017)}  965p {vxt_v+xpk*(+0.21887)}
+ 970p {vxt_v+xpk*(+0.14836)}  975p {vxt_v+xpk*(+0.09668)}  980p {vxt_v+xpk*(+0.06060)}  985p {vxt_v+xpk*(+0.03657)}  990p {vxt_v+xpk*(+0.02125)}  995p {vxt_v+xpk*(+0.01189)}
+ 1000p {vxt_v+xpk*(+0.00641)}  1005p {vxt_v+xpk*(+0.00333)}  1010p {vxt_v+xpk*(+0.00167)}  1015p {vxt_v+xpk*(+0.00081)}  1020p {vxt_v+xpk*(+0.00038)}  1025p {vxt_v+xpk*(+0.00017)}
+ 1030p {vxt_v+xpk*(+0.00007)}  1035p {vxt_v+xpk*(+0.00003)}  20n {vxt_v}
+ ) r=0 td=20n
rtp    tps    tp    200
vtn    tns    0     pwl(
+ 0 {vxt_v}  765p {vxt_v-xpk*(-0.00003)}  770p {vxt_v-xpk*(-0.00007)}  775p {vxt_v-xpk*(-0.00017)}  780p {vxt_v-xpk*(-0.00038)}  785p {vxt_v-xpk*(-0.00081)}
+ 790p {vxt_v-xpk*(-0.00167)}  795p {vxt_v-xpk*(-0.00333)}  800p {vxt_v-xpk*(-0.00641)}  805p {vxt_v-xpk*(-0.01189)}  810p {vxt_v-xpk*(-0.02125)}  815p {vxt_v-xpk*(-0.03657)}
+ 820p {vxt_v-xpk*(-0.06060)}  825p {vxt_v-xpk*(-0.09668)}  830p {vxt_v-xpk*(-0.14836)}  835p {vxt_v-xpk*(-0.21887)}  840p {vxt_v-xpk*(-0.31017)}  845p {vxt_v-xpk*(-0.42178)}
+ 850p {vxt_v-xpk*(-0.54964)}  855p {vxt_v-xpk*(-0.68519)}  860p {vxt_v-xpk*(-0.81518)}  865p {vxt_v-xpk*(-0.92249)}  870p {vxt_v-xpk*(-0.98815)}  875p {vxt_v-xpk*(-0.99439)}
+ 880p {vxt_v-xpk*(-0.92825)}  885p {vxt_v-xpk*(-0.78497)}  890p {vxt_v-xpk*(-0.57016)}  895p {vxt_v-xpk*(-0.30013)}  900p {vxt_v-xpk*(+0.00000)}  905p {vxt_v-xpk*(+0.30013)}
+ 910p {vxt_v-xpk*(+0.57016)}  915p {vxt_v-xpk*(+0.78497)}  920p {vxt_v-xpk*(+0.92825)}  925p {vxt_v-xpk*(+0.99439)}  930p {vxt_v-xpk*(+0.98815)}  935p {vxt_v-xpk*(+0.92249)}
+ 940p {vxt_v-xpk*(+0.81518)}  945p {vxt_v-xpk*(+0.68519)}  950p {vxt_v-xpk*(+0.54964)}  955p {vxt_v-xpk*(+0.42178)}  960p {vxt_v-xpk*(+0.31017)}  965p {vxt_v-xpk*(+0.21887)}
+ 970p {vxt_v-xpk*(+0.14836)}  975p {vxt_v-xpk*(+0.09668)}  980p {vxt_v-xpk*(+0.06060)}  985p {vxt_v-xpk*(+0.03657)}  990p {vxt_v-xpk*(+0.02125)}  995p {vxt_v-xpk*(+0.01189)}
+ 1000p {vxt_v-xpk*(+0.00641)}  1005p {vxt_v-xpk*(+0.00333)}  1010p {vxt_v-xpk*(+0.00167)}  1015p {vxt_v-xpk*(+0.00081)}  1020p {vxt_v-xpk*(+0.00038)}  1025p {vxt_v-xpk*(+0.00017)}
+ 1030p {vxt_v-xpk*(+0.00007)}  1035p {vxt_v-xpk*(+0.00003)}  20n {vxt_v}
+ ) r=0 td=20n
rtn    tns    tn    200
vrf    rfs    0     pwl(
+ 0 0  765p {2m*rf_mv*(-0.00003)}  770p {2m*rf_mv*(-0.00007)}  775p {2m*rf_mv*(-0.00017)}  780p {2m*rf_mv*(-0.00038)}  785p {2m*rf_mv*(-0.00081)}
+ 790p {2m*rf_mv*(-0.00167)}  795p {2m*rf_mv*(-0.00333)}  800p {2m*rf_mv*(-0.00641)}  805p {2m*rf_mv*(-0.01189)}  810p {2m*rf_mv*(-0.02125)}  815p {2m*rf_mv*(-0.03657)}
+ 820p {2m*rf_mv*(-0.06060)}  825p {2m*rf_mv*(-0.09668)}  830p {2m*rf_mv*(-0.14836)}  835p {2m*rf_mv*(-0.21887)}  840p {2m*rf_mv*(-0.31017)}  845p {2m*rf_mv*(-0.42178)}
+ 850p {2m*rf_mv*(-0.54964)}  855p {2m*rf_mv*(-0.68519)}  860p {2m*rf_mv*(-0.81518)}  865p {2m*rf_mv*(-0.92249)}  870p {2m*rf_mv*(-0.98815)}  875p {2m*rf_mv*(-0.99439)}
+ 880p {2m*rf_mv*(-0.92825)}  885p {2m*rf_mv*(-0.78497)}  890p {2m*rf_mv*(-0.57016)}  895p {2m*rf_mv*(-0.30013)}  900p {2m*rf_mv*(+0.00000)}  905p {2m*rf_mv*(+0.30013)}
+ 910p {2m*rf_mv*(+0.57016)}  915p {2m*rf_mv*(+0.78497)}  920p {2m*rf_mv*(+0.92825)}  925p {2m*rf_mv*(+0.99439)}  930p {2m*rf_mv*(+0.98815)}  935p {2m*rf_mv*(+0.92249)}
+ 940p {2m*rf_mv*(+0.81518)}  945p {2m*rf_mv*(+0.68519)}  950p {2m*rf_mv*(+0.54964)}  955p {2m*rf_mv*(+0.42178)}  960p {2m*rf_mv*(+0.31017)}  965p {2m*rf_mv*(+0.21887)}
+ 970p {2m*rf_mv*(+0.14836)}  975p {2m*rf_mv*(+0.09668)}  980p {2m*rf_mv*(+0.06060)}  985p {2m*rf_mv*(+0.03657)}  990p {2m*rf_mv*(+0.02125)}  995p {2m*rf_mv*(+0.01189)}
+ 1000p {2m*rf_mv*(+0.00641)}  1005p {2m*rf_mv*(+0.00333)}  1010p {2m*rf_mv*(+0.00167)}  1015p {2m*rf_mv*(+0.00081)}  1020p {2m*rf_mv*(+0.00038)}  1025p {2m*rf_mv*(+0.00017)}
+ 1030p {2m*rf_mv*(+0.00007)}  1035p {2m*rf_mv*(+0.00003)}  20765p {4m*rf_mv*(-0.00003)}  20770p {4m*rf_mv*(-0.00007)}  20775p {4m*rf_mv*(-0.00017)}  20780p {4m*rf_mv*(-0.00038)}
+ 20785p {4m*rf_mv*(-0.00081)}  20790p {4m*rf_mv*(-0.00167)}  20795p {4m*rf_mv*(-0.00333)}  20800p {4m*rf_mv*(-0.00641)}  20805p {4m*rf_mv*(-0.01189)}  20810p {4m*rf_mv*(-0.02125)}
+ 20815p {4m*rf_mv*(-0.03657)}  20820p {4m*rf_mv*(-0.06060)}  20825p {4m*rf_mv*(-0.09668)}  20830p {4m*rf_mv*(-0.14836)}  20835p {4m*rf_mv*(-0.21887)}  20840p {4m*rf_mv*(-0.31017)}
+ 20845p {4m*rf_mv*(-0.42178)}  20850p {4m*rf_mv*(-0.54964)}  20855p {4m*rf_mv*(-0.68519)}  20860p {4m*rf_mv*(-0.81518)}  20865p {4m*rf_mv*(-0.92249)}  20870p {4m*rf_mv*(-0.98815)}
+ 20875p {4m*rf_mv*(-0.99439)}  20880p {4m*rf_mv*(-0.92825)}  20885p {4m*rf_mv*(-0.78497)}  20890p {4m*rf_mv*(-0.57016)}  20895p {4m*rf_mv*(-0.30013)}  20900p {4m*rf_mv*(+0.00000)}
+ 20905p {4m*rf_mv*(+0.30013)}  20910p {4m*rf_mv*(+0.57016)}  20915p {4m*rf_mv*(+0.78497)}  20920p {4m*rf_mv*(+0.92825)}  20925p {4m*rf_mv*(+0.99439)}  20930p {4m*rf_mv*(+0.98815)}
+ 20935p {4m*rf_mv*(+0.92249)}  20940p {4m*rf_mv*(+0.81518)}  20945p {4m*rf_mv*(+0.68519)}  20950p {4m*rf_mv*(+0.54964)}  20955p {4m*rf_mv*(+0.42178)}  20960p {4m*rf_mv*(+0.31017)}
+ 20965p {4m*rf_mv*(+0.21887)}  20970p {4m*rf_mv*(+0.14836)}  20975p {4m*rf_mv*(+0.09668)}  20980p {4m*rf_mv*(+0.06060)}  20985p {4m*rf_mv*(+0.03657)}  20990p {4m*rf_mv*(+0.02125)}
+ 20995p {4m*rf_mv*(+0.01189)}  21000p {4m*rf_mv*(+0.00641)}  21005p {4m*rf_mv*(+0.00333)}  21010p {4m*rf_mv*(+0.00167)}  21015p {4m*rf_mv*(+0.00081)}  21020p {4m*rf_mv*(+0.00038)}
+ 21025p {4m*rf_mv*(+0.00017)}  21030p {4m*rf_mv*(+0.00007)}  21035p {4m*rf_mv*(+0.00003)}  60n 0
+ ) r=0 td=20n
rrf    rfs    rf    50

* ----------------------------------------------------------------------------------------------------
* Core and comparator load
* ----------------------------------------------------------------------------------------------------
xcore  rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd 0  core
ccmpp  outp   0     15f    $ estimated comparator input
ccmpn  outn   0     15f    $ estimated comparator input

.options method=gear reltol=1e-4
.save v(vdd) v(outp) v(outn) v(xcore.ia) v(xcore.ib) i(vdd)

.control
set num_threads=1
tran 2p 62n 0 5p
meas tran idd     avg i(vdd) from=50n to=59.5n
meas tran vsup    find v(vdd) at=59.5n
meas tran via     find v(xcore.ia) at=59.9n
meas tran vib     find v(xcore.ib) at=59.9n
meas tran d10     find v(outp) at=21.4n
meas tran n10     find v(outn) at=21.4n
meas tran d20     find v(outp) at=41.4n
meas tran n20     find v(outn) at=41.4n
meas tran d00     find v(outp) at=61.4n
meas tran n00     find v(outn) at=61.4n
let sig     = (d10-n10)*1000
let sig20   = (d20-n20)*1000
let zero    = (d00-n00)*1000
let rest    = (via-vib)*1000
let power   = -idd*vsup*1000
echo "sig_mv = $&sig"
echo "sig20_mv = $&sig20"
echo "zero_mv = $&zero"
echo "rest_mv = $&rest"
echo "node_v = $&via"
echo "core_mw = $&power"
.endc
.end
