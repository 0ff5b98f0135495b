* Interstage of the current-reuse version: dual-band load of the first stage from m to d1

.subckt match_mid m d1 vss

* series coil and notch Lq || Cq, resonant with the capacitance at d1 in both bands
xl1 m n1 coil l=3.187n
xlq n1 d1 coil l=3.144n
xcq n1 d1 cap_cmim w=30.02u l=30.02u                    ; about 1.35 pF
xrq n1 d1 vss rppd w=2u l=2.98u                          ; about 420 ohm across the notch: a real part in the low band, where the notch is near resonance, and little in the high band

* damping, holds the first stage's gain A1 under 4.4 at tt; Rq above takes the low band's share of the drive on g3 down
xrd d1 m vss rppd w=4u l=2.63u                         ; about 190 ohm with its contacts, A1 near 4.2 at tt

* estimated wire load between the coil and the notch
xw1 n1 vss cparasitic c=10f

.ends match_mid
