* Interstage of the current-reuse version: dual-band load of the first stage from m to d1

.subckt match_mid m d1 vss

* series coil and notch Lq || Cq, resonant with the capacitance at d1 in both bands
xl1 m n1 coil l=3.65n
xlq n1 d1 coil l=2.54n
xcq n1 d1 cap_cmim w=24.7u l=24.7u                      ; 0.92 pF, notch at 3.3 GHz

* damping, holds the first stage's gain A1 under 4.4 at tt
xrd d1 m vss rppd w=4u l=2u                            ; 130 ohm, with the coils' loss about 105 ohm

* estimated wire load between the coil and the notch
xw1 n1 vss cparasitic c=10f

.ends match_mid
