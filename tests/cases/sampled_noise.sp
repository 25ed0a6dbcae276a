sampled noise case: seeded current samples into a parallel RC
* ----------------------------------------------------------------------------------------------------
* sampled_noise.sp: known-answer case for the per-bit noise sizing
* ----------------------------------------------------------------------------------------------------
* The file source joins the samples of noise.txt linearly, as in the bit_noise bench. For a one-sided
* current density S into 1 kohm parallel 1 pF the node variance is S R / (4 C).

anoise  %v([drive]) noise_file
.model noise_file filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
gnoise  0     node   drive  0  1
rload   node  0      1k
cload   node  0      1p

.control
set num_threads=1
tran 20p 4u 0 20p
linearize v(node)
set wr_singlescale
wrdata node.txt v(node)
.endc
.end
