# Design notes

Each entry is a design failure met while building the amplifier, with its cause and the fix that was kept. Figures are from the benches run by `signoff sim signoff/lna.toml BENCH` or `signoff run signoff/lna.toml`, at tt unless the entry names a corner, on the schematic for the entries met before the core was drawn and on the extracted core for the later ones.

## Load notch above the low band gave no real drain load

The first output network placed the load notch (Lo parallel Co) near 3.2 GHz with only the transistor's drain capacitance at drn. With the series notch inductive at 2.44 GHz (+80 ohm) and capacitive at 5.25 GHz (-80 ohm), the drain must see a capacitive shunt at 2.44 GHz and an inductive one at 5.25 GHz. The drain branch with a notch above the low band is inductive at 2.44 GHz, so the design equations returned negative coils, and the tuned circuit reached only 2 dB of S21 at 5.25 GHz.

Fix: the drain branch is solved together with the series notch and its 50 ohm load, and the values were then tuned in ngspice by a Nelder-Mead search over the nine coils and capacitors. The search ran on scratch copies of the netlists and is not part of the project; its results were typed into `circuits/` and rounded. The search moved the load notch down to 2.45 GHz, where the drain branch is open in the low band and the drain sees the transformed load alone, and it pushed a trial MIM at drn to its lower bound in every run, so that MIM was removed. The series notch at 3.65 GHz then sets both the band shaping and the 46 dB of rejection at 3.7 GHz.

## Wide input device lost half its fT to Miller capacitance

M1 at 384 um (96 fingers) reached gm/(Cgs + Cgs,ov) of 2 pi 43.7 GHz at 8.0 mA, but its pre-layout gate-drain overlap is 0.16 pF, and the cascode node multiplies it by about 2.3 (gm1/gm2 + 1 from the operating point). By that estimate the gate sees 0.67 pF and the effective fT is near 2 pi 20 GHz. S21 at 5.25 GHz stopped at 11.7 dB after tuning.

Fix: M1 and M2 at 192 um (48 fingers of 4 um) at the same current. The effective fT doubles, the input coils grow (Lg plus Ln still under 6 nH each), and S21 at 5.25 GHz rose above 15 dB at tt.

## Supply current alternated by 12 uA from step to step

The trapezoidal rule rang on the coils after the power-down edge, and i(vdd) alternated between +6.2 and -6.2 uA on every time step, so the average power-down current came out as -13 nA at tt.

Fix: every transient bench uses Gear integration (method=gear, reltol=1e-4). The power-down current at tt is then about 1 nA, steady.

## Touchstone writer needs the reference resistance

ngspice's wrs2p stopped with "No Rbase vector given". The S-parameter bench sets `.csparam Rbase=50`, which wrs2p reads for the reference impedance of the file.

## Tuning at tt alone left the slow corners unmatched

The first tuned network met every row at tt, but S11 in the low band reached -7.6 dB at ss_cold and -8.1 dB at ss_hot, because the lower current there lowers wT Ls while the MIM capacitors move by 10%.

Fix: the same search was run again with tt, ss_cold, ss_hot and ff_cold together, maximising the lowest S21 with S11 held under -13 dB at tt and -10.5 dB at the other corners. The worst S11 is now -9.1 dB (ff_hot, the one corner left out of the search).

## A PMOS alone could not fast-charge the cascode gate from 0 V

With a PMOS across RC, vcas was still 43 mV short of its final value when fc fell at ss_cold. The PMOS has its gate at 0 V, so it stays off until vcas and the divider node rise above its threshold, and the first part of the charge went through RC.

Fix: an NMOS in parallel makes a transmission gate across RC, as across RG, and the divider resistors were halved (5.6 and 34 kohm, 30 uA). The step after fc falls is now 6 to 10 mV at every corner.

## The reference switch leaked more than the 10 nA for each branch

At ff_hot the 8 um, 0.13 um PMOS that opens the reference leaked 28 nA, and the vb pull-down carried 26 nA of it.

Fix: both PMOS switches at the vdd ends are 0.25 um long. The largest branch is now 4.3 nA, and the reference resistor was shortened to restore 8.5 mA in M1.

## The drain swing is above its budget at tt

With -30 dBm at 2.44 and 5.25 GHz together, the drain swings 0.37 V peak at tt, against a 0.3 V budget, because the 2.44 GHz gain is 3.8 dB above the 5.25 GHz gain. M2 keeps 1.15 V of peak VDS and the 5.25 GHz gain moves by only 0.13 dB, so no row is at risk. This stays open until the low-band gain is brought down towards the high band.

## The reference switch set half the bias current

The PMOS that opens the reference in power-down dropped 0.26 V of the 0.51 V between vdd and vb at tt (8 um, 0.25 um, 0.43 mA), so its on-resistance, and with it the PMOS corner and temperature, set about half of the bias current. Widening it in several fingers did not work. The leakage of this device at ff_hot grows with the width of each finger and with the number of fingers, and 48 um in six fingers leaked 24 nA, over the 10 nA allowed for a branch.

Fix: MB is one 4 um finger, so the mirror ratio is 1/48 and the reference carries 0.19 mA. The switch is a single 40 um finger, 0.25 um long. It drops 36 mV at tt (`sparam`, row `ref_switch_drop`), and the kit's model gives one wide finger a higher threshold than narrow ones, so it leaks 0.38 nA at ff_hot where two 20 um fingers leak 3.6 nA. Rref is an rppd of 8.2 um by 1.04 um. The supply current at the five corners, from the `supply` bench on the schematic, moved as follows.

| Corner | Before (mA) | After (mA) |
|---|---|---|
| tt | 8.95 | 8.77 |
| ss_cold | 5.36 | 5.25 |
| ss_hot | 5.39 | 5.64 |
| ff_cold | 13.87 | 12.85 |
| ff_hot | 13.56 | 13.30 |

The spread that is left comes from (vdd - VGS)/R, with the supply and the resistor each moving by 10%. The "after" column is for the 8.2 um by 1 um resistor. Rref was later widened to 1.04 um, which brings tt to 8.98 mA.

## Gate overlap of the extracted devices detuned the input match

Signoff simulates extracted MOS with pre_layout=0, whose smaller gate overlap takes M1's gate-source capacitance with overlap from 164 fF to 111 fF. With the first release's network, S11 at tt rose to -4.1 dB. The core's MOS now take pre_layout=0 in the schematic too, so schematic and layout are on the same footing.

Fix: a 0.1 pF gate-source MIM (Cex, from gin to src, beside Ls) sets the loop capacitance apart from M1's overlap, so the coils stay under 6 nH, and `make tune` retuned the network over the five corners with estimated wire loads at g1 and mid. On the schematic the worst corner then gave 12.26 dB of S21 (ss_hot), -10.53 dB of S11 (ss_cold) and 3.81 dB of noise figure (ss_hot).

## The extracted input device has a third more gate capacitance

Magic's netlist gives M1 as 48 single-finger devices. The kit's model adds a fixed overlap and fringe charge to each device, so 48 devices of one finger carry 148 fF of gate-source capacitance with overlap, where one device of 48 fingers carries 111 fF (`devices` bench at tt). M1's transit frequency falls from 94 to 70 GHz, and with the schematic's values the extracted core gave 12.6 dB of S21 and -6.7 dB of S11 at tt. A schematic copy with M1 and M2 written as 48 single-finger devices reproduced the loss, so it comes from the device split and not from the wiring.

Fix: `make tune` was run again on the extracted core, which shrank Cex to 24 fF. The gain lost to the lower transit frequency could not be tuned back, so the first release's 2.8 dB of S21 margin at the worst corner is not kept. Three recorded attempts on the extracted core, each a run of `make tune`, gave the following lowest S21 (at ss_hot).

| Attempt | Change | Lowest S21 |
|---|---|---|
| 1 | network retuned, S11 held to -9.8 dB at every corner | 11.01 dB |
| 2 | bias current raised by 2.5% (8.98 mA at tt, the 9.0 mA budget) and S11 held to -9.3 dB | 11.82 dB |
| 3 | Cex allowed down to 1.5 um a side | 11.79 dB, with Cex staying at 4.1 um, so the loop capacitance is not the limit |

