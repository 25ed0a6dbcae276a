* ----------------------------------------------------------------------------------------------------
* tgen.spice: template monocycle generator with coded delay
* ----------------------------------------------------------------------------------------------------

.subckt tgen clk code0 code1 code2 vxt tp tn tap0 tap1 tap2 tap3 vdd vss

* ----------------------------------------------------------------------------------------------------
* input buffer
* ----------------------------------------------------------------------------------------------------
xbi1n     ck1    clk    vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, FO1 26 ps typ in inverter_delay.csv, light load on the 50 ohm clock
xbi1p     ck1    clk    vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, FO1 26 ps typ in inverter_delay.csv, light load on the 50 ohm clock
xbi2n     ck2    ck1    vss    vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ size 2, FO2 from bi1, about 35 ps typ
xbi2p     ck2    ck1    vdd    vdd    sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                          $ size 2, FO2 from bi1, about 35 ps typ
cw_ck1    ck1    vss    2f                                                                                                               $ estimated wire load
cw_ck2    ck2    vss    2f                                                                                                               $ estimated wire load

* ----------------------------------------------------------------------------------------------------
* delay bank
* ----------------------------------------------------------------------------------------------------
xbdn      bank   ck2    vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, its pull-down and the unit cap set the step, falls on clk rise
xbdp      bank   ck2    vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, its pull-down and the unit cap set the step, falls on clk rise
xsw0_0    bank   code0  bc0_0  vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit switch, 1 in bit 0 for a binary ratio, on-resistance small against the driver
xsw1_0    bank   code1  bc1_0  vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit switch, 2 in bit 1 for a binary ratio, on-resistance small against the driver
xsw1_1    bank   code1  bc1_1  vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit switch, 2 in bit 1 for a binary ratio, on-resistance small against the driver
xsw2_0    bank   code2  bc2_0  vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit switch, 4 in bit 2 for a binary ratio, on-resistance small against the driver
xsw2_1    bank   code2  bc2_1  vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit switch, 4 in bit 2 for a binary ratio, on-resistance small against the driver
xsw2_2    bank   code2  bc2_2  vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit switch, 4 in bit 2 for a binary ratio, on-resistance small against the driver
xsw2_3    bank   code2  bc2_3  vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit switch, 4 in bit 2 for a binary ratio, on-resistance small against the driver
xcb0n     codeb0 code0  vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ static, minimum size
xcb0p     codeb0 code0  vdd    vdd    sg13_lv_pmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ static, minimum size
cw_codeb0 codeb0 vss    1f                                                                                                               $ estimated wire load
xcb1n     codeb1 code1  vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ static, minimum size
xcb1p     codeb1 code1  vdd    vdd    sg13_lv_pmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ static, minimum size
cw_codeb1 codeb1 vss    1f                                                                                                               $ estimated wire load
xcb2n     codeb2 code2  vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ static, minimum size
xcb2p     codeb2 code2  vdd    vdd    sg13_lv_pmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ static, minimum size
cw_codeb2 codeb2 vss    1f                                                                                                               $ estimated wire load
xsr0_0    bc0_0  codeb0 vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ holds an unused cap at vss so that no node floats
xsr1_0    bc1_0  codeb1 vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ holds an unused cap at vss so that no node floats
xsr1_1    bc1_1  codeb1 vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ holds an unused cap at vss so that no node floats
xsr2_0    bc2_0  codeb2 vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ holds an unused cap at vss so that no node floats
xsr2_1    bc2_1  codeb2 vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ holds an unused cap at vss so that no node floats
xsr2_2    bc2_2  codeb2 vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ holds an unused cap at vss so that no node floats
xsr2_3    bc2_3  codeb2 vss    vss    sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                                        $ holds an unused cap at vss so that no node floats
xcb0_0    bc0_0  vss    cap_cmim w=1.9u l=1.9u                                                                                                $ unit cap, 1 per bit 0
xcb1_0    bc1_0  vss    cap_cmim w=1.9u l=1.9u                                                                                                $ unit cap, 2 per bit 1
xcb1_1    bc1_1  vss    cap_cmim w=1.9u l=1.9u                                                                                                $ unit cap, 2 per bit 1
xcb2_0    bc2_0  vss    cap_cmim w=1.9u l=1.9u                                                                                                $ unit cap, 4 per bit 2
xcb2_1    bc2_1  vss    cap_cmim w=1.9u l=1.9u                                                                                                $ unit cap, 4 per bit 2
xcb2_2    bc2_2  vss    cap_cmim w=1.9u l=1.9u                                                                                                $ unit cap, 4 per bit 2
xcb2_3    bc2_3  vss    cap_cmim w=1.9u l=1.9u                                                                                                $ unit cap, 4 per bit 2
cw_bank   bank   vss    4f                                                                                                               $ estimated wire load

