* ----------------------------------------------------------------------------------------------------
* tgen.spice: template monocycle generator with coded delay
* ----------------------------------------------------------------------------------------------------
* In slot 1 a limited current is pulled from dn1 and pushed into up1, and in slot 2 from dn2 and into up2.
* MOS capacitors couple these nodes to tn and tp, and resistors return tn and tp to vxt. Two complementary
* edge chains (a, b) time the slots. Each level takes its input from the other chain, so a slot lasts one
* level delay whatever the skew between the chains.

.subckt tgen clk code0 code1 code2 vxt tp tn tap0 tap1 tap2 tap3 vdd vss

* ----------------------------------------------------------------------------------------------------
* input buffer
* ----------------------------------------------------------------------------------------------------
xbi1n      ck1     clk     vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ unit, light load on the 50 ohm clock, FO1 26 ps typ (inverter_delay.csv)
xbi1p      ck1     clk     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xbi1n
xbi2n      ck2     ck1     vss     vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 2x, FO2 from xbi1
xbi2p      ck2     ck1     vdd     vdd     sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as xbi2n
* wire loads, estimated
cw_ck1     ck1     vss     2f
cw_ck2     ck2     vss     2f

* ----------------------------------------------------------------------------------------------------
* delay bank
* ----------------------------------------------------------------------------------------------------
xbdn       bank    ck2     vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ unit: its pull-down and the unit capacitor set the delay step
xbdp       bank    ck2     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xbdn
xsw0_0     bank    code0   bc0_0   vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ bank switch, on-resistance small against xbdn
xsw1_0     bank    code1   bc1_0   vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xsw0_0
xsw1_1     bank    code1   bc1_1   vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xsw0_0
xsw2_0     bank    code2   bc2_0   vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xsw0_0
xsw2_1     bank    code2   bc2_1   vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xsw0_0
xsw2_2     bank    code2   bc2_2   vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xsw0_0
xsw2_3     bank    code2   bc2_3   vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xsw0_0
xcb0n      codeb0  code0   vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ static code inverter, minimum size
xcb0p      codeb0  code0   vdd     vdd     sg13_lv_pmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcb0n
xcb1n      codeb1  code1   vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcb0n
xcb1p      codeb1  code1   vdd     vdd     sg13_lv_pmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcb0n
xcb2n      codeb2  code2   vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcb0n
xcb2p      codeb2  code2   vdd     vdd     sg13_lv_pmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcb0n
xsr0_0     bc0_0   codeb0  vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ holds an unused bank capacitor at vss, so that no node floats
xsr1_0     bc1_0   codeb1  vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xsr0_0
xsr1_1     bc1_1   codeb1  vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xsr0_0
xsr2_0     bc2_0   codeb2  vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xsr0_0
xsr2_1     bc2_1   codeb2  vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xsr0_0
xsr2_2     bc2_2   codeb2  vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xsr0_0
xsr2_3     bc2_3   codeb2  vss     vss     sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xsr0_0
xcb0_0     bc0_0   vss     cap_cmim w=1.9u l=1.9u                                                                           $ unit bank capacitor: 1, 2 and 4 units for code0, code1 and code2
xcb1_0     bc1_0   vss     cap_cmim w=1.9u l=1.9u                                                                           $ as xcb0_0
xcb1_1     bc1_1   vss     cap_cmim w=1.9u l=1.9u                                                                           $ as xcb0_0
xcb2_0     bc2_0   vss     cap_cmim w=1.9u l=1.9u                                                                           $ as xcb0_0
xcb2_1     bc2_1   vss     cap_cmim w=1.9u l=1.9u                                                                           $ as xcb0_0
xcb2_2     bc2_2   vss     cap_cmim w=1.9u l=1.9u                                                                           $ as xcb0_0
xcb2_3     bc2_3   vss     cap_cmim w=1.9u l=1.9u                                                                           $ as xcb0_0
* wire loads, estimated
cw_codeb0  codeb0  vss     1f
cw_codeb1  codeb1  vss     1f
cw_codeb2  codeb2  vss     1f
cw_bank    bank    vss     4f

* ----------------------------------------------------------------------------------------------------
* re-sharpening and trig
* ----------------------------------------------------------------------------------------------------
xrs1n      rs1     bank    vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ unit, keeps the bank node light
xrs1p      rs1     bank    vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xrs1n
xrs2n      rs2     rs1     vss     vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 2x, FO2
xrs2p      rs2     rs1     vdd     vdd     sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as xrs2n
xrs3n      tap0    rs2     vss     vss     sg13_lv_nmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ 4x, drives the chain, the tap0 gate and its wire
xrs3p      tap0    rs2     vdd     vdd     sg13_lv_pmos w=4u     l=0.13u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ as xrs3n
* wire loads, estimated
cw_rs1     rs1     vss     2f
cw_rs2     rs2     vss     2f
cw_tap0    tap0    vss     4f

