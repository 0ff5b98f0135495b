* Core leakage in power-down, each supply on its own source
.include ../circuits/lna.spice

* core supply and drain at the same potential, measured apart
vvdd vdd 0 {vdd}
vdrn drn 0 {vdd}
vdl vdl 0 {vdd}

* pd held high, fc low, through kit buffers and ammeters
vpdin pdin 0 {vdd}
vfcin fcin 0 0
xbpd pdo pdin vdl 0 sg13g2_buf_4
xbfc fco fcin vdl 0 sg13g2_buf_4
vpd pdo pdcore 0
vfc fco fccore 0

* source and gate side to vss
vsrc src 0 0
vgin gin 0 0

xcore gin src drn pdcore fccore vdd 0 lna_core

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-4

.save i(vvdd) i(vdrn) i(vsrc) i(vgin) i(vpd) i(vfc)
.control
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 10n
wrdata leak.txt i(vvdd) i(vdrn) i(vsrc) i(vgin) i(vpd) i(vfc)
.endc
.end