The kept network adds a hold on S11 with doubled route wires (below), which costs 0.06 dB. The margins left at the worst corner are 1.76 dB of S21, 1.43 dB of S11 and 1.50 dB of noise figure. The S21 margin stays short of the first release's, because the slow corners carry 5.6 mA (R9) and the extracted device has a transit frequency of 70 GHz.

The side-by-side figures at the five corners follow. "Schematic, own network" is the schematic core with the network tuned for it before drawing (`signoff sim signoff/lna.toml sparam` and `noise` without the layout key, inner wire estimates in place). "Schematic, kept network" is the schematic core with the network as kept (`signoff sim ... --schematic`, no inner wire estimates). "Extracted" is `signoff run signoff/lna.toml` on the drawn core.

| Corner | Schematic, own network: S21 / S11 / NF (dB) | Schematic, kept network | Extracted, kept network |
|---|---|---|---|
| tt | 15.65 / -13.61 / 2.73 | 15.32 / -4.33 / 2.51 | 13.92 / -11.96 / 2.51 |
| ss_cold | 12.95 / -10.53 / 2.93 | 15.46 / -5.37 / 2.55 | 12.49 / -10.06 / 2.65 |
| ss_hot | 12.26 / -10.80 / 3.81 | 14.73 / -4.88 / 3.38 | 11.76 / -10.24 / 3.50 |
| ff_cold | 17.85 / -11.29 / 2.05 | 13.47 / -3.75 / 1.94 | 12.89 / -9.79 / 2.09 |
| ff_hot | 16.91 / -10.69 / 2.76 | 12.62 / -3.39 / 2.67 | 11.99 / -9.43 / 2.89 |

The schematic with 48-finger devices no longer predicts the input match of the drawn core, so the extracted core is the one that the rows judge.

The extra capacitance of this entry came from the split itself, and the next entry removes it by joining the fingers. The figures of this entry belong to the third release's network.

## The per-finger extraction overstated the gate capacitance

The networks of the entries above were tuned on Magic's netlist, where M1 and M2 are each 48 devices of one finger. The kit's MOS model divides the outer fringe capacitance by the finger count (`cfrw = 2e-16/ng`), so each one-finger device carries a whole fringe, and the 48 devices carry 47 fringes more than the drawn 48-finger device. With the fingers of the netlist joined back into the drawn devices and every extracted capacitor kept, the shipped networks gave S11 of -6.04 dB at tt (`signoff sim signoff/lna.toml sparam`, first search evaluation), against the -8 dB row.

Fix: `termdualband/fingers.py` joins the fingers of each drawn transistor (same nets once drain and source are oriented, same model, length and finger width, with w, ng, as, ad, ps and pd summed), and `make joined` writes `build/extracted/lna_core_joined.spice`, which `signoff/lna.toml` gives `lna_core` as its `extracted` netlist. `make tune` retuned both networks on that view over the five corners and the two hot crossings at 1.08 V. Three recorded searches were run, each judged on `sparam`, `noise` and `sparam_wires`.

| Attempt | Objective | Evaluations | Worst S21 | Worst S11 | Worst NF |
|---|---|---|---|---|---|
| 1 | lowest S21, S11 held to -9.3 dB and NF to 3.9 dB (the targets of the per-finger search) | 160 | 13.75 dB (ff_hot) | -10.80 dB (ss_cold) | 3.77 dB (ss_hot) |
| 2 | from attempt 1, S11 held to -11.4 dB and NF to 3.40 dB | 108 | 13.88 dB (ss_hot) | -11.44 dB (ff_hot) | 3.81 dB (ss_hot) |
| 3 | from attempt 2, highest NF minimised with S21 held above 12.3 dB (11.0 dB at the crossings) | 45 | 13.62 dB (ss_hot) | -11.43 dB (ff_hot) | 3.81 dB (ss_hot) |

Attempt 2 is kept. Its margins at the worst corner are 3.88 dB of S21 and 3.44 dB of S11, both above the third release's (2.02 and 3.27 dB), and 1.19 dB of noise figure, short of the third release's 1.55 dB. The noise figure at ss_hot stayed at 3.81 dB in every search, at the 2.48 GHz band edge, while the other corners sit at or under 2.99 dB. The joined device has a third less gate capacitance, so the input loop needs more inductance (Lg rose from 4.42 to 5.67 nH), and with a Q of 10 the coils' loss at the 0.6 times current of ss_hot sets the figure. The same network on the per-finger view gives 4.07 dB there, so the per-finger view did not hide a better noise figure.

The two views at the five corners with the kept network follow. "Joined" is `signoff sim signoff/lna.toml sparam`, `noise` and `devices` with `--samples 0`. "Per finger" is the same with a scratch copy of `signoff/lna.toml` that drops the `extracted` key, so signoff simulates Magic's own netlist. Both are extracted layouts. M1's gate-source capacitance with overlap and its transit frequency come from the `devices` bench, which runs at tt and ff_hot.

| Corner | Joined: S21 / S11 / NF (dB) | Per finger: S21 / S11 / NF (dB) |
|---|---|---|
| tt | 16.57 / -16.08 / 2.88 | 13.24 / -6.79 / 2.98 |
| ss_cold | 14.54 / -11.53 / 2.93 | 11.00 / -5.45 / 3.13 |
| ss_hot | 13.88 / -11.91 / 3.81 | 10.29 / -5.67 / 4.07 |
| ff_cold | 17.81 / -12.60 / 2.24 | 15.24 / -8.32 / 2.28 |
| ff_hot | 17.02 / -11.44 / 2.99 | 14.40 / -8.65 / 3.08 |

| View | M1 Cgs with overlap, tt | M1 fT, tt | M1 Cgs with overlap, ff_hot | M1 fT, ff_hot |
|---|---|---|---|---|
| Joined | 109.4 fF | 98.0 GHz | 112.3 fF | 114.2 GHz |
| Per finger | 146.9 fF | 73.0 GHz | 149.8 fF | 85.6 GHz |

## Doubled route wires took the input match past its row

With the first network tuned on the extracted core, the `sparam_wires` bench, which doubles the wire estimate between the core's ports and the coils, gave -7.85 dB of S11 at ss_cold against the -8 dB of the project row `input_match_wire_margin`.

Fix: `make tune` also runs `sparam_wires` and holds its S11 to -8.6 dB at every corner. The row now reads -8.88 dB at ss_cold.

## The crossings at low supply and hot missed the gain row

`make crossings` runs the shortest benches at four crossings of the specification's ranges on the extracted core. Two of them missed the 10 dB gain row, both at the low edge of the high band: ss MOS with bcs passives at 1.08 V and 85 C gave 7.68 dB, and ff MOS with bcs passives at 1.08 V and 85 C gave 9.73 dB. The networks had been centred on the five corners of the specification, where the MIMs move with the MOS corner, so the search never saw slow devices with low MIMs. With the MIMs 10% low, the high band's gain peak moved from 5.13 GHz (ss_hot) to 5.55 GHz, and at the ss crossing that peak reached only 10.6 dB, so 5.15 GHz sat on its lower flank.

The operating point gave a second cause. The cascode gate sat near 0.8 vdd, which held mid at 0.18 V at the ss crossing and 0.22 V at ss_hot, so M1 ran close to the edge of saturation at 1.08 V and the supply drew only 6.25 mA. Raising that crossing's supply to 1.2 V alone took its lowest S21 from 7.68 to 9.64 dB.

Fix: three attempts were judged on `sparam`, `noise`, `sparam_wires` and `tones` at the five corners, `supply` at tt, and `sparam`, `noise` and `supply` at both crossings, all on the extracted core.

| Attempt | Change | Lowest S21, five corners | ss_hot_bcs | ff_hot_low |
|---|---|---|---|---|
| 1 | `make tune` with both crossings added to the objective, their S11 held to -8.6 dB | 11.12 dB (ss_hot) | 11.18 dB | 13.05 dB |
| 2 | network of attempt 1, cascode gate raised from 0.82 to 0.92 vdd at tt and Rref lengthened to keep tt at 8.97 mA | 11.72 dB (ss_hot) | 12.44 dB | 13.60 dB |
| 3 | core of attempt 2, network tuned again with both crossings | 12.02 dB (ss_hot) | 11.99 dB | 13.29 dB |