* ----------------------------------------------------------------------------------------------------
* re-sharpening and trig
* ----------------------------------------------------------------------------------------------------
xrs1n     rs1    bank   vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, keeps the bank node light
xrs1p     rs1    bank   vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, keeps the bank node light
xrs2n     rs2    rs1    vss    vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ size 2, FO2
xrs2p     rs2    rs1    vdd    vdd    sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                          $ size 2, FO2
xrs3n     tap0   rs2    vss    vss    sg13_lv_nmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                          $ size 4, drives the chain, the tap0 gate and its wire
xrs3p     tap0   rs2    vdd    vdd    sg13_lv_pmos w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                                          $ size 4, drives the chain, the tap0 gate and its wire
cw_rs1    rs1    vss    2f                                                                                                               $ estimated wire load
cw_rs2    rs2    vss    2f                                                                                                               $ estimated wire load
cw_tap0   tap0   vss    4f                                                                                                               $ estimated wire load

* ----------------------------------------------------------------------------------------------------
* tapped delay chain
* ----------------------------------------------------------------------------------------------------
xch1n     c1     tap0   vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch1p     c1     tap0   vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln1     vss    c1     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp1     vdd    c1     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c1     c1     vss    2f                                                                                                               $ estimated wire load
xch2n     c2     c1     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch2p     c2     c1     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln2     vss    c2     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp2     vdd    c2     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c2     c2     vss    2f                                                                                                               $ estimated wire load
xch3n     c3     c2     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch3p     c3     c2     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln3     vss    c3     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp3     vdd    c3     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c3     c3     vss    2f                                                                                                               $ estimated wire load
xch4n     c4     c3     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch4p     c4     c3     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln4     vss    c4     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp4     vdd    c4     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c4     c4     vss    2f                                                                                                               $ estimated wire load
xch5n     c5     c4     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch5p     c5     c4     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln5     vss    c5     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp5     vdd    c5     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c5     c5     vss    2f                                                                                                               $ estimated wire load
xch6n     c6     c5     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch6p     c6     c5     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln6     vss    c6     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp6     vdd    c6     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c6     c6     vss    2f                                                                                                               $ estimated wire load
xch7n     c7     c6     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch7p     c7     c6     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln7     vss    c7     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp7     vdd    c7     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c7     c7     vss    2f                                                                                                               $ estimated wire load
xch8n     c8     c7     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch8p     c8     c7     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln8     vss    c8     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp8     vdd    c8     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c8     c8     vss    2f                                                                                                               $ estimated wire load
xch9n     c9     c8     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch9p     c9     c8     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln9     vss    c9     vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp9     vdd    c9     vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c9     c9     vss    2f                                                                                                               $ estimated wire load
xch10n    c10    c9     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch10p    c10    c9     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln10    vss    c10    vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp10    vdd    c10    vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c10    c10    vss    2f                                                                                                               $ estimated wire load
xch11n    c11    c10    vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch11p    c11    c10    vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln11    vss    c11    vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp11    vdd    c11    vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c11    c11    vss    2f                                                                                                               $ estimated wire load
xch12n    c12    c11    vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch12p    c12    c11    vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln12    vss    c12    vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp12    vdd    c12    vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c12    c12    vss    2f                                                                                                               $ estimated wire load
xch13n    c13    c12    vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch13p    c13    c12    vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln13    vss    c13    vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp13    vdd    c13    vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c13    c13    vss    2f                                                                                                               $ estimated wire load
xch14n    c14    c13    vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch14p    c14    c13    vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln14    vss    c14    vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp14    vdd    c14    vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c14    c14    vss    2f                                                                                                               $ estimated wire load
xch15n    c15    c14    vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, stage delay set by its load
xch15p    c15    c14    vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, stage delay set by its load
xcln15    vss    c15    vss    vss    sg13_lv_nmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, about FO12, stage near 125 ps typ (FO4 48 ps in inverter_delay.csv)
xclp15    vdd    c15    vdd    vdd    sg13_lv_pmos w=0.7u   l=1u     ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u                                        $ load, same gate area as the nmos load
cw_c15    c15    vss    2f                                                                                                               $ estimated wire load

