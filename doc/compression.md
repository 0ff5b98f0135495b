# Compression and cross-band desense

Both bands reach the amplifier at once, so a strong signal in one band can compress the other. This page gives, for each version at tt, the input 1 dB compression point in each band and the power of a tone in one band that takes 1 dB off the small-signal gain in the other. Every power is the available power from 50 ohm at rfin, and every gain is the power of the fundamental into the 50 ohm load at rfout over that available power.

## Cascode version (`lna`)

| Figure | Transistors, joined extraction (`make compression`) | Model (`model` bench) | Distance |
|---|---|---|---|
| Input 1 dB compression, one tone at 2.44 GHz | -16.43 dBm | -14.20 dBm | 2.23 dB |
| Input 1 dB compression, one tone at 5.25 GHz | -14.91 dBm | -10.80 dBm | 4.12 dB |
| 2.44 GHz tone that takes 1 dB off the 5.25 GHz gain | -20.05 dBm | -17.69 dBm | 2.36 dB |
| 5.25 GHz tone that takes 1 dB off the 2.44 GHz gain | -16.57 dBm | -12.76 dBm | 3.82 dB |

The small-signal gain at -40 dBm is 19.65 dB at 2.44 GHz and 16.78 dB at 5.25 GHz. The transistor figures come from `signoff sim compression/lna_compression.toml compression --corner tt` on the joined extraction of `lna_core`, and the model's from `signoff sim signoff/lna.toml model --corner tt`, whose model takes its elements from the operating point of the same extraction.

## Current-reuse version (`lna_reuse`)

| Figure | Transistors, joined extraction (`make compression`) | Model (`model` bench) | Distance |
|---|---|---|---|
| Input 1 dB compression, one tone at 2.44 GHz | -18.86 dBm | -18.21 dBm | 0.66 dB |
| Input 1 dB compression, one tone at 5.25 GHz | -16.38 dBm | -15.68 dBm | 0.70 dB |
| 2.44 GHz tone that takes 1 dB off the 5.25 GHz gain | -21.85 dBm | -20.62 dBm | 1.23 dB |
| 5.25 GHz tone that takes 1 dB off the 2.44 GHz gain | -18.92 dBm | -17.86 dBm | 1.06 dB |

The small-signal gain at -40 dBm is 16.19 dB at 2.44 GHz and 13.86 dB at 5.25 GHz. The transistor figures come from `signoff sim compression/lna_reuse_compression.toml compression --corner tt` on the joined extraction of `lna_reuse_core`, and the model's from `signoff sim signoff/lna_reuse.toml model --corner tt`, whose model takes its elements from the operating point of the same extraction.

## Method

Each figure comes from transients on the transistors with the amplifier's networks as their schematic. One record is one strong-tone level, from -34 to 0 dBm in 2 dB steps, and a sweep stops at the first level whose gain has fallen 1 dB. The small-signal gain of a band comes from its single tone at -40 dBm. For the desense the -40 dBm probe stays in the other band while the strong tone rises, and the probe's gain is compared with the probe alone. Between two levels the 1 dB point is interpolated on the voltage gain ratio, linearly in power, which is exact for a cubic nonlinearity.

Each record settles for 50 ns and then takes a window of 100 ns, which holds whole periods of 2.44 and 5.25 GHz (their beat is 10 MHz), and the gain is read by a DFT over that window. Strong tones move the bias through the coupling capacitors, the 10 kohm gate feeds and, in the current-reuse version, node m. To check the settling, the records that set each figure were run again with 100 ns of settling. That moves the figures by at most 0.003 dB and the gain of any of those records by at most 0.001 dB. Between -40 and -34 dBm the single-tone gain moves by at most 0.020 dB, so the probe is small-signal.

`make compression` writes this page and `doc/compression.json` from its runs in `build/compression`, at commit 01a1ee9.