Attempt 3 is kept. Rtop is now a single square of rhigh (1 um by 1 um, about 1.5 kohm), which puts vcas at 0.92 vdd at tt and mid at 0.26 V at the ss crossing and 0.31 V at ss_hot. M2 keeps at least 0.73 V of VDS at the five corners and 0.68 V at the crossings. Rref grew from 8.2 to 9 um, because the higher mid also raises M1's current at tt. The longer Rref had to move its right end in the drawn core. The first placement shorted vb to vss (LVS mismatch), and the second broke the spacing between pSD and the resistor's EXTB block (DRC). The third passes both in `signoff run signoff/lna_core.toml`. Attempt 2 left mu at 1.079 at ff_hot, under the search's target of 1.1, and the search of attempt 3 brought it back to 1.103. The new network has its load notch at 2.3 GHz and its series notch at 3.4 GHz, so the rejection at 3.7 GHz at tt fell from 46.6 to 37.4 dB, still far over its stretch row. `make tune` now always runs with the two crossings.

| Corner | S21 / S11 / NF (dB) | mu | S11 with doubled wires (dB) |
|---|---|---|---|
| tt | 14.67 / -14.77 / 2.52 | 1.119 | -11.47 |
| ss_cold | 12.76 / -11.27 / 2.62 | 1.105 | -9.43 |
| ss_hot | 12.02 / -11.45 / 3.45 | 1.109 | -9.77 |
| ff_cold | 15.91 / -12.55 / 1.98 | 1.106 | -13.55 |
| ff_hot | 15.06 / -12.15 / 2.72 | 1.103 | -13.34 |
| ss_hot_bcs | 11.99 / -9.57 / 3.24 | 1.128 | |
| ff_hot_low | 13.29 / -11.03 / 2.97 | 1.128 | |

The supply current at tt is 8.96 mA (9.32 mA at the highest of 20 mismatch samples), and the ss crossing now carries 6.47 mA. Over the 200 mismatch samples of `make montecarlo`, the highest supply current rose from 9.66 to 9.80 mA, which leaves 0.2 mA to the 10 mA row in that run. The wake-up still settles in 300 to 302 ns, and the step of vcas when fc falls grew to 12.1 mV at ff_cold against its 20 mV row.


## Cdc was drawn with its bottom plate on the gate

The schematic listed Cdc as `gin g1`, and LVS takes the first terminal as the MIM's top plate, so the first layout put the bottom plate and its 30 fF to the substrate on g1, the high-impedance side.

Fix: the schematic lists Cdc as `g1 gin`, and the layout brings the bottom plate out to the gin pin under the capacitor's corner, so the substrate capacitance sits on gin, where the input network absorbs it.

## Input and cascode devices keep the plain model

M1 and M2 are drawn with the kit's plain `nmos` PCell, and the plain model (rfmode=0) is the one that describes that PCell. The RF variant (rfmode=1) belongs to the `rfnmos` PCell and its own gate connection, so M1 and M2 keep the plain model.

An earlier version of this note rejected the RF model because a scratch run at tt on the schematic core gave 4.13 dB of noise figure with it, against 2.44 dB. That run put the RF model on one device of 48 fingers. The model adds its fixed gate resistance (rgo, 40 ohm) once for each device whatever its finger count, so that device had 41 ohm at its gate. The same width gives 5.8 ohm as 8 devices of 6 fingers and 2.0 ohm as 48 devices of one finger. With the third release's network and the RF model on each finger of the extracted core, one device a finger, the noise figure was 2.53 dB at tt and 3.42 dB at ss_hot, against 2.52 and 3.45 dB with the plain model.

The capacitance-only extraction leaves out the resistance of the drawn gate. The next entry estimates it from the drawn geometry.

## M1's gate was fed through a single Via1

The first estimate of M1's gate and its wiring from Cdc, typed from the layout script's dimensions, gave 2.2 ohm of gate and 13.9 ohm of wiring, 9 ohm of it in the single Via1 cut on the g1 riser, and it began below the stack under Cdc and took room-temperature values. With 16.1 ohm in series with M1's gate, the noise bench at ss_hot gave 4.14 dB against 3.81 dB without it. The same resistance is a loss in the series input loop, so it also costs S21.

Fix: the feed was redrawn, and `termdualband/gate_path.py` estimates it from the GDS with the typical values of the SG13G2 Process Specification (sections 2.7, 2.13 and 2.14), which are measured at 27 C (section 1.2). `make layout` writes the boxes of g1's path beside the GDS (`build/layout/lna_core_g1.json`), and the estimate counts the cuts in each box and checks that every metal box is drawn. You run it with:

```
.venv/bin/python -m termdualband.gate_path build/layout/lna_core.gds --temp 85
```

Each finger of M1 is contacted at its lower end only, by one contact on the g1 gate bar. The Metal1 strap over those contacts is widened to 0.72 um, and a Metal2 strap above it is tied down by two rows of Via1. The src strap crosses the gate bar on Metal2 and Metal3 at the middle of M1, so the Metal2 strap is split there and the Metal1 alone carries the right half's current across 3.5 um. A bridge on Metal4 would put Via2 and Via3 cuts in series and gain under 0.1 ohm. The strap is fed at its left end by a Metal2 riser 1.5 um wide from a stack beside Cdc.

| Part | Drawn | 27 C | 85 C |
|---|---|---|---|
| TopMetal1 from Cdc's MIM edge to the stack | 1.2 um long, 2.34 um wide | 0.009 ohm | 0.011 ohm |
| TopVia1 in the stack | 30 cuts | 0.073 ohm | 0.089 ohm |
| Via4, Via3 and Via2 in the stack | 120 cuts each | 0.225 ohm | 0.271 ohm |
| Metal2 riser | 2.4 um long, 1.5 um wide | 0.142 ohm | 0.171 ohm |
| Via1 from the riser and the Metal2 strap | 84 cuts | 0.107 ohm | 0.129 ohm |
| Gate strap, fed from one end | 24.2 um of Metal1 0.72 um wide, with Metal2 0.87 um wide beside the src strap | 0.572 ohm | 0.686 ohm |
| Gate, 48 fingers in parallel | 105.7 ohm a finger at 27 C: 71.8 ohm of channel poly (1/3), 18.9 ohm out to the contact, 15 ohm of contact | 2.202 ohm | 2.600 ohm |
| Gate and wiring from Cdc | | 3.33 ohm | 3.96 ohm |

Each metal follows its own coefficient of section 2.13 and the salicided poly its TC1 and TC2 of section 2.7. Section 2.14 gives no temperature coefficient for contacts and vias, so each via is taken to follow the metal above it and the contact the salicided poly. The strap is weighted by the square of the current that it carries, which gives a third of its end-to-end resistance where it is even. The path begins at the MIM's edge, because the specification gives no value for the Vmim cuts under the plate's TopMetal1.

A scratch run of the noise bench at tt and ss_hot, on the joined extraction of this layout with the networks of the previous release, put the estimate at the corner's temperature in series with M1's gate.

| Corner | Resistance in series with M1's gate | Highest NF | NF at 2.44 GHz | NF at 5.25 GHz |
|---|---|---|---|---|
| tt | none | 2.88 dB | 2.75 dB | 2.37 dB |
| tt | gate, 2.20 ohm | 2.93 dB | 2.80 dB | 2.43 dB |
| tt | gate and wiring, 3.33 ohm | 2.95 dB | 2.82 dB | 2.46 dB |
| ss_hot | none | 3.83 dB | 3.61 dB | 2.83 dB |
| ss_hot | gate, 2.60 ohm | 3.88 dB | 3.66 dB | 2.91 dB |
| ss_hot | gate and wiring, 3.96 ohm | 3.91 dB | 3.69 dB | 2.94 dB |

The gate alone costs 0.05 dB at both corners and the wiring 0.02 to 0.03 dB more, against about 0.3 dB with the single Via1 of the earlier feed. The signed-off rows stay without either resistance, and the `gate_wiring` bench runs `noise` and `sparam` at every corner with the estimate in series with g1 for the project rows `gate_wiring_noise_figure` and `gate_wiring_gain`, with `gate_wiring_resistance` on the estimate itself (at most 6 ohm). The wider feed adds 12 fF of wiring capacitance to g1 (4.7 fF to src and 7.3 fF to vss), which on the networks of the release before lowered the lowest S21 by 0.2 to 0.3 dB and raised the highest S11 at ss_hot from -11.9 to -10.9 dB, so the networks were retuned (entry below). With the retuned networks, the `gate_wiring` bench of the CI run named in the README gives a highest noise figure of 3.86 dB and a lowest S21 of 13.56 dB at ss_hot with the estimate in series with g1.

