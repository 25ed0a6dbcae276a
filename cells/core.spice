* ----------------------------------------------------------------------------------------------------
* core.spice: multiplier and integrator of the drawn core
* ----------------------------------------------------------------------------------------------------
* The integration nodes are ia and ib.

.subckt core rf tp tn vxt vyr vbp vcmp az azb azc azcb rst rstb outp outn vdd vss
xmult   rf  tp  tn  vxt   vyr  ia  ib  vdd  vss                                  mult
xinteg  ia  ib  vbp vcmp  az   azb azc azcb rst rstb outp outn vdd vss                    integ
.ends core
