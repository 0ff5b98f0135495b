* Supply current enabled, then powered down at 1.2 us, shared by both versions' benches

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* enabled from the start, pd rises at 1.2 us
vpdin pdin 0 pwl(0 0 1.2u 0 1.2001u {vdd})
vfcin fcin 0 0
xbpd pd pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* quiet 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-4

.save i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 5n
wrdata supply.txt i(vdd)
.endc