## Rollett mu keeps falling above 12 GHz

The mu budget of 1.2 from 1 to 12 GHz is missed, and mu keeps falling above 12 GHz. With the sparam bench's sweep extended to 40 GHz and run once at the five corners outside the project, mu on the extracted core is about 1.10 to 1.13 at 12 GHz, 1.04 to 1.06 at 20 GHz and 1.007 to 1.012 at 40 GHz. The lumped coils have no self-resonance, so above about 12 GHz the figure is only as good as the coil model, and the coils' own resonances must be checked against it once they are drawn.

## Fault copies of the layout failed to build side by side

The two layout faults of `signoff/lna_core.toml` rebuild the GDS in two copies at the same time. The kit's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after loading, so one build deleted the other's file and stopped with "No such file or directory: /tmp/bondpad_code_pre.py". Signoff counts a failed build as no catch.

Fix: `make layout` gives each build its own TMPDIR under `build/layout/`, and both faults are caught (`signoff run signoff/lna_core.toml`, SIGNOFF PASS).

## The model read the cascode gate as AC ground

The first model took vcas as an AC ground and came out 0.6 to 0.8 dB above the transistors in both bands. The cascode gate is decoupled by a MIM of finite size, and M2's Cgd from drn to vcas with that MIM forms a divider that loads the drain like a resistor of about 570 ohm.

Fix: the model keeps vcas as a node with its decoupling MIM, RC and the divider. In the sign-off run of the network of that time, the `model` bench agreed with the extracted core within 0.09 dB at every corner. A what-if evaluation of the model alone at tt, outside the sign-off, shows that twice the vcas MIM would give 0.26 dB more S21 at 2.44 GHz and 0.35 dB at 5.25 GHz. That change would grow the drawn core and is not made.

## The model bench read no S-parameters

The `model` bench saves the operating-point variables of every device, and a `.save` line in a deck removes every vector that it does not name, the S-parameters of `.sp` too. A first sweep with `sp lin 2` also gave one frequency point, not two.

Fix: the deck saves all vectors besides the probes and sweeps 401 points from 2 to 6 GHz.

## Swapped fingers in the extracted core

The extracted core can list a finger of M1 or M2 with drain and source swapped. PSP then reports that finger in its own orientation and prints sdint = -1, so summing gm and the capacitances by terminal name would mix Cgs with Cgd.

Fix: the model bench reads sdint of every finger and orients it before summing, and fails on any other value.

## The first two-tone levels compressed the low band

The first two-tone run used tones of -25 and -15 dBm each. At -25 dBm the low band's gain was already about 0.4 dB below its gain at -35 dBm, and the IM3 slope between the two levels was 2.5, so neither level gave a clean third-order intercept.

Fix: the run uses -35 and -25 dBm, and the IM3 slope between the two levels is printed so that compression shows.

## The model's IIP3 was 10 to 13 dB above the transistors

The first model took its IIP3 from M1's gm3 alone, referred to the source through the input network, and read 12.6 dB (low band) and 13.4 dB (high band) above a transistor two-tone run on the extracted core at tt. M1's gm3 is not the main source of third-order distortion. At M1's bias the cubic term in the gate-source voltage is small (k3g of -27 mA/V^3 against gm of 67 mS), and the products come from the terms in the drain-source voltage of M1 and M2 and from second-order products mixed back.

Fix: the model computes the products by nonlinear currents on its own network. The drain currents of M1 and M2 are expanded to third order in their gate-source and drain-source voltages, from DC sweeps of both at the same corner. The transistor two-tone run became the `two_tone` bench of the sign-off, which runs the transients and the model at tt and prints the distance between them. Both come from `signoff sim signoff/lna.toml two_tone --corner tt` on the joined extraction, the transistors from its transients and the model from its operating point and sweeps.

| Band | Tones | Transistors, -35 dBm | Transistors, -25 dBm | IM3 slope | Model | Distance |
|---|---|---|---|---|---|---|
| low | 2.44 and 2.48 GHz | -5.64 dBm | -6.34 dBm | 3.11 | -4.71 dBm | 0.93 dB |
| high | 5.24 and 5.28 GHz | -2.17 dBm | -3.48 dBm | 3.25 | -1.17 dBm | 1.00 dB |

What-if evaluations of the model alone on the sweeps of that run, outside the sign-off, show where the products come from.

| Nonlinear terms kept | Low band | High band |
|---|---|---|
| all terms of M1 and M2 | -4.71 dBm | -1.17 dBm |
| M1 alone | -5.31 dBm | +1.37 dBm |
| M2 alone | -3.19 dBm | +0.10 dBm |
| gate-source terms alone (k2g, k3g) of both | +0.46 dBm | +3.56 dBm |

The model stays about 1 dB above the transistors in both bands. It leaves out the bulk terms of M1 and M2, whose sources move while their bulk is at vss, and the nonlinear capacitances of every device. Neither has been checked as the cause of the remaining decibel. The stretch row `iip3` still judges the model at every corner, and in the `model` bench at ss_cold it reads -7.36 dBm.

## Gear integration read the high band's IIP3 0.4 dB high

The two-tone run used Gear integration with a 2 ps step, as the other transient benches do. Runs of the bench's deck at tt by hand, with only the step or the method changed, gave the following IIP3 in the high band. The low band moved by less than 0.01 dB, and the gain by 0.02 dB.

| Method | Largest step | High band, -35 dBm |
|---|---|---|
| Gear | 2 ps | -1.76 dBm |
| Gear | 1 ps | -2.17 dBm |
| Gear | 0.5 ps | -2.17 dBm |
| trapezoidal | 4 ps | -1.80 dBm |
| trapezoidal | 2 ps | -2.16 dBm |

Fix: the bench uses the trapezoidal rule at 2 ps. A steady two-tone run shows none of the ringing that the trapezoidal rule gave after the power-down edge. The settling before the 25 ns record was cut from 50 to 20 ns. With 20, 30, 40, 50 and 100 ns of settling, the IIP3 read -5.64, -5.58, -5.60, -5.63 and -5.62 dBm in the low band and -2.17, -2.13, -2.14, -2.16 and -2.15 dBm in the high band, within 0.06 dB and with no trend. The bench now takes 59 s at tt in `signoff sim`, against 86 s for the four Gear transients of 75 ns.

## The sequencer bench expected fc to end on a clock edge

The first version of the sequencer bench expected every fc pulse to end on a rising clock edge. A reset in the middle of a fast charge ends the pulse at once through the asynchronous reset, so the bench flagged correct behavior as a failure.

Fix: the bench takes the pulse's end from reset when reset falls during the pulse. With the planted fault (the count kept across a dropout of wake), the R3 case gives 9 cycles of fast charge, not 15.

## The stock flow reported only the worst slack

The stock flow's final report holds one setup and one hold slack over both corners, and the OpenROAD build of the flow names its per-corner query `sta::worst_slack_scene`, not the older name. The flow script therefore adds its own hook that prints slack at each corner, and the report parser fails when a section is missing. The first parser also rejected the power report because it repeats its keys.

With a minimum input delay of 0 ns, hold at the fast corner needed 5 hold buffers, which the flow inserts. In the `sequencer_flow` bench of the sign-off run, the routed sequencer has 48 cells.

## The sequenced wake-up ran twice as long as the plain one

In a whole `signoff run signoff/lna.toml` on the extracted core, each `wakeup_seq` transient took 19 to 21 minutes against 10 for `wakeup`, with 472 000 time points against 209 000 at tt. Other simulations shared the machine during part of that run, so the time points are the firmer measure. ngspice lowers trtol from 7 to 1 when a circuit contains code models (it prints "Reducing trtol to 1 for xspice 'A' devices"), so the step through the 2.44 GHz tone fell from about 9.4 ps to 4.7 ps.

Fix: the deck sets xtrtol=7, which keeps the tolerance of the `wakeup` bench, and a `signoff sim` run on the extracted core at tt took about 9 minutes. The settle time is unchanged (313.1 ns at tt). On the network of that time, the settled gain at tt read 18.06 dB, the same as in the `wakeup` bench, against 18.48 dB with trtol at 1 and 18.64 dB of small-signal S21. Gear integration at the default tolerance therefore reads the tone about 0.4 dB low, and it reads the early and the late envelope alike, so the 1 dB settling band is not moved. The wake request was also moved from 240 to 100 ns, which shortens the run by 200 ns.

