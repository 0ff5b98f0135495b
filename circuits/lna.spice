* Dual-band LNA, top level

.include coil.spice
.include match_in.spice
.include match_out.spice
.include lna_core.spice
.include route_wires.spice

.subckt lna rfin rfout pd fc vdd vss wires=1

xin rfin gin vss match_in
xcore gin src drn pd fc vdd vss lna_core
xout drn rfout vdd vss match_out

* source degeneration
xls src vss coil l=0.159n

* gate-source MIM ahead of the DC block, trims the loop capacitance
xcex gin src cap_cmim w=2.69u l=2.69u                   ; 11 fF

* wire loads from the core's ports to the coils
xrw gin src drn vss route_wires scale={wires}

.ends lna
