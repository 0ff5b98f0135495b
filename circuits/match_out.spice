* Output match, dual-band drain load and series notch

.subckt match_out drn rfout vdd vss

* drain coil and load notch at 2.45 GHz
xld vdd n1 coil l=3.57n
xlo n1 drn coil l=3.54n
xco n1 drn cap_cmim w=29.9u l=29.9u                     ; 1.17 pF

* series notch at 3.6 GHz, inductive in the low band and capacitive in the high band
xlx drn n2 coil l=3.43n
xcx drn n2 cap_cmim w=20.3u l=20.3u                     ; 0.51 pF

* DC block
xcblk n2 rfout cap_cmim w=58u l=58u                     ; 5 pF

* shunt loss keeps mu clear of 1 at low frequency
xrsh rfout vss vss rppd w=2u l=7.2u                     ; 1 kohm

* estimated wire loads on the inner nodes
xw1 n1 vss cparasitic c=10f
xw2 n2 vss cparasitic c=10f

.ends match_out
