resistor-only noise case: 50 ohm source into a 50 ohm termination
* ----------------------------------------------------------------------------------------------------
* resistor_noise.sp: known-answer case for the noise referral
* ----------------------------------------------------------------------------------------------------
vsrc emf 0 dc 0 ac 1
rsrc emf port 50
rterm port 0 50

.control
set num_threads=1
set wr_singlescale
noise v(port) vsrc dec 10 1e9 1e10
setplot noise1
wrdata noise.txt onoise_spectrum
wrdata inoise.txt inoise_spectrum
ac dec 10 1e9 1e10
wrdata gain.txt mag(v(port))/mag(v(port))
.endc
.end
