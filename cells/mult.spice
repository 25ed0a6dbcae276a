* ----------------------------------------------------------------------------------------------------
* mult.spice: cascaded-MOS four-quadrant multiplier, voltage in, current out
* ----------------------------------------------------------------------------------------------------
* The RF drives the triode gates of pairs 1 and 2 and the template drives the follower gates. Pairs 1
* and 4 sink ia, pairs 2 and 3 sink ib. vxt is only the DC level of tp and tn, and no device takes it.

.subckt mult rf tp tn vxt vyr ia ib vdd vss

* ----------------------------------------------------------------------------------------------------
* RF input
* ----------------------------------------------------------------------------------------------------
xrterm  rf   vss  vss  rppd      w=10u   l=1.65u     $ 50 ohm termination
xccpl   rf   rfg       cap_cmim  w=36u   l=36u       $ 1.9 pF, 0.9 divider onto two triode gates
xrbias  rfg  vyr  vss  rhigh     w=0.5u  l=3.6u      $ 12 kohm, 7 MHz high-pass with xccpl

* ----------------------------------------------------------------------------------------------------
* Triode devices
* ----------------------------------------------------------------------------------------------------
xt1  s1  rfg  vss  vss  sg13_lv_nmos  w=60u  l=0.13u  ng=12  as=12.9p  ad=11.4p  ps=75.16u  pd=64.56u  $ 0.8 mA at Vov 0.18, Vds 0.07, ID/W 14, typ table; vdss 0.18 V above the 0.13 V drain peak
xt2  s2  rfg  vss  vss  sg13_lv_nmos  w=60u  l=0.13u  ng=12  as=12.9p  ad=11.4p  ps=75.16u  pd=64.56u  $ as xt1
xt3  s3  vyr  vss  vss  sg13_lv_nmos  w=60u  l=0.13u  ng=12  as=12.9p  ad=11.4p  ps=75.16u  pd=64.56u  $ as xt1
xt4  s4  vyr  vss  vss  sg13_lv_nmos  w=60u  l=0.13u  ng=12  as=12.9p  ad=11.4p  ps=75.16u  pd=64.56u  $ as xt1

* ----------------------------------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------------------------------
* Larger followers raise gm but load the template source, so less template reaches the triode drains.
xf1  ia  tp  s1  vss  sg13_lv_nmos  w=50u  l=0.13u  ng=10  as=11p    ad=9.5p   ps=64.4u   pd=53.8u   $ gm/ID 10 at ID/W 16, Cgg 1.5 fF/um, typ table
xf2  ib  tn  s2  vss  sg13_lv_nmos  w=50u  l=0.13u  ng=10  as=11p    ad=9.5p   ps=64.4u   pd=53.8u   $ as xf1
xf3  ib  tp  s3  vss  sg13_lv_nmos  w=50u  l=0.13u  ng=10  as=11p    ad=9.5p   ps=64.4u   pd=53.8u   $ as xf1
xf4  ia  tn  s4  vss  sg13_lv_nmos  w=50u  l=0.13u  ng=10  as=11p    ad=9.5p   ps=64.4u   pd=53.8u   $ as xf1

.ends mult
