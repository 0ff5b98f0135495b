# Design notes

Each entry is a design failure met while building the amplifier, with its cause and the fix that was kept. Figures are from ngspice on the schematic at tt unless the entry says otherwise.

## Load notch above the low band gave no real drain load

The first output network placed the load notch (Lo parallel Co) near 3.2 GHz with only the transistor's drain capacitance at drn. With the series notch inductive at 2.44 GHz (+80 ohm) and capacitive at 5.25 GHz (-80 ohm), the drain must see a capacitive shunt at 2.44 GHz and an inductive one at 5.25 GHz. The drain branch with a notch above the low band is inductive at 2.44 GHz, so the design equations returned negative coils, and the tuned circuit reached only 2 dB of S21 at 5.25 GHz.

Fix: the drain branch is solved together with the series notch and its 50 ohm load, and the optimizer in ngspice then set the final values. The drain capacitance at drn is the devices' own plus the wire estimate; the added drain MIM went to its minimum in every run and was removed.

## Wide input device lost half its fT to Miller capacitance

M1 at 384 um (96 fingers) reached gm/(Cgs + Cgs,ov) of 2 pi 43.7 GHz at 8.0 mA, but the pre-layout gate-drain overlap (0.16 pF) is multiplied by about 2.3 through the cascode node, so the gate saw 0.67 pF and the effective fT was near 2 pi 20 GHz. S21 at 5.25 GHz stopped at 11.7 dB after tuning.

Fix: M1 and M2 at 192 um (48 fingers of 4 um) at the same current. The effective fT doubles, the input coils grow (Lg plus Ln still under 6 nH each), and S21 at 5.25 GHz rose above 15 dB at tt.

## Supply current alternated by 12 uA from step to step

The trapezoidal rule rang on the coils after the power-down edge, and i(vdd) alternated between +6.2 and -6.2 uA on every time step, so the average power-down current came out as -13 nA at tt.

Fix: every transient bench uses Gear integration (method=gear, reltol=1e-4). The power-down current at tt is then 0.8 nA, steady.

## Touchstone writer needs the reference resistance

ngspice's wrs2p stopped with "No Rbase vector given". The S-parameter bench sets `.csparam Rbase=50`, which wrs2p reads for the reference impedance of the file.
