* Supplies and the pd and fc drivers held low, shared by both versions' benches

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* pd and fc held low through kit buffers
vpdin pdin 0 0
vfcin fcin 0 0
xbpd pd pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4
