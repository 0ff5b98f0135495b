* Dual-band LNA, top level

.include coil.spice
.include match_in.spice
.include match_out.spice
.include lna_core.spice
.include core_wires.spice
.include route_wires.spice

.subckt lna rfin rfout pd fc vdd vss wires=1

xin rfin gin vss match_in
xcore gin src drn pd fc vdd vss lna_core
xout drn rfout vdd vss match_out

* source degeneration
xls src vss coil l=0.129n

* wire loads, those inside the core go once it is extracted
xcw gin src drn vss core_wires
xrw gin src drn vss route_wires scale={wires}

.ends lna