## The supply range bench never ran in the sign-off

A bench of five transients from 1.08 to 1.32 V was added for the datasheet, but `signoff run` runs only the benches that a row uses, so it was skipped and the datasheet had no table to read.

Fix: the project row `powerdown_current_range` runs the supply bench at five supplies from 1.08 to 1.32 V at every corner, and holds the power-down current to 2 uA at each. The datasheet reads the enabled current from the same runs, and the separate bench was removed.

## The main command stopped on a fresh clone

On a fresh clone, `make typical` stopped with "layout of lna_core: there is no file build/layout/lna_core.gds", because the target ran the benches without building the drawn core. CI drew the core before anything else, so it never ran the command as a new user does.

Fix: `make typical` builds the joined extraction, which builds the layout, and so do `make signoff`, `make datasheet`, `make crossings`, `make montecarlo` and `make model`. CI now runs `make typical` and then `make test` right after its tool checks, before it builds anything else. On a fresh clone with an empty HOME, both commands passed.

## The datasheet generator refused the IIP3 table

The first `make datasheet` after the two-tone bench joined the sign-off stopped with "the template does not use iip3", although the template holds `{{iip3}}`. The generator matched template names with `[a-z_]+`, which leaves out names with a digit.

Fix: names may hold digits, and a test fills a template with `{{iip3}}` and `{{s21}}`. The datasheet was then generated from the CI run of commit 864f7f5.

## The finger joiner let a garbled length through

The first cut of `termdualband/fingers.py` compared a finger's length and other kept parameters as text, so `l=0.13u?` passed, and `l=0.13u` and `l=130n` stayed apart. A misspelt model name passed as some other element, and a finger without one of the summed parameters could join the others and leave a short sum.

Fix: every parameter is read as a number and compared by value, a name close to a kit MOS fails, and a finger that lacks a summed parameter stays apart. Its tests cover each case, and on the extracted core the joiner still gives 15 devices from 112 fingers.

## The fast charge held the gain down until fc fell

While fc is high, the transmission gate across RG ties g1 to the decoupled vb, so the 2.44 GHz gain sits 1.8 dB (ss_cold) to 4.4 dB (ff_cold) under its settled value and the tone cannot settle before fc falls. With the 300 ns pulse of the earlier `wakeup` bench, the wake-up was 300 to 302 ns at every corner, and 313 ns with the sequencer at count 10, where the bias alone settles in 89 to 213 ns with no fast charge. A shorter pulse did not help on its own. While fc is high, RC is already bypassed, and vcas charges through the divider's own top leg (mpdiv and Rtop, about 21 ns at ss_cold). At count 2 (62.5 ns) on the drawn core of that release, vcas was 91 mV from its final value at ss_cold and 24 mV at tt when fc fell, against the 20 mV of `vcas_at_fc_release`.

Fix: the divider's impedance is halved at the same ratio, with mpdiv drawn as two fingers and two of each of Rtop and Rbot in parallel. The divider draws about 30 uA more. A bypass around the divider would land vcas high (by the Rtop drop from divp), and a device from vdd gated by fc alone would conduct with pd high, so neither is used. g1 keeps its bypass. With the halved divider, count 2 keeps vcas within 7.7 mV at ss_cold, and count 1 (31.25 ns) leaves it 137 mV away (`make wakeup-table`). The `wakeup` bench now pulses fc for a whole number of the sequencer's 31.25 ns cycles, set by its `count` parameter, and both wake-up benches run at count 2.

## The cascode gate figure read the tone

`vcas_step_mv` was two instantaneous samples of vcas with the 2.44 GHz tone running, and M2's gate-drain capacitance puts 3 to 7 mV of the tone on vcas, so the figure moved with the tone's phase at fc's fall and missed the charge that the gates inject as they open. At count 0 fc never rises, so the fc measures of `wakeup_seq` failed and voided the run.

Fix: the post step averages vcas over four whole periods of the tone ending where fc falls through 90% of vdd, and over four periods starting 2 ns after fc falls through 10%, each against vcas averaged over 1.9 to 2.0 us after the enable edge. The figure is the larger distance. The fc width is measured in the post step too, and is 0 where fc never rises, in which case the enable edge is taken as the release. The first cut of the averaging sampled each step at its start, which read 0.13 mV off on a steep slope in its test, so it samples the middle of each step.

## The second divider resistors broke the implant rules

The second Rtop and Rbot were first drawn right above the first ones. The PCell's implants stop 0.02 um inside its EXTBlock, so two abutting copies left a 0.04 um gap, and the kit's DRC flagged pSD.b and EXTB.b. Closer spacings then failed EXTB.c and Sal.b.

Fix: the second copy sits w + 0.82 um above the first, so that the SalBlocks are 0.42 um apart. The longer Rref would also have run its head into the vss strap of the first NMOS group, so that strap is 0.26 um wide and passes between the heads of RG and Rref. DRC is clean and LVS matches (`signoff run signoff/lna_core.toml`).

## The supply current sat 3.4 sigma under its row

MB is one finger of 4 um, and over 200 mismatch samples at tt the supply current spread from 7.88 to 9.65 mA around about 8.9 mA, so the 10 mA row sat about 3.4 sigma above the mean. A wider MB with its reference scaled does not get there, because the mean rises by about 0.19 mA for each finger while sigma falls only as its square root, and two fingers would double the drop across the reference switch.

Fix: Rref is lengthened from 9 to 9.6 um, so M1 carries 8.35 mA and the supply 8.61 mA at tt. In `make montecarlo` the supply current has a mean of 8.54 mA and a sigma of 0.29 mA, 4.95 sigma under 10 mA, and the highest of 200 samples is 9.39 mA. `doc/montecarlo.md` now gives the mean and sigma of every row.

## The redrawn gate feed and the lower current took gain from the worst corner

The redrawn gate feed adds 12 fF to g1, and the lower current takes about 4% from M1's gm. On the networks of the release before, the lowest S21 fell from 13.88 to 13.46 dB at ss_hot, and the highest S11 at ss_cold rose to -10.57 dB. `make tune` was run three times on the joined extraction of the final layout, over the five corners and the two hot crossings at 1.08 V. Each search maximised the lowest S21 with penalties past the targets below, and each started from the best of the one before. The figures are the worst over the five corners, from the search's own `signoff sim` runs.

| Attempt | Targets | Evaluations | Worst S21 | Worst S11 | Worst NF | S11 with doubled wires |
|---|---|---|---|---|---|---|
| 1 | S11 -11.6 dB, NF 3.78 dB, doubled wires -8.6 dB | 150 | 13.51 dB (ss_hot) | -11.63 dB (ff_hot) | 3.76 dB (ss_hot) | -8.67 dB (ss_cold) |
| 2 | S11 -11.45 dB and NF 3.81 dB, the margins of the release before | 80 | 13.59 dB (ss_hot) | -11.67 dB (ff_hot) | 3.74 dB (ss_hot) | -8.65 dB (ss_cold) |
| 3 | as attempt 2, with the doubled wires held to -8.3 dB | 80 | 13.70 dB (ss_hot) | -11.61 dB (ss_cold) | 3.78 dB (ss_hot) | -8.44 dB (ss_cold) |

Attempt 3 is kept. Its margins at the worst corner are 3.70 dB of S21, against 3.88 dB in the release before, and 3.61 dB of S11 and 1.22 dB of noise figure, both above that release's 3.44 and 1.19 dB. The gain lost to the feed's capacitance and the lower current was not won back by the networks, and the S21 margin is left short by 0.18 dB. The margin of `input_match_wire_margin` fell from 0.88 to 0.44 dB at ss_cold.

## The current-reuse version was unstable at its output

On the first-cut values the lowest Rollett mu at tt was 0.69, at 1.27 GHz. The input's real part stayed at 27 ohm or more from 0.1 to 12 GHz, with the 1 kohm input damping in place, but the output's real part was -1.5 ohm near 1.2 GHz and S22 was +0.3 dB. m is the AC ground of both the interstage and the output coil, and the 5.4 pF Cm is 24 ohm at 1.2 GHz, so the output current drove m and m drove d1 through L1, a loop around M3 that closes through its gate-drain capacitance.

