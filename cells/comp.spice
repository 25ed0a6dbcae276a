* ----------------------------------------------------------------------------------------------------
* comp.spice: StrongARM comparator with set-reset output latch
* ----------------------------------------------------------------------------------------------------

.subckt comp outp outn stb dout doutb vdd vss

* ----------------------------------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------------------------------
* The tail is deliberately weak. It keeps the pair near gm/ID 9 through the first phase, which sets the
* gain that divides the latch mismatch, and it limits the common-mode kick on the AC-coupled inputs.
xtail    tail   stb    vss    vss  sg13_lv_nmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 0.3 mA at typ and 0.17 mA at slow_cold as evaluation starts; 8u gave gm/ID 4 and a first-phase gain of 2
xin_p    dp     outp   tail   vss  sg13_lv_nmos w=20u     l=1u    ng=4  as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ WL 20 um2 for 1.23 mV pair Vt sigma; 7.6 uA/um, gm/ID 9 at L 1, typ table; W held at 20 for the MIM divider
xin_n    dn     outn   tail   vss  sg13_lv_nmos w=20u     l=1u    ng=4  as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ as xin_p

* ----------------------------------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------------------------------
xlat_np  lp     ln     dp     vss  sg13_lv_nmos w=8u      l=0.3u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ WL 2.4 um2, 3.6 mV pair sigma over a first-phase gain of about 4; L 0.3 keeps fT near 10 GHz
xlat_nn  ln     lp     dn     vss  sg13_lv_nmos w=8u      l=0.3u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ as xlat_np
xlat_pp  lp     ln     vdd    vdd  sg13_lv_pmos w=4u      l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ turns on last, so its 4.3 mV pair sigma counts about a fifteenth; fT 7.1 GHz at L 0.13, typ table
xlat_pn  ln     lp     vdd    vdd  sg13_lv_pmos w=4u      l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ as xlat_pp

* ----------------------------------------------------------------------------------------------------
* Precharge while stb is low
* ----------------------------------------------------------------------------------------------------
xpre_lp  lp     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ small, resets lp and ln well within the precharge
xpre_ln  ln     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xpre_lp
xpre_dp  dp     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xpre_lp
xpre_dn  dn     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xpre_lp

* ----------------------------------------------------------------------------------------------------
* Bootstrap of dp and dn
* ----------------------------------------------------------------------------------------------------
* A delayed copy of the strobe lifts dp and dn as evaluation starts, so they fall further before the
* latch NMOS conduct, which raises the first-phase gain and lowers the offset.
* The lift is kept small and slow enough that dp and dn peak at most 0.45 V above vdd, so the input
* pair sees no more than the supply range from drain to source. The latch nodes lp and ln are lifted
* too, through the latch, by up to 0.14 V above vdd at fast_cold.
xboot_a  stbd   stb    vdd  vss  sg13g2_inv_1
xboot_b  boot   stbd   vdd  vss  sg13g2_inv_1                                                                $ single drive: the pair already discharges dp and dn during the slower lift, 80 mV off the peak at fast_cold
xcb_p    boot   dp     cap_cmim w=2.83u l=2.83u                                                              $ 12.5 fF against 20 fF of devices and wire on dp; 15.5 fF with inv_2 reached vdd + 0.54 V at fast_cold
xcb_n    boot   dn     cap_cmim w=2.83u l=2.83u                                                              $ as xcb_p

* ----------------------------------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------------------------------
* lp and ln drive only an inverter each, whose load does not depend on the output state. Latch gates
* on lp and ln (a NAND latch, or pull-ups gated by lp) loaded the two sides unequally and gave a memory
* of 1 mV or more.
xbuf_p   setp   lp     vdd  vss  sg13g2_inv_1
xbuf_n   setn   ln     vdd  vss  sg13g2_inv_1
xset     doutb  setp   dout   vdd  vss  sg13g2_nor2_1
xreset   dout   setn   doutb  vdd  vss  sg13g2_nor2_1

* ----------------------------------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------------------------------
cw_outp   outp   vss  4f    $ estimated wire load
cw_outn   outn   vss  4f    $ estimated wire load
cw_stb    stb    vss  5f    $ estimated wire load
cw_stbd   stbd   vss  1f    $ estimated wire load
cw_boot   boot   vss  3f    $ estimated wire load
cw_tail   tail   vss  2f    $ estimated wire load
cw_dp     dp     vss  2f    $ estimated wire load
cw_dn     dn     vss  2f    $ estimated wire load
cw_lp     lp     vss  3f    $ estimated wire load
cw_ln     ln     vss  3f    $ estimated wire load
cw_setp   setp   vss  2f    $ estimated wire load
cw_setn   setn   vss  2f    $ estimated wire load
cw_dout   dout   vss  2f    $ estimated wire load
cw_doutb  doutb  vss  2f    $ estimated wire load

.ends comp
