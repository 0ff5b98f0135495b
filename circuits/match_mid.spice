* Interstage of the current-reuse version: dual-band load of the first stage from m to d1

.subckt match_mid m d1 vss

* series coil and notch Lq || Cq, resonant with the capacitance at d1 in both bands
xl1 m n1 coil l=3.206n
xlq n1 d1 coil l=2.986n
xcq n1 d1 cap_cmim w=27.71u l=27.71u                    ; 1.15 pF

* damping, holds the first stage's gain A1 under 4.4 at tt
xrd d1 m vss rppd w=4u l=2.74u                         ; about 195 ohm with its contacts, A1 near 4.3 at tt

* estimated wire load between the coil and the notch
xw1 n1 vss cparasitic c=10f

.ends match_mid
