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

The kit's RF variant of sg13_lv_nmos (rfmode=1) adds gate resistance and a non-quasi-static charge, and it changes the device length by a term that applies only to devices of fewer than three fingers. The extracted core gives M1 and M2 as single-finger devices, so with rfmode=1 the extracted devices would carry a different gate charge from the 48-finger schematic devices. M1 and M2 therefore keep rfmode=0, so that the schematic and the extracted core use the same model. This is a risk that stays open. A scratch run at tt on the schematic core, with rfmode=1 on M1 and M2 alone and the network tuned for the extracted core, gave a noise figure of 4.13 dB against 2.44 dB and 2.5 dB less S21 at 5.25 GHz. Every figure of this project uses the plain model and says so, and the noise figure at ss_hot would not keep its margin under the RF model.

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

## The model's IIP3 is 10 to 13 dB above the transistors

The model's IIP3 comes from M1's gm3 alone, referred through the input network. A transistor two-tone run on the extracted core at tt (`make two-tone`, tones 40 MHz apart) gives the following for the present design. The model figures are from the `model` bench of the sign-off run at tt.

| Band | Tones | Two-tone, -35 dBm each | Two-tone, -25 dBm each | IM3 slope | Model at tt |
|---|---|---|---|---|---|
| low | 2.44 and 2.48 GHz | -6.26 dBm | -9.04 dBm | 3.51 | +6.3 dBm at 2.44 GHz |
| high | 5.24 and 5.28 GHz | -0.77 dBm | -1.73 dBm | 3.18 | +12.6 dBm at 5.25 GHz |

At -35 dBm the transistors are 12.6 dB below the model in the low band and 13.4 dB below it in the high band. Before the crossings were mended (cascode gate at 0.82 vdd), the same check gave -7.59 and -3.63 dBm against +2.1 and +8.3 dBm, 9.7 and 11.9 dB apart. Raising the cascode gate made M1's own third-order term smaller (its A_IIP3 at tt rose from 1.10 to 1.84 V), while the transistors gained only 1.3 and 2.9 dB. The IM3 slope near 3 at the high band shows that run in the cubic region, and the low band's slope of 3.5 shows higher orders setting in at -25 dBm. M1's gm3 is therefore not the main source of third-order distortion. The drain swing on M2 and the output network add more. The stretch row `iip3` is met by the model figure only. On transistors at tt, IIP3 still clears -10 dBm in both bands, by 3.7 dB in the low band. This check runs outside CI and its result is recorded here only.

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
