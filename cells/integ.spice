* ----------------------------------------------------------------------------------------------------
* integ.spice: auto-zeroed mirror-loaded integrator with coupled outputs
* ----------------------------------------------------------------------------------------------------
* A positive product pulls ia down, so outn is coupled from ia and outp from ib. No integration
* capacitor is added, because the devices already put about 160 fF on each node.

.subckt integ ia ib vbp vcmp az azb azc azcb rst rstb outp outn vdd vss

* ----------------------------------------------------------------------------------------------------
* Fixed sources
* ----------------------------------------------------------------------------------------------------
xpfa  ia  vbp  vdd  vdd  sg13_lv_pmos  w=80u   l=0.5u   ng=8  as=18.2p  ad=15.2p   ps=103.6u  pd=83.04u  $ 1.25 mA, 80% of the side, at Vov 0.4, ID/W 15, gm/ID 4.4 for low noise, L 0.5 typ table
xpfb  ib  vbp  vdd  vdd  sg13_lv_pmos  w=80u   l=0.5u   ng=8  as=18.2p  ad=15.2p   ps=103.6u  pd=83.04u  $ as xpfa

* ----------------------------------------------------------------------------------------------------
* Coarse dynamic sources, switched by azc
* ----------------------------------------------------------------------------------------------------
* azc opens at the falling clock edge, about 10 ns before the window. The fine loop then corrects
* what the coarse gates froze, noise and injection, and only its own small gm freezes noise at TRIG.
xpda  ia  ga   vdd  vdd  sg13_lv_pmos  w=14u   l=0.2u   ng=2  as=4.76p  ad=2.66p   ps=29.36u  pd=14.76u  $ 0.2 mA at Vov 0.27, ID/W 13, L 0.2 typ table; absorbs the side mismatch with 1.4 mS
xpdb  ib  gb   vdd  vdd  sg13_lv_pmos  w=14u   l=0.2u   ng=2  as=4.76p  ad=2.66p   ps=29.36u  pd=14.76u  $ as xpda
xnsa  ia  azc  ga   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  as=1.02p  ad=1.02p   ps=6.68u   pd=6.68u   $ Ron 1.5 kohm at Vgs-Vt 0.15, keeps the coarse loop damped
xnsb  ib  azc  gb   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  as=1.02p  ad=1.02p   ps=6.68u   pd=6.68u   $ as xnsa
xnua  ga  azcb ga   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p  ad=0.51p   ps=3.68u   pd=3.68u   $ half-size dummy of xnsa
xnub  gb  azcb gb   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p  ad=0.51p   ps=3.68u   pd=3.68u   $ as xnua
xcma  ga  vdd            cap_cmim      w=6u    l=6u                                                     $ 54 fF memory, with Ron inside the damping limit
xcmb  gb  vdd            cap_cmim      w=6u    l=6u                                                     $ as xcma

* ----------------------------------------------------------------------------------------------------
* Fine dynamic sources, switched by az
* ----------------------------------------------------------------------------------------------------
xpea  ia  fa   vdd  vdd  sg13_lv_pmos  w=6u    l=1u     ng=1  as=2.04p  ad=2.04p   ps=12.68u  pd=12.68u  $ 25 uA at Vov 0.3, gm/ID 6, L 1 typ table: 0.15 mS sets the noise that freezes at TRIG
xpeb  ib  fb   vdd  vdd  sg13_lv_pmos  w=6u    l=1u     ng=1  as=2.04p  ad=2.04p   ps=12.68u  pd=12.68u  $ as xpea
xnfa  ia  az   fa   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p   ps=2.68u   pd=2.68u   $ Ron about 4 kohm, loop overdamped with the 100 fF memory
xnfb  ib  az   fb   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p   ps=2.68u   pd=2.68u   $ as xnfa
xnga  fa  azb  fa   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p   ps=1.68u   pd=1.68u   $ half-size dummy of xnfa
xngb  fb  azb  fb   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p   ps=1.68u   pd=1.68u   $ as xnga
xcfa  fa  vdd            cap_cmim      w=8.2u  l=8.2u                                                   $ 100 fF memory, injection of xnfa under 1 mV on it
xcfb  fb  vdd            cap_cmim      w=8.2u  l=8.2u                                                   $ as xcfa

* ----------------------------------------------------------------------------------------------------
* Leak cancellation
* ----------------------------------------------------------------------------------------------------
* The follower drains and the loads leave about 0.7 mS on each node, and the held dynamic gate follows
* the node through its overlap capacitance. That would lose half the signal before the strobe. The
* cross-coupled pair cancels most of it for the differential mode only; more gm makes fast_cold
* regenerate.
* The pair's gates are AC-coupled to the opposite node and held at the nodes' common mode (km) until
* rst opens. Both devices then carry the same current whatever rest difference the loops leave between
* ia and ib, so the template's common-mode kick on the nodes in the window gives no differential
* current. With the gates wired to the opposite node, that rest difference set the two gm apart. The
* gates are released on rst rather than az, so that the az edges' kick on ka and kb is shared out
* through the closed switches.
xpca  ia  ka   vdd  vdd  sg13_lv_pmos  w=10.5u l=0.2u   ng=2  as=3.57p  ad=1.995p  ps=22.36u  pd=11.26u   $ gm 1.0 mS at 0.14 mA, gm/ID 7, L 0.2 typ table; 10.5u for the 0.85 coupling divider and ka wiring
xpcb  ib  kb   vdd  vdd  sg13_lv_pmos  w=10.5u l=0.2u   ng=2  as=3.57p  ad=1.995p  ps=22.36u  pd=11.26u   $ as xpca
xcka  ib    ka             cap_cmim      w=11.5u l=11.5u                                                  $ 200 fF against about 35 fF of gate and wiring on ka: 0.85 of the node swing reaches the gate
xckb  ia    kb             cap_cmim      w=11.5u l=11.5u                                                  $ as xcka
xrma  ia    km   vss       rhigh         w=0.5u  l=12.5u                                                  $ 40 kohm each: km follows the nodes' common mode within 0.4 ns; 12 uS across the nodes
xrmb  ib    km   vss       rhigh         w=0.5u  l=12.5u                                                  $ as xrma
xska  ka  rst  km   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p ad=0.102p  ps=1.28u   pd=1.28u   $ small: its charge lands on 240 fF, opens with rst at the window's start
xskb  kb  rst  km   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p ad=0.102p  ps=1.28u   pd=1.28u   $ as xska
xsda  ka  rstb ka   vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1  as=0.051p ad=0.051p  ps=0.98u   pd=0.98u   $ half-size dummy of xska
xsdb  kb  rstb kb   vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1  as=0.051p ad=0.051p  ps=0.98u   pd=0.98u   $ as xsda

* ----------------------------------------------------------------------------------------------------
* Coupling and reset
* ----------------------------------------------------------------------------------------------------
xcsa  ia    outn           cap_cmim      w=10u   l=10u                                                    $ 150 fF, 0.78 divider into the 43 fF of the comparator in the window
xcsb  ib    outp           cap_cmim      w=10u   l=10u                                                    $ as xcsa
xpra  outn  rstb vcmp vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p   ps=2.68u   pd=2.68u   $ Ron 3 kohm at Vsg 0.85, small for low injection
xprb  outp  rstb vcmp vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p   ps=2.68u   pd=2.68u   $ as xpra

.ends integ
