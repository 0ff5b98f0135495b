* Noise figure of the dual-band LNA
.include ../circuits/lna.spice

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* pd and fc held low through kit buffers
vpdin pdin 0 0
vfcin fcin 0 0
xbpd pd pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* 50 ohm source, noiseless 50 ohm load, pads
vsig sig 0 dc 0 ac 1
rsrc sig rfin 50
rload rfout 0 50 noisy=0
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsig lin 321 2.3e9 5.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
