* Output match, dual-band drain load and series notch

.subckt match_out drn rfout vdd vss

* drain coil and load notch at 2.2 GHz, below the low band
xld vdd n1 coil l=3.143n
xlo n1 drn coil l=4.157n
xco n1 drn cap_cmim w=29.06u l=29.06u                   ; 1.26 pF

* series notch at 3.7 GHz, inductive in the low band and capacitive in the high band
xlx drn n2 coil l=4.055n
xcx drn n2 cap_cmim w=17.51u l=17.51u                   ; 0.46 pF

* DC block
xcblk n2 rfout cap_cmim w=58u l=58u                     ; 5 pF

* shunt loss keeps mu clear of 1 at low frequency
xrsh rfout vss vss rppd w=2u l=7.2u                     ; 1 kohm

* estimated wire loads on the inner nodes
xw1 n1 vss cparasitic c=10f
xw2 n2 vss cparasitic c=10f

.ends match_out