* ----------------------------------------------------------------------------------------------------
* tap buffers
* ----------------------------------------------------------------------------------------------------
xtb1n     tap1   c3     vss    vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ size 2, sharpens the slow chain edge and drives one gate
xtb1p     tap1   c3     vdd    vdd    sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                          $ size 2, sharpens the slow chain edge and drives one gate
cw_tap1   tap1   vss    4f                                                                                                               $ estimated wire load
xtb2n     tap2   c11    vss    vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ size 2, sharpens the slow chain edge and drives one gate
xtb2p     tap2   c11    vdd    vdd    sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                          $ size 2, sharpens the slow chain edge and drives one gate
cw_tap2   tap2   vss    4f                                                                                                               $ estimated wire load
xtb3n     tap3   c15    vss    vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ size 2, sharpens the slow chain edge and drives one gate
xtb3p     tap3   c15    vdd    vdd    sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                          $ size 2, sharpens the slow chain edge and drives one gate
cw_tap3   tap3   vss    4f                                                                                                               $ estimated wire load

* ----------------------------------------------------------------------------------------------------
* pulse former
* ----------------------------------------------------------------------------------------------------
xfan      fa     c5     vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                          $ unit size, sharpens the slow chain edge
xfap      fa     c5     vdd    vdd    sg13_lv_pmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ unit size, sharpens the slow chain edge
xfbn      fb     fa     vss    vss    sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                          $ taper of about 3 to the edge chain
xfbp      fb     fa     vdd    vdd    sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                          $ taper of about 3 to the edge chain
xfcn      fc     fb     vss    vss    sg13_lv_nmos w=6u     l=0.13u  ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u                                          $ 2x unit, drives the 3x edge inverter at about FO3
xfcp      fc     fb     vdd    vdd    sg13_lv_pmos w=12u     l=0.13u  ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u                                          $ 2x unit, drives the 3x edge inverter at about FO3
cw_fa     fa     vss    2f                                                                                                               $ estimated wire load
cw_fb     fb     vss    2f                                                                                                               $ estimated wire load
cw_fc     fc     vss    2f                                                                                                               $ estimated wire load
xe1n      e1     fc     vss    vss    sg13_lv_nmos w=9u     l=0.13u  ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u                                          $ edge inverter, 3x so the x buffers keep sharp edges
xe1p      e1     fc     vdd    vdd    sg13_lv_pmos w=18u     l=0.13u  ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u                                        $ edge inverter, 3x so the x buffers keep sharp edges
xe2n      e2     e1     vss    vss    sg13_lv_nmos w=4.8u   l=0.13u  ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u                                        $ its delay after e1 sets the pulse width and so the spectral peak (5.2 GHz at typ)
xe2p      e2     e1     vdd    vdd    sg13_lv_pmos w=9.6u   l=0.13u  ng=3 as=2.304p ad=2.304p ps=14.24u pd=14.24u                                        $ its delay after e1 sets the pulse width and so the spectral peak (5.2 GHz at typ)
xxin      x      e1     vss    vss    sg13_lv_nmos w=12u     l=0.13u  ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u                                          $ drives two 3x nand inputs at about FO3, inverter table
xxip      x      e1     vdd    vdd    sg13_lv_pmos w=24u     l=0.13u  ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u                                        $ drives two 3x nand inputs at about FO3, inverter table
xyin      y      e2     vss    vss    sg13_lv_nmos w=12u     l=0.13u  ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u                                          $ drives two 3x nand inputs at about FO3, inverter table
xyip      y      e2     vdd    vdd    sg13_lv_pmos w=24u     l=0.13u  ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u                                        $ drives two 3x nand inputs at about FO3, inverter table
cw_e1     e1     vss    2f                                                                                                               $ estimated wire load
cw_e2     e2     vss    2f                                                                                                               $ estimated wire load
cw_x      x      vss    2f                                                                                                               $ estimated wire load
cw_y      y      vss    2f                                                                                                               $ estimated wire load

