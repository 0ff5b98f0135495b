* Estimated wire loads from the core's ports to the coils

.subckt route_wires gin src drn vss scale=1
xwg gin vss cparasitic c={30f*scale}
xws src vss cparasitic c={20f*scale}
xwd drn vss cparasitic c={30f*scale}
.ends route_wires