* ----------------------------------------------------------------------------------------------------
* tapped delay chain
* ----------------------------------------------------------------------------------------------------
xch1n      c1      tap0    vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ unit chain stage, its delay set by the load
xch1p      c1      tap0    vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln1      vss     c1      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ MOS load, about FO12, stage near 125 ps typ (FO4 48 ps, inverter_delay.csv)
xclp1      vdd     c1      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ MOS load, same gate area as xcln1
xch2n      c2      c1      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch2p      c2      c1      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln2      vss     c2      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp2      vdd     c2      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch3n      c3      c2      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch3p      c3      c2      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln3      vss     c3      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp3      vdd     c3      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch4n      c4      c3      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch4p      c4      c3      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln4      vss     c4      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp4      vdd     c4      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch5n      c5      c4      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch5p      c5      c4      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln5      vss     c5      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp5      vdd     c5      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch6n      c6      c5      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch6p      c6      c5      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln6      vss     c6      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp6      vdd     c6      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch7n      c7      c6      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch7p      c7      c6      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln7      vss     c7      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp7      vdd     c7      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch8n      c8      c7      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch8p      c8      c7      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln8      vss     c8      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp8      vdd     c8      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch9n      c9      c8      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch9p      c9      c8      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln9      vss     c9      vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp9      vdd     c9      vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch10n     c10     c9      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch10p     c10     c9      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln10     vss     c10     vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp10     vdd     c10     vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch11n     c11     c10     vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch11p     c11     c10     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln11     vss     c11     vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp11     vdd     c11     vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch12n     c12     c11     vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch12p     c12     c11     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln12     vss     c12     vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp12     vdd     c12     vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch13n     c13     c12     vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch13p     c13     c12     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln13     vss     c13     vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp13     vdd     c13     vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch14n     c14     c13     vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch14p     c14     c13     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln14     vss     c14     vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp14     vdd     c14     vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
xch15n     c15     c14     vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xch1n
xch15p     c15     c14     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xch1n
xcln15     vss     c15     vss     vss     sg13_lv_nmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xcln1
xclp15     vdd     c15     vdd     vdd     sg13_lv_pmos w=0.7u   l=1u     ng=1  as=0.238p ad=0.238p ps=2.08u pd=2.08u       $ as xclp1
* wire loads, estimated
cw_c1      c1      vss     2f
cw_c2      c2      vss     2f
cw_c3      c3      vss     2f
cw_c4      c4      vss     2f
cw_c5      c5      vss     2f
cw_c6      c6      vss     2f
cw_c7      c7      vss     2f
cw_c8      c8      vss     2f
cw_c9      c9      vss     2f
cw_c10     c10     vss     2f
cw_c11     c11     vss     2f
cw_c12     c12     vss     2f
cw_c13     c13     vss     2f
cw_c14     c14     vss     2f
cw_c15     c15     vss     2f

* ----------------------------------------------------------------------------------------------------
* tap buffers
* ----------------------------------------------------------------------------------------------------
xtb1n      tap1    c3      vss     vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 2x, sharpens the slow chain edge and drives one gate
xtb1p      tap1    c3      vdd     vdd     sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as xtb1n
xtb2n      tap2    c11     vss     vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xtb1n
xtb2p      tap2    c11     vdd     vdd     sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as xtb1n
xtb3n      tap3    c15     vss     vss     sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xtb1n
xtb3p      tap3    c15     vdd     vdd     sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as xtb1n
* wire loads, estimated
cw_tap1    tap1    vss     4f
cw_tap2    tap2    vss     4f
cw_tap3    tap3    vss     4f