Fix: Cm is 10.8 pF, and a second 10.8 pF MIM in series with about 7 ohm of rppd sits beside it, to damp Cm against the coils. On the same networks mu rose to 1.136 at tt (0.97 with 10.8 pF and no damper, 1.14 with 21.6 pF alone). The schematic runs were scratch decks with the project's circuits at tt.

## Without the input damping the input resistance went negative

With the 1 kohm rppd from rfin to vss taken out, the lowest real part of the input impedance was -25 ohm near 1.0 GHz at tt, and mu fell to -1.19, as R23 predicts. The damping costs about 0.24 dB of noise figure and is kept. The planted fault `reuse_input_damping_decimal_slip` makes it 10 kohm and fails the stability row.

## m sat 0.1 V under its budget

The plan put m near 0.65 V at tt, but it read 0.54 V, and M1 has 0.51 V between drain and source. The plan's PMOS figure was a node voltage of 0.55 V, which is a source-gate voltage of 0.65 V. M3 of 192 um needs 0.66 V at 4.1 mA. With 288 um, m rises by 45 mV at tt and 35 mV at ss_cold, but S21 falls by 0.8 dB on the same networks, so M3 stays at 192 um. M1 keeps 0.38 V at ss_cold, where it is still saturated, and the `devices` bench prints M3's margin from saturation (0.38 V at tt).

## The swing at y and the desense at the fast corners

The mirror is the cascode version's, so the stack current follows vdd and the resistors: 2.58 mA at ss_cold, 4.17 mA at tt and 6.51 mA at ff_hot. The first search of the networks maximised the lowest S21 and left the low band near 22 dB at ff_cold. There y swung 0.38 V peak and the 5.25 GHz tone lost 0.78 dB when the 2.44 GHz tone was added. With both tones on, the tone at d1 does not move, and the loss is all in M3.

Fix: the search bounds the swing at y, estimated from the small-signal gain to y at both centres (0.02 V times the sum, for two -30 dBm tones), which read 0.40 V where the transient gave 0.38 V. Bounds of 0.29 and 0.25 V were tried, with worst-corner desense of 0.56 and 0.60 dB at ff_cold and ff_hot for 0.29 V, and 0.45 and 0.48 dB for 0.25 V. The 0.25 V search is kept, at a cost of 0.8 dB of the lowest S21 (13.78 to 12.98 dB, ss_hot). The searches were scratch scripts on the schematic at the five corners, with scipy's Nelder-Mead over 13 values and 400 to 600 evaluations each.

## The low band's IIP3 is short of its row

The transistor two-tone bench gives -12.8 dBm in the low band at tt against -10 dBm, and -7.6 dBm in the high band. The low band has about 3.5 dB more gain than the high band. The desense runs put the compression of the 5.25 GHz tone in M3, but the source of the third-order products was not separated. The row stays in the pending list for the next release, with the gain balance between the bands as the first thing to try.

## The input's real part counts the Miller current

With the Miller capacitance as a shunt at g1 and the real part taken as gm Ls Cgs / Cg^2, Ls came out between 2.4 and 4.1 nH. The Miller current flows from g1 through Cgd into d1, whose voltage is A1 times vgs, so it follows vgs as the gate-source current does and takes its share of the real part: gm Ls (Cgs + A1 Cgd) / Cg^2. A deck that drives gin directly agreed with the corrected form (0.7 nH gives 33 and 53 ohm at 2.44 and 5.25 GHz). Cgd is the gate's current with the drain driven (55 fF for M1 at tt), not the drain's current with the gate driven (73 fF). The equations in `termdualband/design.py` use the corrected form, and give 0.73 nH.

## The first planted fault of the current-reuse version was not caught

The first fault tried swapped fc and fcb on the transmission gate across RG3, so that it conducts with fc low and ties g3 to m. The gain row still passed under it: the gate's on-resistance of a few hundred ohm loads g3 only lightly against the 1.35 pF Cc, so M3 keeps most of its signal. It was replaced by a decimal slip in the input damping (`reuse_input_damping_decimal_slip`), which the stability row catches at every corner.

## Shared bench parts broke two copies of the decks

Moving the common lines of the decks into `benches/parts/` broke the `gate_wiring` bench and the matching search, which both copy decks into their own run folders, where the relative includes no longer resolved. The `gate_wiring` bench now points the deck's includes at the benches folder, and the search copies the whole folder. The parameters on `match_in` also broke the cascode's planted notch fault, whose patch no longer applied. The first CI run of both versions caught it, and the patch was rewritten on the new lines.

## A two-point AC sweep gave one point

`ac lin 2 2.44e9 5.25e9` ran a single frequency, so the first stage's gain could not be indexed at 5.25 GHz. The sparam deck of the current-reuse version runs one single-point sweep at each centre instead.

## The equation-started search traded the gain for mu

`make tune-reuse` was first run on the first-cut circuit (commit d22b1bd), before m had its damped decoupling. No network values could lift mu, because the instability was at the output near 1.3 GHz, so the search reached mu 1.0 only by cutting the lowest S21 to 3.1 dB. None of its values were used. The committed values come from the scratch searches of the swing at y above, on the circuit with the damped m.

## Drawing the current-reuse core

### The cascode layout script drew at import

`layout/lna_reuse_core.py` uses the drawing helpers of `layout/lna_core.py`, but that script drew `lna_core` and wrote its GDS as soon as it was imported. Its drawing was moved into a `draw` function run only from the command line, the top cell is created by `begin`, and the tie ring became the helper `tie_ring`, which takes ptap1 or ntap1. An XOR of every layer of `build/layout/lna_core.gds` before and after the change is empty, its labels and its g1 description are unchanged, and `signoff run signoff/lna_core.toml` still ends in SIGNOFF PASS.

### M1's drain band could not carry the stack current

In `lna_core` M1's drain band is 0.7 um of Metal2, which carries the cascode's mid current only as far as M2 just above it. In the current-reuse core the whole stack current of 4.3 mA (about 5 mA at ff_hot) leaves M1's drain at one end, so the source and the drain band are 1.8 um tall each, the source band on Metal2 and Metal3 and the drain band on Metal2 to Metal4. At 2 mA/um on each metal that carries 7 mA or more. M3's vdd and y bands are drawn the same way.

### The first return of m's feed narrowed between the dampers

The first layout put rmda and rmdb in a gap of 8.7 um between the rows of m's plates, so the Metal5 vss return was only 2 um wide for the 11 um where it passes between their vss heads. The feed estimate gave 11.4 pH and 1.27 ohm at 27 C, 0.5 ohm of it in that narrow stretch. The gap was widened to 12.7 um, so the return is 6 um wide along its whole 53 um, with the dampers' vss heads on a stack beneath it. The estimate fell to 9.5 pH and 0.94 ohm, and the core grew by 500 um2. The slip first planted in that layout, the return drawn 7.6 um wide and 0.56 um from the damper plates, can no longer be made by that parameter, so the planted slip is now the feed drawn 12 um wide, which DRC catches as a TopMetal1 space of 1.4 um (TM1.b).

### The drawn core lost 1.2 dB of gain at tt

The estimated wire loads put 20 fF at gin, d1, m and y and 15 fF at src, and none at g1 or g3. The extraction gives 49 fF at g1 (25 fF to vss, 9 fF to vb on the next track, 8 fF to src), the same as the cascode core's, and 51 fF at g3 (23 fF to vdd, 10 fF to vss, 7 fF to m, 6 fF to d1), most of it the gate bar and its straps over M3's well. With the joined extraction the lowest S21 at tt is 13.96 dB against 15.14 dB on the schematic, and 11.66 dB at ss_hot against 12.98 dB, while at tt S11, the noise figure and mu move by 0.45 dB, 0.05 dB and less than 0.001. The networks have not been searched again on the joined view, which the search over the corners and crossings must do.

### Cc's bottom plate is on d1

LVS takes a MIM's first terminal as its top plate, and the netlist writes Cc as `xcc g3 d1`, so the layout puts the bottom plate on d1. The joined extraction has 17.2 fF from d1 to vss, which is that plate's capacitance to the substrate, and 9.7 fF from g3 to vss, from the gate bar's wiring and the top plate's stack. The schematic with estimated wire loads had none at g3.