* ----------------------------------------------------------------------------------------------------
* drivers and differentiators
* ----------------------------------------------------------------------------------------------------
xnan1     ga     x      nam    vss    sg13_lv_nmos w=18u     l=0.13u  ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u                                        $ series pull-down, 3x so ga keeps a sharp fall into the 6x driver
xnan2     nam    y      vss    vss    sg13_lv_nmos w=18u     l=0.13u  ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u                                        $ series pull-down, 3x so ga keeps a sharp fall into the 6x driver
xnap1     ga     x      vdd    vdd    sg13_lv_pmos w=12u     l=0.13u  ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u                                          $ parallel pull-up, 3x with the pull-down
xnap2     ga     y      vdd    vdd    sg13_lv_pmos w=12u     l=0.13u  ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u                                          $ parallel pull-up, 3x with the pull-down
cw_nam    nam    vss    1f                                                                                                               $ estimated wire load
xnbn1     pg     x      nbm    vss    sg13_lv_nmos w=18u     l=0.13u  ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u                                        $ series pull-down, 3x so pg keeps a sharp fall into the 6x pass gate
xnbn2     nbm    y      vss    vss    sg13_lv_nmos w=18u     l=0.13u  ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u                                        $ series pull-down, 3x so pg keeps a sharp fall into the 6x pass gate
xnbp1     pg     x      vdd    vdd    sg13_lv_pmos w=12u     l=0.13u  ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u                                          $ parallel pull-up, 3x with the pull-down
xnbp2     pg     y      vdd    vdd    sg13_lv_pmos w=12u     l=0.13u  ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u                                          $ parallel pull-up, 3x with the pull-down
cw_nbm    nbm    vss    1f                                                                                                               $ estimated wire load
xdpn      pp     ga     vss    vss    sg13_lv_nmos w=24u     l=0.13u  ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u                                          $ 12 um2 of MOS capacitor and 100 fF of follower gates: 6x unit-4 for 20 to 30 ps edges, inverter table
xdpp      pp     ga     vdd    vdd    sg13_lv_pmos w=48u     l=0.13u  ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u                                        $ 12 um2 of MOS capacitor and 100 fF of follower gates: 6x unit-4 for 20 to 30 ps edges, inverter table
xtgn      pg     vdd    pn     vss    sg13_lv_nmos w=24u     l=0.13u  ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u                                          $ pass gate as strong as dp, so its delay matches dp and tp, tn keep equal amplitude
xtgp      pg     vss    pn     vdd    sg13_lv_pmos w=48u     l=0.13u  ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u                                        $ pass gate as strong as dp, so its delay matches dp and tp, tn keep equal amplitude
cw_ga     ga     vss    2f                                                                                                               $ estimated wire load
cw_pg     pg     vss    2f                                                                                                               $ estimated wire load
xcsp      tp     pp     tp     tp     sg13_lv_pmos w=24u     l=0.5u   ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u                                          $ MOS capacitor, well on tp; 24u x 0.5u against 100 fF of follower gates gives 0.24 V tp - tn at typ
xcsn      tn     pn     tn     tn     sg13_lv_pmos w=24u     l=0.5u   ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u                                          $ MOS capacitor, well on tn; matches xcsp
xrp       tp     vxt    vss    rppd w=2u l=0.9u                                                                                                     $ about 135 ohm, amplitude knob: longer raises the amplitude and lowers the spectral peak
xrn       tn     vxt    vss    rppd w=2u l=0.9u                                                                                                     $ about 135 ohm, matches xrp
cw_pp     pp     vss    3f                                                                                                               $ estimated wire load
cw_pn     pn     vss    3f                                                                                                               $ estimated wire load
cw_tp     tp     vss    5f                                                                                                               $ estimated wire load
cw_tn     tn     vss    5f                                                                                                               $ estimated wire load

.ends tgen