* ----------------------------------------------------------------------------------------------------
* edge split
* ----------------------------------------------------------------------------------------------------
xfan       fa      c5      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ unit, sharpens the slow chain edge
xfap       fa      c5      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xfan
xfbn       fb      fa      vss     vss     sg13_lv_nmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ 4x, drives both paths of the split at about FO2
xfbp       fb      fa      vdd     vdd     sg13_lv_pmos w=4u     l=0.13u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ as xfbn
xea1n      ea1     fb      vss     vss     sg13_lv_nmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ three stages to a0 against two slower ones to b0, so a0 rises as b0 falls
xea1p      ea1     fb      vdd     vdd     sg13_lv_pmos w=4u     l=0.13u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ as xea1n
xea2n      ea2     ea1     vss     vss     sg13_lv_nmos w=4u     l=0.13u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u         $ taper of 2 to xa0
xea2p      ea2     ea1     vdd     vdd     sg13_lv_pmos w=8u     l=0.13u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u        $ as xea2n
xa0n       a0      ea2     vss     vss     sg13_lv_nmos w=12u    l=0.13u  ng=3  as=2.88p ad=2.88p ps=17.44u pd=17.44u       $ drives a switch of dn1, level b1 and the hold pair at about FO2.5
xa0p       a0      ea2     vdd     vdd     sg13_lv_pmos w=24u    l=0.13u  ng=3  as=5.76p ad=5.76p ps=33.44u pd=33.44u       $ as xa0n
xeb1n      eb1     fb      vss     vss     sg13_lv_nmos w=2u     l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as xea1n, at FO7 into xb0
xeb1p      eb1     fb      vdd     vdd     sg13_lv_pmos w=4u     l=0.13u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ as xea1n
xb0n       b0      eb1     vss     vss     sg13_lv_nmos w=14u    l=0.13u  ng=4  as=3.71p ad=2.66p ps=23.12u pd=15.52u       $ drives a switch of up1, level a1 and the hold pair at about FO2
xb0p       b0      eb1     vdd     vdd     sg13_lv_pmos w=28u    l=0.13u  ng=4  as=7.42p ad=5.32p ps=44.12u pd=29.52u       $ as xb0n
xha0n      a0      b0      vss     vss     sg13_lv_nmos w=3u     l=0.13u  ng=1  as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ hold pair, a quarter of xa0: a0 and b0 cross together, so tp and tn start together
xha0p      a0      b0      vdd     vdd     sg13_lv_pmos w=6u     l=0.13u  ng=1  as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ as xha0n
xhb0n      b0      a0      vss     vss     sg13_lv_nmos w=3u     l=0.13u  ng=1  as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ as xha0n
xhb0p      b0      a0      vdd     vdd     sg13_lv_pmos w=6u     l=0.13u  ng=1  as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ as xha0n
xla0       vss     a0      vss     vss     sg13_lv_nmos w=62.4u  l=0.13u  ng=12 as=13.42p ad=11.86p ps=77.96u pd=66.96u      $ gate load: a0 turns the pull-downs on as late as b0 turns on the slower push-ups, so the common mode of tp and tn integrates to about zero at typ
* wire loads, estimated
cw_fa      fa      vss     2f
cw_fb      fb      vss     2f
cw_ea1     ea1     vss     2f
cw_ea2     ea2     vss     2f
cw_eb1     eb1     vss     2f
cw_a0      a0      vss     3f
cw_b0      b0      vss     3f

