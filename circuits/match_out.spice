* Output match, dual-band drain load and series notch

.subckt match_out drn rfout vdd vss

* drain coil and load notch at 2.2 GHz, below the low band
xld vdd n1 coil l=3.273n
xlo n1 drn coil l=3.187n
xco n1 drn cap_cmim w=32.64u l=32.64u                   ; 1.60 pF

* series notch at 3.7 GHz, inductive in the low band and capacitive in the high band
xlx drn n2 coil l=2.572n
xcx drn n2 cap_cmim w=21.81u l=21.81u                   ; 0.71 pF

* DC block
xcblk n2 rfout cap_cmim w=58u l=58u                     ; 5 pF

* shunt loss keeps mu clear of 1 at low frequency
xrsh rfout vss vss rppd w=2u l=7.2u                     ; 1 kohm

* estimated wire loads on the inner nodes
xw1 n1 vss cparasitic c=10f
xw2 n2 vss cparasitic c=10f

.ends match_out
