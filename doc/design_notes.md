# Design notes

Each entry is a design failure met while building the amplifier, with its cause and the fix that was kept. Figures are from the benches run by `signoff sim signoff/lna.toml BENCH` or `signoff run signoff/lna.toml`, on the schematic, at tt unless the entry names a corner.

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
