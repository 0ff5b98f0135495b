* Two-tone intermodulation in each band, the transistor check of the model's IIP3
* Tones 40 MHz apart: 2.44 and 2.48 GHz (products at 2.40 and 2.52 GHz), 5.24 and 5.28 GHz
* (products at 5.20 and 5.32 GHz). Every one of them repeats in 25 ns, so the last 25 ns
* after 50 ns of settling holds whole periods of all. Each pair runs at -35 and -25 dBm a tone.
.include ../circuits/lna.spice

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* enabled
vpdin pdin 0 0
vfcin fcin 0 0
xbpd pd pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* two tones from 50 ohm; open-circuit amplitudes of 11.25 mV and 35.57 mV give -35 and -25 dBm
vt1 sig mid 0 sin(0 11.25m 2.44g)
vt2 mid 0 0 sin(0 11.25m 2.48g)
rsrc sig rfin 50
rload rfout 0 50
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 lna

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-5

.save v(rfout)
.control
set wr_singlescale
set wr_vecnames
tran 1p 75n 25n 2p
wrdata low_m35.txt v(rfout)
alter vt1 sin = [ 0 35.57m 2.44g ]
alter vt2 sin = [ 0 35.57m 2.48g ]
tran 1p 75n 25n 2p
wrdata low_m25.txt v(rfout)
alter vt1 sin = [ 0 11.25m 5.24g ]
alter vt2 sin = [ 0 11.25m 5.28g ]
tran 1p 75n 25n 2p
wrdata high_m35.txt v(rfout)
alter vt1 sin = [ 0 35.57m 5.24g ]
alter vt2 sin = [ 0 35.57m 5.28g ]
tran 1p 75n 25n 2p
wrdata high_m25.txt v(rfout)
.endc
.end