### The input damping fault no longer applied

`circuits/reuse_core_wires.spice` left the version once the core was drawn, and the planted fault `reuse_input_damping_decimal_slip` carried its instance line as context, so the patch was rewritten on the new lines. On the joined extraction the fault takes mu to between -1.32 and -0.60 at the five corners, and the stability row catches it.

### m's feed at twice its estimate

The `feed_wiring` bench was run once at twice the estimate, from a scratch configuration whose command adds `--scale 2`, at the five corners. mu is lowest at 0.1 GHz at every corner, where 19 pH in series with 21.6 pF is negligible, so it does not move. S21 rises by up to 0.1 dB, since the feed's resistance damps m a little more.

| Corner | Feed | mu, estimate | mu, twice | Lowest S21, estimate | Lowest S21, twice |
|---|---|---|---|---|---|
| tt | 9.5 pH, 0.94 ohm | 1.1352 | 1.1351 | 14.01 dB | 14.07 dB |
| ss_cold | 9.5 pH, 0.79 ohm | 1.1335 | 1.1334 | 12.31 dB | 12.34 dB |
| ss_hot | 9.5 pH, 1.13 ohm | 1.1331 | 1.1331 | 11.69 dB | 11.72 dB |
| ff_cold | 9.5 pH, 0.79 ohm | 1.1399 | 1.1399 | 15.60 dB | 15.68 dB |
| ff_hot | 9.5 pH, 1.13 ohm | 1.1392 | 1.1392 | 15.00 dB | 15.10 dB |

## What sets the low band's IIP3

Three what-if copies of the project, outside it, each with one ideal part in its top level or its joined core netlist, were run with `signoff sim signoff/lna_reuse.toml sparam two_tone --corner tt --samples 0` on the joined extraction of the drawn core, before any retune. The tones were 40 MHz apart at -35 dBm. The drive on g3 is the tone's voltage on M3's gate, which the sparam deck prints for each band.

