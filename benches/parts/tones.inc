* Two -30 dBm tones at 2.44 and 5.25 GHz, shared by both versions' benches

* 20 mV open-circuit tones from 50 ohm, -30 dBm available each
vlow sig mid 0 sin(0 20m 2.44g)
vhigh mid 0 0 sin(0 20m 5.25g)
rsrc sig rfin 50
rload rfout 0 50
cpadi rfin 0 100f
cpado rfout 0 100f

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-4

* both tones, then the 5.25 GHz tone alone
* The deck writes tones.txt from the first run (plot tran1) with its own inner nets.
.save v(rfout)
.control
set wr_singlescale
set wr_vecnames
tran 2p 130n 25n 4p
alter vlow sin = [ 0 0 2.44g ]
tran 2p 130n 25n 4p
wrdata tone_alone.txt v(rfout)
.endc
