* Output match, dual-band drain load and series notch

* Values are parameters; the defaults are the cascode version's (coils, and each MIM's side).
* vdd is the supply port, where the drain coil takes its current.
.subckt match_out drn rfout vdd vss ld=3.273n lo=3.187n co=32.64u lx=2.572n cx=21.81u

* drain coil and load notch at 2.2 GHz, below the low band
xld vdd n1 coil l={ld}
xlo n1 drn coil l={lo}
xco n1 drn cap_cmim w={co} l={co}                       ; 1.60 pF at the default

* series notch at 3.7 GHz, inductive in the low band and capacitive in the high band
xlx drn n2 coil l={lx}
xcx drn n2 cap_cmim w={cx} l={cx}                       ; 0.71 pF at the default

* DC block
xcblk n2 rfout cap_cmim w=58u l=58u                     ; 5 pF

* shunt loss keeps mu clear of 1 at low frequency
xrsh rfout vss vss rppd w=2u l=7.2u                     ; 1 kohm

* estimated wire loads on the inner nodes
xw1 n1 vss cparasitic c=10f
xw2 n2 vss cparasitic c=10f

.ends match_out