| Copy | Drive on g3, low / high band | Lowest S21 | IIP3, low band | IIP3, high band |
|---|---|---|---|---|
| As built | 38.5 / 20.8 mV | 13.96 dB | -11.69 dBm | -6.75 dBm |
| Ideal 1 nF from m to vss (the beat at m taken away) | 39.4 / 21.1 mV | 14.03 dB | -8.45 dBm | -4.35 dBm |
| Ideal 1 pF from g3 to vss (less drive on M3, the same M1) | 17.1 / 8.6 mV | 6.32 dB | -3.18 dBm | +4.67 dBm |
| Ideal 0.2 V source between m and the interstage (M1's drain-source voltage 0.51 to 0.69 V) | 40.0 / 21.5 mV | 14.64 dB | -11.77 dBm | -6.84 dBm |

The beat at m is worth 3.2 dB in the low band and 2.4 dB in the high band, as on the schematic. M1's drain-source voltage is worth nothing: 0.18 V more moves the IIP3 by less than 0.1 dB, while the current rises to 4.69 mA. Taking 7.1 dB of drive off g3 raises the low band's IIP3 by 8.5 dB, and 7.7 dB raises the high band's by 11.4 dB, so the third-order products are made at and after M3's gate, by M3's own term and by its mixing of the beat with the tones, both of which fall with the drive. M1 adds little of its own. The low band is driven 5.4 dB harder than the high band, because the input loop's voltage gain goes as one over the frequency while the first stage's gain is 4.2 in both bands, and that is the band that misses.

M3's operating point was tried the same way, with M3 narrowed in both the joined netlist and the schematic of a copy. Its source-gate voltage rises and m falls, but the IIP3 gains less than the gain loses:

| M3 | m at tt | M1's drain-source voltage, ss_cold | Lowest S21, tt / ss_hot | Drive on g3, low band | IIP3, low / high band |
|---|---|---|---|---|---|
| 48 fingers of 4 um (as built) | 0.54 V | 0.38 V | 13.96 / 11.66 dB | 38.5 mV | -11.69 / -6.75 dBm |
| 36 fingers | 0.50 V | 0.35 V | 13.50 / 11.10 dB | 41.0 mV | -11.42 / -6.63 dBm |
| 24 fingers | 0.44 V | 0.31 V | 12.30 / 9.79 dB | 43.3 mV | -10.92 / -6.05 dBm |

M3 stays at 48 fingers.

Fix: the drive on g3 is balanced between the bands by the networks, not by a capacitance at m. The search bounds the drive at tt to 27 mV in the low band and 22 mV in the high band, which at about 1.2 dB of IIP3 for each dB of drive aims at -8 dBm in both. A run with the tones 4 MHz apart (`make two-tone-4mhz`) on the same circuit gave -11.90 and -6.84 dBm, within 0.2 dB of the 40 MHz figures, since m sits at about 1/gm3 at both spacings and Cm acts only above a few hundred MHz.

## The networks searched again on the joined view

The drive on g3 was balanced by three searches of `make tune-reuse` on the joined extraction, over the five corners and the four crossings, each maximising the lowest S21 at the five corners with the bounds of `termdualband/tune.py`, mu held at 1.05 or more at every crossing. Cm, Cmd and Rmd are drawn in the core, so the searches left them as drawn. The figures are from each search's own `signoff sim` runs.

| Attempt | What changed | Evaluations | Drive on g3 at tt, low / high | Lowest S21 | Highest S11, corners / crossings | Lowest mu at a crossing |
|---|---|---|---|---|---|---|
| Start | the networks of the schematic release | | 38.5 / 20.8 mV | 11.66 dB (ss_hot) | -11.38 / -8.86 dB | 0.989 (ff_cold_wcs) |
| 1 | the networks alone, each mV of drive past 27 mV costing as much as 5 dB of S21 | 104, stopped | 27.2 / 19.5 mV | 8.14 dB (ss_hot) | -7.69 / -7.54 dB | 1.126 |
| 2 | a rppd Rq across the interstage's notch added to the search, each mV costing 1 dB, the lowest S21 held at 11.3 dB | 260 | 29.3 / 20.2 mV | 11.31 dB (ss_hot) | -9.05 / -8.50 dB | 1.052 (ff_cold_wcs) |
| 3 | attempt 2 again from its best point, first steps of 10% | 108, stopped | no better point | | | |

Attempt 1 bought the drive with the gain: the search cut the lowest S21 below the 10 dB row to reach the drive bound, and none of its values were used. Rq is the fix that attempt 2 found room for. The interstage's notch Lq || Cq is near resonance in the low band (about 240 ohm of reactance at 2.44 GHz) and capacitive in the high band (about 36 ohm at 5.25 GHz), so a few hundred ohm across it adds a real part of about 120 ohm to the low band's loop and about 4 ohm to the high band's. On the networks of the schematic release it took the low band's first-stage gain from 4.2 to 3.1 and the high band's only to 3.75 (what-if runs at tt with Rq of 150 to 400 ohm). Attempt 2's values are kept, with Rq of about 420 ohm.

`signoff run signoff/lna_reuse.toml` on these values meets every row at every corner: the transistor IIP3 at tt is -8.76 dBm in the low band and -6.48 dBm in the high band with tones 40 MHz apart, and `make two-tone-4mhz` gives -9.02 and -6.58 dBm with tones 4 MHz apart. The crossings run meets every binding row (`doc/crossings.md`). The balance cost match and noise margin: the highest S11 went from -13.48 to -10.52 dB at tt and from -11.76 to -9.05 dB at ss_hot, the highest noise figure from 4.23 to 4.50 dB at ss_hot, and the lowest S21 from 11.66 to 11.30 dB at ss_hot. The desense fell from 0.48 to 0.23 dB (ff_hot), since the low band now drives y less.

Three budgets of the plan stay short after the three searches, with these best figures: the low band's IIP3 at -8.76 dBm (40 MHz) and -9.02 dBm (4 MHz) against the -8 dBm aim, though above the -10 dBm row; the highest S11 at tt at -10.52 dB against the -12 dB budget; and M1's drain-source voltage at 0.377 V at ss_cold against 0.4 V, which the networks do not move and which M3's width sets (the M3 what-if above).

## The model of the current-reuse version

### M1's sweep did not fit at the default tolerance

The first model bench run on the current-reuse core stopped at M1's sweep: the polynomial fit left 0.57 uA rms against a spread of 5.3 mA, just over the bench's bound of 1e-4 of the spread, and fits over smaller windows gave M1's third-order gate coefficient anywhere from +114 to -224 mA/V3. A sweep of the same device in 1 mV gate steps gave 108.6 mA/V3 from every window and degree. Newton's iteration at each point of a DC sweep stops within reltol of the current, about 0.5 uA at 5 mA, which is the size of the third-order terms inside the window. The coarse sweep started each point from a farther guess and stopped at a different place within that band.

Fix: the sweep decks of both versions set reltol to 1e-6, abstol to 1e-14 A and vntol to 1e-9 V. The coarse sweep then gives 108.6 mA/V3 and fits within the bound. The cascode version's model IIP3 at tt moved by less than 0.01 dB (-4.57 and -1.21 dBm).

### The stretch IIP3 of the current-reuse version at the fast corners

The model bench of `signoff/lna_reuse.toml` at the five corners meets the S21 agreement row everywhere (0.31 dB at most, ff_cold), but its stretch row on the model's IIP3 misses at ff_cold (-10.28 dBm) and ff_hot (-10.54 dBm), both in the low band. The model was split device by device at tt and ff_hot from the bench's own sweeps, with the other device's nonlinear terms set to zero:

| Model at tt / ff_hot | Low band | High band |
|---|---|---|
| M1 and M3 | -8.21 / -10.19 dBm | -5.92 / -6.87 dBm |
| M3's terms alone | -9.40 / -10.42 dBm | -6.32 / -6.93 dBm |
| M1's terms alone | -0.62 / +0.64 dBm | +6.55 / +8.32 dBm |
| no second-order terms | -4.76 / -8.93 dBm | -2.78 / -6.37 dBm |

M3 sets the intercept at every corner. Its third-order gate coefficient grows from -8.4 mA/V3 at tt to -18.0 mA/V3 at ff_hot, so at the fast corners its own cubic term dominates, while at tt the second-order terms mixed through the network at m weigh as much. The three recorded searches of the networks (The networks searched again on the joined view, above) balanced the drive on g3 at tt. No circuit was changed for the stretch row in this release, so it stays on the pending list with the figures above.

### Attempts at the stretch IIP3 at the fast corners

Attempt 1, Rq across the interstage's notch. Rq takes the low band's share of the drive on g3 (The networks searched again on the joined view, above), so a lower Rq should raise the low band's IIP3 at every corner. What-if runs on a scratch copy with only Rq changed, `model` bench at tt, ss_hot, ff_cold and ff_hot, and `sparam` and `noise` at the five corners for 1.2 um (joined extraction, the rest as its schematic); the kept row's lowest S21, S11 and NF come from the sign-off run of the datasheet.

Rq is a rppd 2 um wide; the ohms below are the kept value's 420 ohm scaled by length, contacts left out.

| Rq length | Rq | Lowest model IIP3, ff_hot / ff_cold | S21 at 2.44 GHz, ss_hot | Lowest S21, ss_hot | Highest S11, ss_hot | Highest NF, ss_hot |
|---|---|---|---|---|---|---|
| 2.98 um (kept) | 420 ohm | -10.54 / -10.28 dBm | 11.93 dB | 11.30 dB | -9.05 dB | 4.50 dB |
| 2.5 um | 360 ohm | -10.40 / -10.14 dBm | 11.86 dB | | | |
| 2.0 um | 290 ohm | -10.21 / -9.95 dBm | 11.76 dB | | | |
| 1.4 um | 200 ohm | -9.86 / -9.61 dBm | 11.59 dB | | | |
| 1.2 um | 170 ohm | -9.68 / -9.43 dBm | 11.52 dB | 10.97 dB | -8.82 dB | 4.60 dB |
| 1.0 um | 140 ohm | -9.48 / -9.24 dBm | 11.43 dB | | | |

The row is met from about 1.65 um (230 ohm) down, and 1.2 um gives it 0.32 dB of margin, but every step costs the binding rows at ss_hot, where their margins are smallest: at 1.2 um the lowest S21 falls from 11.30 to 10.97 dB, the highest S11 rises from -9.05 to -8.82 dB and the noise figure from 4.50 to 4.60 dB. The networks are shared by the corners, so a drive that suits ff_hot, 6.7 dB above ss_hot in gain at 2.44 GHz, is paid for at ss_hot. Attempts 2 and 3 took the drive on g3 down in both bands, on the same scratch copy with one value changed at a time and the interstage not searched again: Rd, which sets the first stage's gain, and Cc, which passes d1 to g3. Cc was changed in the schematic and in the joined netlist together, since the bench refuses an extraction whose devices differ from the schematic's.

| Change | Lowest model IIP3, ff_hot / ff_cold | Lowest S21, ss_hot | Highest S11, ss_hot | Highest NF, ss_hot |
|---|---|---|---|---|
| none (kept) | -10.54 / -10.28 dBm | 11.30 dB | -9.05 dB | 4.50 dB |
| Rq 1.2 um long (attempt 1) | -9.68 / -9.43 dBm | 10.97 dB | -8.82 dB | 4.60 dB |
| Rd 2.2 um long, from 2.63 um (attempt 2) | -9.93 / -9.65 dBm | 10.84 dB | -8.82 dB | 4.55 dB |
| Rd 1.8 um long (attempt 2) | -9.12 / -8.83 dBm | 10.26 dB | -8.52 dB | 4.63 dB |
| Cc 24 by 24 um, from 30 by 30 um (attempt 3) | -9.73 / -9.44 dBm | 10.74 dB | -9.15 dB | 4.57 dB |
| Cc 20 by 20 um (attempt 3) | -8.85 / -8.51 dBm | 10.09 dB | -9.27 dB | 4.65 dB |

Each of the three meets the stretch row only by taking 0.3 to 0.6 dB off the lowest S21 at ss_hot, where its margin is 1.30 dB, and Rq and Rd also take 0.23 dB off the S11 margin of 1.05 dB. The analysis is the same for all three: the model's split (above) puts the intercept at the fast corners on M3's own cubic term, whose coefficient doubles from tt to ff_hot, so the only levers in the networks lower the drive on g3, and the networks are shared by the corners, so the drive that suits ff_hot (6.7 dB more gain at 2.44 GHz than ss_hot) is paid for at ss_hot. The circuit stays as it was, since margin on the binding rows at the worst corner weighs more than a stretch row that gates nothing, and the row stays on the pending list with its best figure. Not tried: a search of the networks with the stretch row as a bound (`make tune-reuse` has none), and a lever that acts only at the fast corners, such as a bias for M3 that tracks the MOS corner.

## Compression and desense of both versions

### The cascode model's compression figures sit 2 to 4 dB above the transistors

`make compression` at tt (joined extraction, the rest of the amplifier as its schematic; `doc/compression.md`) gives the current-reuse version's four figures within 0.66 to 1.23 dB of its model, but the cascode version's 2.23 to 4.12 dB below its model: an input P1dB of -16.43 dBm against -14.20 dBm at 2.44 GHz and -14.91 dBm against -10.80 dBm at 5.25 GHz.

Cause: the model holds the drain currents to third order, so its figures are those of a cubic. The run's own gain table shows that the cascode's gain falls faster than a cubic as the tone grows. The fall at -34 dBm (0.0096 dB at 2.44 GHz, 0.0042 dB at 5.25 GHz), taken as a cubic, reaches 1 dB at -14.1 and -10.5 dBm, within 0.3 dB of the model; the same estimate for the desense gives -18.8 and -14.3 dBm, within 1.5 dB of it. At -16 dBm the fall at 2.44 GHz is 1.13 dB where the cubic from -34 dBm gives 0.61 dB, so fifth and higher orders set the 1 dB points. They were not split further; at its P1dB at 2.44 GHz the cascode puts +2.2 dBm into the 50 ohm load, 5.9 dB more than the current-reuse version at its own (-3.7 dBm), and the drain's swing is the likely source, which no run here has measured at that level. The current-reuse version's cubic estimates from -34 dBm (-17.4, -14.9, -21.4 and -18.5 dBm) lie within 1.5 dB of its transistors.

Fix: none in the circuit, since no row bounds compression. The datasheet gives the transistor figures and the model's beside them with the distance, and the model's compression figures read as an upper estimate for the cascode version.
