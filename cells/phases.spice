* ----------------------------------------------------------------------------------------------------
* phases.spice: auto-zero, reset and strobe phases from the taps
* ----------------------------------------------------------------------------------------------------
* Kit standard cells, and a kit resistor and MIM capacitor for the reset delay. A high az or rst
* closes the switches that it names; stb high evaluates.
* Each phase opens on its tap, so the window follows the delay code. az, azc and rst close on tap3
* delayed, after the comparator has decided. stb also needs clk, so the comparator precharges at the
* falling clock edge whatever the code.

.subckt phases clk tap0 tap1 tap2 tap3 az azb azc azcb rst rstb stb stbb vdd vss

* tap3 delayed and inverted
* On tap3 itself az and rst closed 0.3 to 0.8 ns after the strobe, while a quiet bit takes up to 2 ns
* to decide at 1.08 V. An RC delay closes az, azc and rst 1.7 ns (fast_cold) to 3.7 ns (slow_cold)
* after the strobe, 0.98 ns or more after the slowest quiet decision, and az still closes 14.7 ns or
* more before the next window. One slow node in place of a chain of kit delay cells: the chain's
* twenty stages and their slow edges cost the channel's transient about half its time.
xtap3buf   tap3r  tap3         vdd vss sg13g2_inv_1   $ one gate input on the tap, chain load stays even; drives the RC
xtap3r     tap3r  tap3rc  vss  rhigh    w=0.5u  l=3.6u      $ 12 kohm as in mult; longer with the slow passives of the slow corners
xtap3c     tap3rc vss          cap_cmim w=10.7u l=10.7u     $ about 175 fF: RC about 2.1 ns, the first reset 2.4 ns after the strobe at typ
xtap3sq    tap3d  tap3rc       vdd vss sg13g2_inv_1   $ squares the RC ramp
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
cw_tap3rc  tap3rc vss  2f   $ estimated wire load, resistor to capacitor
cw_tap3d   tap3d  vss  1f   $ estimated wire load
cw_tap3n   tap3n  vss  2f   $ estimated wire load, to two gates

.ends phases