* ----------------------------------------------------------------------------------------------------
* slot levels, each taken from the other chain
* ----------------------------------------------------------------------------------------------------
xa1xn      a1x     b0      vss     vss     sg13_lv_nmos w=8u     l=0.13u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u        $ two stages a level: edges near 20 ps at a level delay near 55 ps typ
xa1xp      a1x     b0      vdd     vdd     sg13_lv_pmos w=16u    l=0.13u  ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u       $ as xa1xn
xa1n       a1      a1x     vss     vss     sg13_lv_nmos w=18u    l=0.13u  ng=4  as=4.77p ad=3.42p ps=29.12u pd=19.52u       $ drives a switch of dn1 and of up2 (79u of gate) and level b2 at about FO2
xa1p       a1      a1x     vdd     vdd     sg13_lv_pmos w=36u    l=0.13u  ng=4  as=9.54p ad=6.84p ps=56.12u pd=37.52u       $ as xa1n
xb1xn      b1x     a0      vss     vss     sg13_lv_nmos w=8u     l=0.13u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u        $ as xa1xn
xb1xp      b1x     a0      vdd     vdd     sg13_lv_pmos w=16u    l=0.13u  ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u       $ as xa1xn
xb1n       b1      b1x     vss     vss     sg13_lv_nmos w=18u    l=0.13u  ng=4  as=4.77p ad=3.42p ps=29.12u pd=19.52u       $ as xa1n
xb1p       b1      b1x     vdd     vdd     sg13_lv_pmos w=36u    l=0.13u  ng=4  as=9.54p ad=6.84p ps=56.12u pd=37.52u       $ as xa1n
xa2xn      a2x     b1      vss     vss     sg13_lv_nmos w=8u     l=0.13u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u        $ as xa1xn
xa2xp      a2x     b1      vdd     vdd     sg13_lv_pmos w=16u    l=0.13u  ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u       $ as xa1xn
xa2n       a2      a2x     vss     vss     sg13_lv_nmos w=18u    l=0.13u  ng=4  as=4.77p ad=3.42p ps=29.12u pd=19.52u       $ as xa1n
xa2p       a2      a2x     vdd     vdd     sg13_lv_pmos w=36u    l=0.13u  ng=4  as=9.54p ad=6.84p ps=56.12u pd=37.52u       $ as xa1n
xb2xn      b2x     a1      vss     vss     sg13_lv_nmos w=8u     l=0.13u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u        $ as xa1xn
xb2xp      b2x     a1      vdd     vdd     sg13_lv_pmos w=16u    l=0.13u  ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u       $ as xa1xn
xb2n       b2      b2x     vss     vss     sg13_lv_nmos w=18u    l=0.13u  ng=4  as=4.77p ad=3.42p ps=29.12u pd=19.52u       $ as xa1n
xb2p       b2      b2x     vdd     vdd     sg13_lv_pmos w=36u    l=0.13u  ng=4  as=9.54p ad=6.84p ps=56.12u pd=37.52u       $ as xa1n
xlb2       vss     b2      vss     vss     sg13_lv_nmos w=24u    l=0.13u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u       $ as xla0: b2 drives a 28u NMOS switch, a2 a 55u PMOS one
* wire loads, estimated
cw_a1x     a1x     vss     1f
cw_b1x     b1x     vss     1f
cw_a2x     a2x     vss     1f
cw_b2x     b2x     vss     1f
cw_a1      a1      vss     3f
cw_b1      b1      vss     3f
cw_a2      a2      vss     3f
cw_b2      b2      vss     3f

* ----------------------------------------------------------------------------------------------------
* pmos limit bias
* ----------------------------------------------------------------------------------------------------
xrefn      vbl     vxt     vss     vss     sg13_lv_nmos w=0.6u   l=0.13u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ at vxt, the current density of the follower replica in bias
xrlp       vbl     vbl     vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ diode, 1/144 of xlup1
xcbl       vdd     vbl     vdd     vdd     sg13_lv_pmos w=20u    l=2u     ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u           $ MOS capacitor, about 0.5 pF: holds vbl while the limits switch
* wire loads, estimated
cw_vbl     vbl     vss     2f

