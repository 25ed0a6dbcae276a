* ----------------------------------------------------------------------------------------------------
* comp.spice: StrongARM comparator with set-reset output latch
* ----------------------------------------------------------------------------------------------------

.subckt comp outp outn stb dout doutb vdd vss

* ----------------------------------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------------------------------
xtail    tail   stb    vss    vss  sg13_lv_nmos w=8u      l=0.13u ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ strobe switch, 8u rather than 4u saves about 35 ps at slow_cold
xin_p    dp     outp   tail   vss  sg13_lv_nmos w=16u     l=0.5u  ng=4  as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ WL 8 um2 for 1.95 mV pair Vt sigma (3.9 mV*um per device); L 0.5 cuts dL mismatch to 0.4%
xin_n    dn     outn   tail   vss  sg13_lv_nmos w=16u     l=0.5u  ng=4  as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ WL 8 um2 for 1.95 mV pair Vt sigma (3.9 mV*um per device); L 0.5 cuts dL mismatch to 0.4%

* ----------------------------------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------------------------------
xlat_np  lp     ln     dp     vss  sg13_lv_nmos w=4u      l=0.2u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ most current near trip, 19.7 uA/um and fT 15 GHz at Vgs 0.5, L 0.2, typ table
xlat_nn  ln     lp     dn     vss  sg13_lv_nmos w=4u      l=0.2u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ most current near trip, 19.7 uA/um and fT 15 GHz at Vgs 0.5, L 0.2, typ table
xlat_pp  lp     ln     vdd    vdd  sg13_lv_pmos w=2u      l=0.13u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ fT 7.1 GHz at Vgs 0.5 and L 0.13 against 3.3 at L 0.2, typ table
xlat_pn  ln     lp     vdd    vdd  sg13_lv_pmos w=2u      l=0.13u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ fT 7.1 GHz at Vgs 0.5 and L 0.13 against 3.3 at L 0.2, typ table

* ----------------------------------------------------------------------------------------------------
* Precharge while stb is low
* ----------------------------------------------------------------------------------------------------
xpre_lp  lp     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ small, resets lp and ln well within the precharge
xpre_ln  ln     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ small, resets lp and ln well within the precharge
xpre_dp  dp     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ small, resets dp and dn well within the precharge
xpre_dn  dn     stb    vdd    vdd  sg13_lv_pmos w=1u      l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ small, resets dp and dn well within the precharge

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
