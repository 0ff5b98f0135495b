* Estimated wire loads inside the current-reuse core, at its ports, until it is drawn

.subckt reuse_core_wires gin src d1 m y vss
xwg gin vss cparasitic c=20f
xws src vss cparasitic c=15f
xwd d1 vss cparasitic c=20f
xwm m vss cparasitic c=20f
xwy y vss cparasitic c=20f
.ends reuse_core_wires
