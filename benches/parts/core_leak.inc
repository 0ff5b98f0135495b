* Core alone in power-down, each port on its own source, shared by both versions' benches

* the logic drivers' own supply, the deck places the core's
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

* gear integration, the trapezoidal rule rings on the coils
.options method=gear reltol=1e-4

* the deck writes leak.txt with its own supply-side ports
.save i(vsrc) i(vgin) i(vpd) i(vfc)
.control
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 10n
.endc
