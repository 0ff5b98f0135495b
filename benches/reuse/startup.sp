* Start-up of the current-reuse version on a supply ramp
.include ../../circuits/lna_reuse.spice

* core and logic supplies ramp together from 0 V over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdl vdl 0 pwl(0 0 1u {vdd})

* enabled, pd and fc held low through kit buffers
vpdin pdin 0 0
vfcin fcin 0 0
xbpd pd pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* quiet 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout pd fc vdd 0 lna_reuse

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-4

* The stack current is taken as M1's source current, the sum of both branches of the
* degeneration coil, because the core's supply also carries the mirror's reference.
.save v(vdd) i(vdd) @l.xdut.xls.l1[i] @r.xdut.xls.r2[i]
.control
set wr_singlescale
set wr_vecnames
tran 1n 5u 0 5n
let i_stack = @l.xdut.xls.l1[i] + @r.xdut.xls.r2[i]
wrdata startup.txt v(vdd) i_stack i(vdd)
.endc
.end
