* Two -30 dBm tones at 2.44 and 5.25 GHz together
.include ../circuits/lna.spice

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* enabled
vpdin pdin 0 0
vfcin fcin 0 0
xbpd pd pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* 20 mV open-circuit tones from 50 ohm, -30 dBm available each
vlow sig mid 0 sin(0 20m 2.44g)
vhigh mid 0 0 sin(0 20m 5.25g)
rsrc sig rfin 50
rload rfout 0 50
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 lna

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-4

.save v(rfout) v(xdut.drn) v(xdut.xcore.mid)
.control
set wr_singlescale
set wr_vecnames
tran 2p 130n 25n 4p
wrdata tones.txt v(rfout) v(xdut.drn) v(xdut.xcore.mid)
alter vlow sin = [ 0 0 2.44g ]
tran 2p 130n 25n 4p
wrdata tone_alone.txt v(rfout)
.endc
.end
