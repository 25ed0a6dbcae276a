* ----------------------------------------------------------------------------------------------------
* phases.spice: auto-zero, reset and strobe phases from the taps
* ----------------------------------------------------------------------------------------------------
* Kit standard cells only. A high az or rst closes the switches that it names; stb high evaluates.
* Each phase opens on its tap and closes on tap3, so the window follows the delay code. stb also
* needs clk, so the comparator precharges at the falling clock edge whatever the code.

.subckt phases clk tap0 tap1 tap2 tap3 az azb azc azcb rst rstb stb stbb vdd vss

* tap3 inverted
xtap3inv   tap3n  tap3         vdd vss sg13g2_inv_1   $ one gate input per tap, chain load stays even

* auto-zero: closed outside tap0..tap3
xaznand    az     tap0  tap3n  vdd vss sg13g2_nand2_1   $ drives two az switch gates, a few fF
xazinv     azb    az           vdd vss sg13g2_inv_1   $ drives the half-size dummies

* coarse auto-zero: closed from tap3 until the falling clock edge
xclkinv    clkn   clk          vdd vss sg13g2_inv_1
xazcnor    azc    clkn  tap3n  vdd vss sg13g2_nor2_1   $ drives two coarse switch gates
xazcinv    azcb   azc          vdd vss sg13g2_inv_1   $ drives the coarse dummies

* comparator-side reset: closed outside tap1..tap3
xrstnand   rst    tap1  tap3n  vdd vss sg13g2_nand2_1   $ rst also drives the PMOS switch dummies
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

.ends phases
