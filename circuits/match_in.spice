* Input match, gate coil and dual-band notch

.subckt match_in rfin gin vss

* gate coil
xlg rfin n1 coil l=5.511n

* notch at 3.3 GHz, inductive in the low band and capacitive in the high band
xln n1 gin coil l=3.885n
xcn n1 gin cap_cmim w=19.70u l=19.70u                   ; 0.58 pF

* estimated wire load between gate coil and notch
xw1 n1 vss cparasitic c=10f

.ends match_in