* ----------------------------------------------------------------------------------------------------
* slot drivers
* ----------------------------------------------------------------------------------------------------
* dn1 and dn2: pulled down in slot 1 (a0 high, a1 high) and slot 2 (b1 high, b2 high)
xsdn1e     dn1     a1      sw_dn1  vss     sg13_lv_nmos w=24u    l=0.13u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u       $ cascode switch pair, about 70 uA/um in the slot
xsdn1s     sw_dn1  a0      lim_dn1 vss     sg13_lv_nmos w=24u    l=0.13u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u       $ as xsdn1e
xldn1      lim_dn1 vxt     vss     vss     sg13_lv_nmos w=72u    l=0.13u  ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u     $ at vxt, 3x the switch: sized with the switches for about 250 mV of template
xrdn1      dn1     vss     vdd     vdd     sg13_lv_pmos w=1u     l=0.5u   ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ weak restore to vdd between pulses
xkdn1      sw_dn1  vxt     vss     vss     sg13_lv_nmos w=0.15u  l=1u     ng=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ about 1 uA: rest level of the switch node, so the first pulse after power-up is as the others
xqdn1      vss     sw_dn1  vss     vss     sg13_lv_nmos w=8.1u   l=0.5u   ng=4  as=2.1465p ad=1.539p ps=14.27u pd=9.62u     $ charge that the switch node brings into the slot: sets the supply slope of the amplitude
xsdn2e     dn2     b2      sw_dn2  vss     sg13_lv_nmos w=27.6u  l=0.13u  ng=12 as=5.934p ad=5.244p ps=37.36u pd=32.16u     $ 1.15x xsdn1e: slot 2 starts from the first lobe, so it takes more charge for an equal lobe
xsdn2s     sw_dn2  b1      lim_dn2 vss     sg13_lv_nmos w=27.6u  l=0.13u  ng=12 as=5.934p ad=5.244p ps=37.36u pd=32.16u     $ as xsdn2e
xldn2      lim_dn2 vxt     vss     vss     sg13_lv_nmos w=82.8u  l=0.13u  ng=36 as=16.422p ad=15.732p ps=101.68u pd=96.48u  $ 1.15x xldn1, see xsdn2e
xrdn2      dn2     vss     vdd     vdd     sg13_lv_pmos w=1u     l=0.5u   ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xrdn1
xkdn2      sw_dn2  vxt     vss     vss     sg13_lv_nmos w=0.15u  l=1u     ng=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ as xkdn1
xqdn2      vss     sw_dn2  vss     vss     sg13_lv_nmos w=8.1u   l=0.5u   ng=4  as=2.1465p ad=1.539p ps=14.27u pd=9.62u     $ as xqdn1
* up1 and up2: pushed up in slot 1 (b0 low, b1 low) and slot 2 (a1 low, a2 low)
xsup1e     up1     b1      sw_up1  vdd     sg13_lv_pmos w=48u    l=0.13u  ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u       $ cascode switch pair, 2x xsdn1e for the PMOS mobility
xsup1s     sw_up1  b0      lim_up1 vdd     sg13_lv_pmos w=48u    l=0.13u  ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u       $ as xsup1e
xlup1      lim_up1 vbl     vdd     vdd     sg13_lv_pmos w=144u   l=0.13u  ng=72 as=27.96p ad=27.36p ps=175.96u pd=171.36u   $ at vbl, 3x the switch, as xldn1
xrup1      up1     vdd     vss     vss     sg13_lv_nmos w=0.5u   l=0.5u   ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ weak restore to vss between pulses
xkup1      sw_up1  vbl     vdd     vdd     sg13_lv_pmos w=0.3u   l=1u     ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xkdn1
xqup1      vdd     sw_up1  vdd     vdd     sg13_lv_pmos w=11u    l=0.5u   ng=5  as=2.42p ad=2.42p ps=15.4u pd=15.4u         $ as xqdn1, 1.4x for the lower rest level
xsup2e     up2     a2      sw_up2  vdd     sg13_lv_pmos w=55.2u  l=0.13u  ng=24 as=11.178p ad=10.488p ps=69.52u pd=64.32u   $ 1.15x xsup1e, see xsdn2e
xsup2s     sw_up2  a1      lim_up2 vdd     sg13_lv_pmos w=55.2u  l=0.13u  ng=24 as=11.178p ad=10.488p ps=69.52u pd=64.32u   $ as xsup2e
xlup2      lim_up2 vbl     vdd     vdd     sg13_lv_pmos w=165.6u l=0.13u  ng=72 as=32.154p ad=31.464p ps=198.16u pd=192.96u $ 1.15x xlup1, see xsdn2e
xrup2      up2     vdd     vss     vss     sg13_lv_nmos w=0.5u   l=0.5u   ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xrup1
xkup2      sw_up2  vbl     vdd     vdd     sg13_lv_pmos w=0.3u   l=1u     ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xkdn1
xqup2      vdd     sw_up2  vdd     vdd     sg13_lv_pmos w=11u    l=0.5u   ng=5  as=2.42p ad=2.42p ps=15.4u pd=15.4u         $ as xqup1
* wire loads, estimated
cw_sw_dn1  sw_dn1  vss     1f
cw_lim_dn1 lim_dn1 vss     1f
cw_dn1     dn1     vss     3f
cw_sw_dn2  sw_dn2  vss     1f
cw_lim_dn2 lim_dn2 vss     1f
cw_dn2     dn2     vss     3f
cw_sw_up1  sw_up1  vss     1f
cw_lim_up1 lim_up1 vss     1f
cw_up1     up1     vss     3f
cw_sw_up2  sw_up2  vss     1f
cw_lim_up2 lim_up2 vss     1f
cw_up2     up2     vss     3f

* ----------------------------------------------------------------------------------------------------
* differentiators
* ----------------------------------------------------------------------------------------------------
xcup1      tp      up1     tp      tp      sg13_lv_pmos w=48u    l=1u     ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u       $ MOS capacitor, well on tp: 48u x 1u keeps the drive node swing near 0.2 V
xcdn2      tp      dn2     tp      tp      sg13_lv_pmos w=48u    l=1u     ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u       $ as xcup1
xcdn1      tn      dn1     tn      tn      sg13_lv_pmos w=48u    l=1u     ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u       $ as xcup1
xcup2      tn      up2     tn      tn      sg13_lv_pmos w=48u    l=1u     ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u       $ as xcup1
xrp        tp      vxt     vss     rppd w=2u l=0.9u                                                                         $ 151 ohm: with about 150 fF at tp, a time constant under half a slot
xrn        tn      vxt     vss     rppd w=2u l=0.9u                                                                         $ as xrp
* wire loads, estimated
cw_tp      tp      vss     5f
cw_tn      tn      vss     5f

.ends tgen
