* ----------------------------------------------------------------------------------------------------
* phases.spice: auto-zero, reset and strobe phases from the taps
* ----------------------------------------------------------------------------------------------------
* Kit standard cells only. A high az or rst closes the switches that it names; stb high evaluates.
* Each phase opens on its tap, so the window follows the delay code. az, azc and rst close on tap3
* delayed, after the comparator has decided. stb also needs clk, so the comparator precharges at the
* falling clock edge whatever the code.

.subckt phases clk tap0 tap1 tap2 tap3 az azb azc azcb rst rstb stb stbb vdd vss

* tap3 delayed and inverted
* On tap3 itself az and rst closed 0.3 to 0.8 ns after the strobe, while a quiet bit takes up to 2 ns
* to decide at 1.08 V. Five delay cells close az, azc and rst 1.6 ns (fast_cold) to 3.4 ns (slow_hot)
* after the strobe, and az still closes 15 ns or more before the next window opens.
xtap3d1    tap3d1 tap3         vdd vss sg13g2_dlygate4sd3_1   $ 0.35 ns typ, 0.51 ns slow_hot; one gate input per tap, chain load stays even
xtap3d2    tap3d2 tap3d1       vdd vss sg13g2_dlygate4sd3_1   $ as xtap3d1
xtap3d3    tap3d3 tap3d2       vdd vss sg13g2_dlygate4sd3_1   $ as xtap3d1
xtap3d4    tap3d4 tap3d3       vdd vss sg13g2_dlygate4sd3_1   $ as xtap3d1
xtap3d5    tap3d  tap3d4       vdd vss sg13g2_dlygate4sd3_1   $ as xtap3d1
xtap3inv   tap3n  tap3d        vdd vss sg13g2_inv_1

* auto-zero: closed outside tap0 to tap3 delayed
xaznand    az     tap0  tap3n  vdd vss sg13g2_nand2_1   $ drives two az switch gates, a few fF
xazinv     azb    az           vdd vss sg13g2_inv_1   $ drives the half-size dummies

* coarse auto-zero: closed from tap3 delayed until the falling clock edge
xclkinv    clkn   clk          vdd vss sg13g2_inv_1
xazcnor    azc    clkn  tap3n  vdd vss sg13g2_nor2_1   $ drives two coarse switch gates
xazcinv    azcb   azc          vdd vss sg13g2_inv_1   $ drives the coarse dummies

* comparator-side reset: closed outside tap1 to tap3 delayed
xrstnand   rst    tap1  tap3n  vdd vss sg13g2_nand2_1   $ drives only xrstinv; the reset switches of integ have no dummies
xrstinv    rstb   rst          vdd vss sg13g2_inv_2   $ PMOS reset switch gates, 2x for a sharp opening edge

* strobe: from tap2 until the falling clock edge
xstbnand   stbb   tap2  clk    vdd vss sg13g2_nand2_1
xstbinv    stb    stbb         vdd vss sg13g2_inv_4   $ StrongARM clock devices, about 20 fF, edge under 30 ps

* wire loads
cw_az      az     vss  4f   $ estimated wire load
cw_azb     azb    vss  4f   $ estimated wire load
cw_azc     azc    vss  4f   $ estimated wire load
cw_azcb    azcb   vss  4f   $ estimated wire load
cw_clkn    clkn   vss  2f   $ estimated wire load
cw_rst     rst    vss  4f   $ estimated wire load
cw_rstb    rstb   vss  4f   $ estimated wire load
cw_stb     stb    vss  6f   $ estimated wire load
cw_stbb    stbb   vss  2f   $ estimated wire load
cw_tap3d1  tap3d1 vss  1f   $ estimated wire load, abutted delay cells
cw_tap3d2  tap3d2 vss  1f   $ estimated wire load, abutted delay cells
cw_tap3d3  tap3d3 vss  1f   $ estimated wire load, abutted delay cells
cw_tap3d4  tap3d4 vss  1f   $ estimated wire load, abutted delay cells
cw_tap3d   tap3d  vss  1f   $ estimated wire load
cw_tap3n   tap3n  vss  2f   $ estimated wire load, to two gates

.ends phases
