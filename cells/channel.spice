* ----------------------------------------------------------------------------------------------------
* channel.spice: dolir receive channel, RF port to decision
* ----------------------------------------------------------------------------------------------------
* Top level only: the leaf blocks come from their own files, core from core.spice.

.subckt channel rf clk iref code0 code1 code2 dout doutb vdd vss

xbias    iref vxt vyr vbp vcmp vdd vss                                     bias
xtgen    clk code0 code1 code2 vxt tp tn tap0 tap1 tap2 tap3 vdd vss      tgen
xphases  clk tap0 tap1 tap2 tap3 az azb azc azcb rst rstb stb stbb vdd vss          phases
xcore    rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd vss       core
xcomp    outp outn stb dout doutb vdd vss                                  comp

* wire loads between blocks
cw_tp    tp   vss  8f   $ estimated wire load, tgen to core
cw_tn    tn   vss  8f   $ estimated wire load, tgen to core
cw_outp  outp vss  3f   $ estimated wire load, core to comp
cw_outn  outn vss  3f   $ estimated wire load, core to comp
cw_stb   stb  vss  4f   $ estimated wire load, phases to comp

.ends channel
