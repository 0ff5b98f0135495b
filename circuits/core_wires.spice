* Estimated wire loads inside the core, at its ports and on the gate and cascode straps

.subckt core_wires gin src drn g1 mid vss
xwg gin vss cparasitic c=20f
xws src vss cparasitic c=15f
xwd drn vss cparasitic c=20f
xw1 g1 vss cparasitic c=15f
xwm mid vss cparasitic c=25f
.ends core_wires
