* Input match, gate coil and dual-band notch

* Values are parameters; the defaults are the cascode version's (coils, and the MIM's side)
.subckt match_in rfin gin vss lg=5.511n lnotch=3.885n cnotch=19.70u

* gate coil
xlg rfin n1 coil l={lg}

* notch at 3.3 GHz, inductive in the low band and capacitive in the high band
xln n1 gin coil l={lnotch}
xcn n1 gin cap_cmim w={cnotch} l={cnotch}                       ; 0.58 pF at the default

* estimated wire load between gate coil and notch
xw1 n1 vss cparasitic c=10f

.ends match_in
