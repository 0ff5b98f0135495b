* Noise figure source, load and sweep, shared by both versions' benches

* 50 ohm source, noiseless 50 ohm load, pads
vsig sig 0 dc 0 ac 1
rsrc sig rfin 50
rload rfout 0 50 noisy=0
cpadi rfin 0 100f
cpado rfout 0 100f

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsig lin 321 2.3e9 5.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
