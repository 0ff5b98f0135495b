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
xls src vss coil l=0.136n

* gate-source MIM ahead of the DC block, sets the loop capacitance apart from M1's overlap
xcex gin src cap_cmim w=7.6u l=7.6u                     ; 0.1 pF

* wire loads, those inside the core go once it is extracted
* xcore.g1 and xcore.mid name the core's inner nets, as ngspice flattens them
xcw gin src drn xcore.g1 xcore.mid vss core_wires
xrw gin src drn vss route_wires scale={wires}

.ends lna
