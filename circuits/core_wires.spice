* Estimated wire loads inside the core, at its ports

.subckt core_wires gin src drn vss
xwg gin vss cparasitic c=20f
xws src vss cparasitic c=15f
xwd drn vss cparasitic c=20f
.ends core_wires
