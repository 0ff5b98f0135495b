* Wake-up from power-down with a 2.44 GHz tone, shared by both versions' benches

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* fast-charge length in cycles of the sequencer's 31.25 ns clock, 1 to 15
.param count=2
.param tclk=31.25n

* pd falls at 100 ns, fc pulsed for count cycles from the same edge
vpdin pdin 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vfcin fcin 0 pwl(0 0 100n 0 100.1n {vdd} {100n + count * tclk} {vdd} {100.1n + count * tclk} 0)
xbpd pdcore pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* -30 dBm tone from 50 ohm, starting at the edge
vsig sig 0 0 sin(0 20m 2.44g 100n)
rsrc sig rfin 50
rload rfout 0 50
cpadi rfin 0 100f
cpado rfout 0 100f

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-4

* the deck writes wakeup.txt with its own inner nets
.csparam count_set={count}
.save v(rfout) v(pdcore) v(fc)
.control
set wr_singlescale
set wr_vecnames
tran 10p 2.2u 0 20p
let fc_count = count_set
print fc_count
.endc
