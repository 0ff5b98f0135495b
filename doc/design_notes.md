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

## Doubled route wires took the input match past its row

With the first network tuned on the extracted core, the `sparam_wires` bench, which doubles the wire estimate between the core's ports and the coils, gave -7.85 dB of S11 at ss_cold against the -8 dB of the project row `input_match_wire_margin`.

Fix: `make tune` also runs `sparam_wires` and holds its S11 to -8.6 dB at every corner. The row now reads -8.88 dB at ss_cold.

## The crossings at low supply and hot miss the gain row

`make crossings` runs the shortest benches at four crossings of the specification's ranges on the extracted core. Two of them miss the 10 dB gain row: ss MOS with bcs passives at 1.08 V and 85 C gives 7.68 dB, and ff MOS with bcs passives at 1.08 V and 85 C gives 9.73 dB. At both, the MIMs are 10% low, which moves both notches up, while the low supply takes the current down (6.2 mA at the ss crossing). The networks were centred on the five corners of the specification, where the capacitors move with the resistors, so this case is not mended yet and stays in `signoff/pending` with its figures. Every other row holds at the four crossings (`doc/crossings.md`).


## Cdc was drawn with its bottom plate on the gate

The schematic listed Cdc as `gin g1`, and LVS takes the first terminal as the MIM's top plate, so the first layout put the bottom plate and its 30 fF to the substrate on g1, the high-impedance side.

Fix: the schematic lists Cdc as `g1 gin`, and the layout brings the bottom plate out to the gin pin under the capacitor's corner, so the substrate capacitance sits on gin, where the input network absorbs it.

## Input and cascode devices keep the plain model

The kit's RF variant of sg13_lv_nmos (rfmode=1) adds gate resistance and a non-quasi-static charge, and it changes the device length by a term that applies only to devices of fewer than three fingers. The extracted core gives M1 and M2 as single-finger devices, so with rfmode=1 the extracted devices would carry a different gate charge from the 48-finger schematic devices. M1 and M2 therefore keep rfmode=0, so that the schematic and the extracted core use the same model. This is a risk that stays open. A scratch run at tt on the schematic core, with rfmode=1 on M1 and M2 alone and the network tuned for the extracted core, gave a noise figure of 4.13 dB against 2.44 dB and 2.5 dB less S21 at 5.25 GHz. Every figure of this project uses the plain model and says so, and the noise figure at ss_hot would not keep its margin under the RF model.

## Rollett mu keeps falling above 12 GHz

The mu budget of 1.2 from 1 to 12 GHz is missed, and mu keeps falling above 12 GHz. With the sparam bench's sweep extended to 40 GHz and run once at the five corners outside the project, mu on the extracted core is about 1.10 to 1.13 at 12 GHz, 1.04 to 1.06 at 20 GHz and 1.007 to 1.012 at 40 GHz. The lumped coils have no self-resonance, so above about 12 GHz the figure is only as good as the coil model, and the coils' own resonances must be checked against it once they are drawn.

## Fault copies of the layout failed to build side by side

The two layout faults of `signoff/lna_core.toml` rebuild the GDS in two copies at the same time. The kit's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after loading, so one build deleted the other's file and stopped with "No such file or directory: /tmp/bondpad_code_pre.py". Signoff counts a failed build as no catch.

Fix: `make layout` gives each build its own TMPDIR under `build/layout/`, and both faults are caught (`signoff run signoff/lna_core.toml`, SIGNOFF PASS).
