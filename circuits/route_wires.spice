* Estimated wire loads from the core's ports to the coils

.subckt route_wires gin src drn vss scale=1
xwg gin vss cparasitic c={30f*scale}
xws src vss cparasitic c={20f*scale}
xwd drn vss cparasitic c={30f*scale}
.ends route_wires

* The interstage's two routes of the current-reuse version, from d1 and m to its coils
.subckt route_wires_mid d1 m vss scale=1
xwd d1 vss cparasitic c={30f*scale}
xwm m vss cparasitic c={30f*scale}
.ends route_wires_mid
