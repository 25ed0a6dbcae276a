* ----------------------------------------------------------------------------------------------------
* bias.spice: open-loop replica bias of multiplier and loads
* ----------------------------------------------------------------------------------------------------
* No amplifier and no self-bias. vyr, vxt and vcmp are fed by mirrors of the bench current at iref.
* vyr is a near-threshold diode plus an IR step, so the triode overdrive holds over corners. vxt is a
* follower replica over an IR step, which sets the triode rest drain voltage. vbp comes from a 1/12
* replica of one multiplier pair biased by vxt and vyr, so the fixed loads track the pair current.

.subckt bias iref vxt vyr vbp vcmp vdd vss

* ----------------------------------------------------------------------------------------------------
* Reference and mirrors, 20 uA a branch
* ----------------------------------------------------------------------------------------------------
xnref  iref   iref   vss  vss  sg13_lv_nmos  w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ ID/W 5 at L 1, Vov 0.1, typ table; long L for matching of the mirrors
xnpd   pmir   iref   vss  vss  sg13_lv_nmos  w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as xnref
xpmir  pmir   pmir   vdd  vdd  sg13_lv_pmos  w=8u   l=1u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ID/W 2.5 at L 1, Vsg about 0.5, headroom at 1.08 V
xpyr   vyr    pmir   vdd  vdd  sg13_lv_pmos  w=8u   l=1u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xpmir
xpxt   vxt    pmir   vdd  vdd  sg13_lv_pmos  w=8u   l=1u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xpmir
xncmp  vcmp   iref   vss  vss  sg13_lv_nmos  w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as xnref

* ----------------------------------------------------------------------------------------------------
* vyr: threshold replica plus overdrive step
* ----------------------------------------------------------------------------------------------------
xrov   vyr    vthr   vss  rppd     w=0.5u l=15u                                                        $ 8.2 kohm, 0.164 V step at 20 uA: triode overdrive of the multiplier
xnthr  vthr   vthr   vss  vss  sg13_lv_nmos  w=6.5u l=0.13u ng=1  as=2.21p ad=2.21p ps=13.68u pd=13.68u $ ID/W 3 at Vov 0, typ table: Vgs near threshold, L as the triodes

* ----------------------------------------------------------------------------------------------------
* vxt: follower replica over the rest drain voltage
* ----------------------------------------------------------------------------------------------------
xnfxt  vxt    vxt    vrest vss sg13_lv_nmos  w=1.7u  l=0.13u ng=1 as=0.58p ad=0.58p ps=4.08u pd=4.08u  $ follower replica at 12 uA/um, below the pair's 16 to offset its narrow-width Vt rise
xrrest vrest  vss    vss  rppd     w=0.5u l=6.2u                                                       $ 3.25 kohm, 65 mV rest drain voltage at 20 uA

* ----------------------------------------------------------------------------------------------------
* vbp: pair replica into the load diode
* ----------------------------------------------------------------------------------------------------
xpbp   vbp    vbp    vdd  vdd  sg13_lv_pmos  w=3.8u  l=0.5u ng=1  as=1.29p ad=1.29p ps=8.28u pd=8.28u  $ 1/21 of the 80u loads, under 1/19 (80% of a side over 1/12 of a pair) as the replica drain sits lower
xnfbp  vbp    vxt    vsbp vss  sg13_lv_nmos  w=4.2u  l=0.13u ng=1  as=1.43p ad=1.43p ps=9.08u pd=9.08u $ 1/12 of a follower, one finger of nearly the same width
xntbp  vsbp   vyr    vss  vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ 1/12 of a triode, one finger of the same width

* ----------------------------------------------------------------------------------------------------
* vcmp: IR drop below vdd
* ----------------------------------------------------------------------------------------------------
xrcmp  vdd    vcmp   vss  rppd     w=0.5u l=30u                                                        $ 17.5 kohm, 0.35 V at 20 uA

* ----------------------------------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------------------------------
xcyr   vyr    vss         cap_cmim w=37u l=37u                                                          $ 2 pF
xcxt   vxt    vss         cap_cmim w=37u l=37u                                                          $ 2 pF
xccmp  vcmp   vss         cap_cmim w=37u l=37u                                                          $ 2 pF
xcbp   vbp    vdd         cap_cmim w=37u l=37u                                                          $ 2 pF to vdd, the loads' source

* ----------------------------------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------------------------------
cw_pmir  pmir  vss  3f    $ estimated wire load
cw_vthr  vthr  vss  2f    $ estimated wire load
cw_vrest vrest vss  2f    $ estimated wire load
cw_vsbp  vsbp  vss  2f    $ estimated wire load

.ends bias
