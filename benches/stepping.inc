* ----------------------------------------------------------------------------------------------------
* stepping.inc: time-step control node of the bench decks
* ----------------------------------------------------------------------------------------------------
* ngspice has no maximum time step that varies with time. This node connects to nothing else. A sine
* of fine_rate on a capacitor of its own, present for fine_span after fine_start in every period,
* holds the truncation-error step there near 0.045 / fine_rate (20 ps at 2.25 GHz), and the rest of
* the run takes the coarse maximum step of the transient. fine_span holds a whole number of cycles, so
* the sine starts and ends at zero and the node never jumps.

bstep      stepping 0        v = sin(6.283185307 * {fine_rate} * (time - {fine_start} - {period} * floor((time - {fine_start}) / {period})))
+                            * ((time - {fine_start} - {period} * floor((time - {fine_start}) / {period})) < {fine_span})
+                            * (time > {fine_start})
cstep      stepping 0        1p
