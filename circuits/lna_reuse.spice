* Dual-band LNA, current-reuse version, top level

.include coil.spice
.include match_in.spice
.include match_mid.spice
.include match_out.spice
.include lna_reuse_core.spice
.include route_wires.spice

.subckt lna_reuse rfin rfout pd fc vdd vss wires=1

* input match with this version's values: the Miller capacitance at g1 lowers the loop's series capacitance
xin rfin gin vss match_in lg=4.309n lnotch=2.721n cnotch=23.96u
xcore gin src d1 m y pd fc vdd vss lna_reuse_core
xmid m d1 vss match_mid
* output match with its supply port at m: the stack's current comes from y through the output coils
xout y rfout m vss match_out ld=3.501n lo=5.798n co=24.37u lx=1.145n cx=35.78u

* source degeneration; the input's real part is gm Ls Cgs / Cg^2, with the Miller capacitance in Cg
xls src vss coil l=0.702n

* input damping, holds the input resistance positive below the bands where the interstage is inductive
xrin rfin vss vss rppd w=2u l=7.2u                      ; 1 kohm

* wire loads between the core and the coils
xrw gin src y vss route_wires scale={wires}
xrwm d1 m vss route_wires_mid scale={wires}

.ends lna_reuse
