# termdualband

termdualband is a concurrent dual-band low-noise amplifier for the radio of a wearable health patch. It amplifies 2.40 to 2.48 GHz and 5.15 to 5.35 GHz at the same time, with no band switch, on IHP SG13G2 with sg13_lv MOS devices from a 1.2 V supply. A power-down pin turns it off between bursts, and a fast-charge pin lets the bias settle within a guaranteed wake-up time.

The amplifier is a single-ended cascode with inductive source degeneration. A parallel LC notch tuned between the bands sits in series with the gate coil, so the gate loop is series resonant in both bands. A 10 fF MIM from gin to src trims the loop capacitance. At the output, the drain branch carries a second notch, and a third notch in series with the output presents about the same resistance to the drain in both bands.

The bias is a plain current mirror with an rppd reference (MB is one of M1's 48 fingers), fed to both gates through rhigh resistors and decoupled by MIM capacitors. M1 carries 8.35 mA at tt, so that the supply current's 10 mA row sits about 5 sigma above its mean under mismatch. The cascode gate vcas comes from a divider whose legs are each two devices in parallel, a low impedance that charges vcas in a few ns while fc is high. In power-down, PMOS switches open the reference and the cascode divider at their vdd ends and NMOS switches pull the gates to vss. Every switch takes pd with the polarity it needs, so the core has no local pd inverter. While fc is high, transmission gates driven by a local fc inverter bypass both feed resistors. M1's gate is fed from the DC block Cdc through a via stack of 30 TopVia1 cuts, a wide Metal2 riser and Metal2 straps over the gate bar, tied down by two rows of Via1, for about 4 ohm from Cdc through the gate poly at 85 C.

```
            pad        +----------- match_in -----------+       +------------------ lna_core -------------------+
 rfin --+--------------| Lg --- (Ln || Cn) -------------|- gin -| Cdc - g1 --+ M1 --- M2 ---------------------|- drn
        |              +--------------------------------+       |  RG (rhigh)|  |      | vcas                  |
      100 fF                                                     |  vb -------+  src   +- RC (rhigh) - divider  |
                                                                 |  mirror MB, Rref (rppd), cap_cmim decoupling, |
 pd, fc ---- kit buffers (testbench) ----------------------------|  power-down switches, fast-charge gates       |
                                                                 +-----------------------------------------------+
                                     Ls (coil, src to vss)
          +-------------------------- match_out ---------------------------+
 drn -----| Ld from vdd in series with (Lo || Co);  drn - (Lx || Cx) - Cblk |--+--- rfout   pad 100 fF, 50 ohm
          +-----------------------------------------------------------------+  |
                                                                          Rsh 1 kohm (rppd) to vss
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC coupled inside the core |
| rfout | output | RF output into 50 ohm, AC coupled |
| pd | input | power-down, asserted high; its falling edge is the enable edge |
| fc | input | fast charge, asserted high; bypasses the bias feed resistors while the bias settles |
| vdd | supply | 1.2 V (1.08 to 1.32 V), decoupled to vss at the macro |
| vss | ground | ground, and the return of the RF source and load |

## Results

Every figure below comes from one run of `signoff run signoff/lna.toml` with `lna_core` as its drawn layout, extracted with capacitance only and with the fingers of each drawn transistor joined back into one device (`make joined`), and the rest of the amplifier (coils, matching networks, Ls, the kit's buffers) as its schematic with estimated wire loads. That run is the CI run of commit 3abc423 named under Use. Every MOS uses the kit's plain model with pre_layout=0, and the design notes say why M1 and M2 do not use the RF model. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot.

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Lowest S21 over both bands | 16.44 dB | 13.70 dB (ss_hot) | at least 10 dB |
| S21 at 2.44 and 5.25 GHz | 19.66 and 16.79 dB | | |
| Highest S11 over both bands | -17.37 dB | -11.61 dB (ss_cold) | at most -8 dB |
| Highest noise figure over both bands | 2.84 dB | 3.78 dB (ss_hot) | at most 5.0 dB |
| Lowest Rollett mu, 0.1 to 12 GHz | 1.117 | 1.108 (ss_hot) | above 1 |
| Wake-up from the enable edge, fc pulsed for 2 cycles (62.5 ns) | 63.9 ns | 63.9 ns (tt, ff_cold, ff_hot) | at most 1000 ns, and 100 ns (own row) |
| Wake-up with the sequencer at count 2 | 63.9 ns | 63.9 ns (tt, ff_cold, ff_hot) | at most 1000 ns, and 100 ns (own row) |
| vcas from its final value when fc falls, averaged over whole periods of the tone | 0.65 mV | 7.66 mV (ss_cold) | at most 20 mV (own row) |
| Supply current | 8.61 mA | 9.10 mA (highest of 20 mismatch samples) | at most 10 mA at tt |
| Power-down current | 0.6 nA | 0.11 uA (ff_hot) | at most 2 uA |
| Power-down current, core alone | 1.8 nA | 0.11 uA (ff_hot) | at most 2 uA |
| Gain of two -30 dBm tones, lower of the two | 16.55 dB | 13.92 dB (ss_hot) | at least 10 dB |
| S21 at 2.44 GHz less S21 at 3.7 GHz | 39.4 dB | | at least 10 dB (stretch) |
| Resistance from Cdc through M1's gate wiring and poly, from the drawn geometry | 3.33 ohm | 3.96 ohm (85 C) | at most 6 ohm (own row) |
| Highest noise figure with that resistance in series with M1's gate | 2.92 dB | 3.86 dB (ss_hot) | at most 5.0 dB (own row) |
| Lowest S21 with that resistance in series with M1's gate | 16.31 dB | 13.56 dB (ss_hot) | at least 10 dB (own row) |
| Transistor IIP3, -35 dBm tones at 2.44 and 2.48 GHz | -5.61 dBm | | at least -10 dBm |
| Transistor IIP3, -35 dBm tones at 5.24 and 5.28 GHz | -2.21 dBm | | at least -10 dBm |
| Model S21 against the transistors, 2.44 and 5.25 GHz | 0.05 dB | 0.07 dB (ss_hot) | at most 1 dB |
| Model IIP3 against the transistors, low and high band | 1.04 and 1.01 dB | | at most 2 dB |
| Model IIP3, lower of both bands | -4.83 dBm | -7.05 dBm (ss_cold) | at least -10 dBm (stretch) |

The core alone comes from `signoff run signoff/lna_core.toml` in the same CI run, which also gives zero DRC errors in the kit's deck, an LVS match and 8335 um2 of area. The project's own rule measures give 5.4 um from the farthest N+ point to a substrate tie (LU.b, 20 um) and no wide-line spacing violation.

S11 at tt is inside its -12 dB budget. The drain swing with both tones applied is 0.33 V peak at tt and 0.42 V at ff_cold against a budget of 0.3 V, and the lowest Rollett mu is 1.108 (ss_hot) against a budget of 1.2. Against the release before, the margins at the worst corner are 3.61 dB on S11 (3.44 dB before) and 1.22 dB on the noise figure (1.19 dB before), while the margin on S21 fell from 3.88 to 3.70 dB. The redrawn gate feed adds 12 fF to g1 and M1 carries 4% less current, and three recorded searches of the networks did not win the gain back (design notes). Over 200 fixed-seed mismatch samples at tt (`make montecarlo`, `doc/montecarlo.md`), the supply current has a mean of 8.54 mA and a sigma of 0.29 mA, which puts the 10 mA row 4.95 sigma above the mean, and every row is met in every sample. The four crossings of the specification's ranges meet every binding row (`doc/crossings.md`), and the lowest S21 among them is 13.76 dB, at 1.08 V and 85 C with slow MOS and low-side passives.

The wake-up and the vcas figure at every count of the sequencer from 0 to 15 and at the five corners are in `doc/wakeup.md`, from `make wakeup-table` outside CI. Count 2 gives the shortest wake-up that keeps every row at every corner. Count 1 wakes within 72 ns but releases fc with vcas up to 137 mV from its final value, and count 0, with no fast charge at all, wakes within 200 ns (ss_cold).

![S21, S11, S22 and noise figure at tt](doc/lna_tt.png)

![Layout of lna_core](doc/lna_core_layout.png)

The first plot is made by `make typical` on the extracted core at tt, and the layout plot by `make layout-png` from the GDS that `make layout` builds.

The datasheet for an RF integrator is `doc/datasheet.md`, which sets both macros side by side with their tables and curves at every corner and a section on which to choose. `make datasheet` writes it from one sign-off run of each version and the tables that `make compression`, `make two-tone-4mhz` and `make wakeup-table` left in `doc/`, with the Touchstone file of each macro at each corner under `build/datasheet/`.

### Behavioural model

`termdualband/model.py` is a nodal model of the whole amplifier: coils, MIMs, pads and every small-signal element of the core, taken from the operating point of the extracted core at the same corner. It gives S-parameters, noise figure and IIP3 against frequency. Its IIP3 is computed by the method of nonlinear currents on the same nodal network, with the drain currents of M1 and M2 expanded to third order in their own gate-source and drain-source voltages. The coefficients come from DC sweeps of each device at its operating point, made by the `model` bench at each corner. The device capacitances and the bulk terms stay linear. The `model` bench compares the model's S21 with the transistors at every corner, and the `two_tone` bench compares its IIP3 with a transistor two-tone transient at tt (`make two-tone` runs it alone).

| Band | Tones | Transistors, -35 dBm | Transistors, -25 dBm | IM3 slope | Model |
|---|---|---|---|---|---|
| low | 2.44 and 2.48 GHz | -5.61 dBm | -6.53 dBm | 3.15 | -4.57 dBm |
| high | 5.24 and 5.28 GHz | -2.21 dBm | -3.72 dBm | 3.29 | -1.20 dBm |

The table comes from the `two_tone` bench at tt in the CI run below, on the extracted core and the model at the same corner. The model stays about 1 dB above the transistors in both bands.

The model of the current-reuse version (`amplifier_reuse` in the same file) holds M1 and M3, every capacitance at gin, g1, d1, g3, m and y from the operating point and the joined netlist, and the network at m (its four MIMs with the dampers, RG3, Cc and M3) solved at the tones' spacing as well as at the tones, so that the second-order products at the difference frequency mix back through m. M3's drain current is expanded to third order from DC sweeps at each corner, as M1's and M2's are. The `model` bench of `signoff/lna_reuse.toml` holds the model's S21 within 0.31 dB of the transistors at the five corners (ff_cold), and the `two_tone` bench its IIP3 within 0.56 dB in both bands at tt. Both versions' model benches write the IIP3 of each band against the tone spacing from 1 to 40 MHz (`iip3_spacing.txt` in each corner's run folder); `make model` runs both at the five corners.

| Version | Band | Transistors, 40 MHz | Model, 40 MHz | Transistors, 4 MHz | Model, 4 MHz |
|---|---|---|---|---|---|
| cascode | low | -5.61 dBm | -4.57 dBm | -5.71 dBm | -4.58 dBm |
| cascode | high | -2.21 dBm | -1.21 dBm | -2.27 dBm | -1.26 dBm |
| current-reuse | low | -8.76 dBm | -8.21 dBm | -9.02 dBm | -8.54 dBm |
| current-reuse | high | -6.48 dBm | -5.92 dBm | -6.58 dBm | -6.08 dBm |

The 40 MHz figures come from the `two_tone` benches at tt of the sign-off runs that the datasheet names, and the 4 MHz figures from `make two-tone-4mhz` (`doc/two_tone_4mhz.json`), all on the joined extraction with the model at the same corner and spacing. The current-reuse model's IIP3 moves by 0.37 dB from 1 to 40 MHz. Its stretch row on the model's IIP3 misses at ff_cold (-10.28 dBm) and ff_hot (-10.54 dBm) in the low band, and stays on the pending list (design notes).

`make compression` (outside CI) sweeps a single tone at 2.44 and 5.25 GHz, and a strong tone in one band beside a -40 dBm probe in the other, on the joined extraction at tt, and writes `doc/compression.md`:

| Figure | Cascode, transistors | Cascode, model | Current-reuse, transistors | Current-reuse, model |
|---|---|---|---|---|
| Input 1 dB compression at 2.44 GHz | -16.43 dBm | -14.20 dBm | -18.86 dBm | -18.21 dBm |
| Input 1 dB compression at 5.25 GHz | -14.91 dBm | -10.80 dBm | -16.38 dBm | -15.68 dBm |
| 2.44 GHz tone that takes 1 dB off the 5.25 GHz gain | -20.05 dBm | -17.69 dBm | -21.85 dBm | -20.62 dBm |
| 5.25 GHz tone that takes 1 dB off the 2.44 GHz gain | -16.57 dBm | -12.76 dBm | -18.92 dBm | -17.86 dBm |

The model's figures are those of its third-order terms. They lie within 1.23 dB of the current-reuse version's transistors, but 2.2 to 4.1 dB above the cascode's, whose gain falls faster than a cubic near its P1dB (design notes).

### Wake-up sequencer

`rtl/wake_sequencer.sv` drives pd and fc from an asynchronous wake request on a 32 MHz clock. The wake request passes a two-flip-flop synchroniser. pd falls one clock after the synchronised wake rises, and fc is held high for `count[3:0]` cycles from that edge, so a count of 0 gives no fast charge and 15 gives 469 ns. One clock after the synchronised wake falls, pd rises, fc falls and the count is cleared, so every wake-up gets the full fast charge. Both outputs come straight from flip-flops and carry no glitches to the amplifier.

Tie `count[3:0]` to 2. While fc is high the gain sits under its settled value, so the wake-up ends no earlier than the fall of fc, and two cycles are the fewest that charge vcas to within 20 mV of its final value at every corner (`doc/wakeup.md`).

| Check | Result | Limit |
|---|---|---|
| Self-checking testbench in Icarus (counts 0 to 15, dropouts, a glitch, reset in a fast charge) | 0 failures | 0 |
| Reset test in Icarus, unknown outputs after reset | 0 | 0 |
| Setup slack at 32 MHz, slow corner with 5% derate, routed | 23.12 ns | at least 0 |
| Hold slack, fast corner, routed | 0.109 ns | at least 0 |
| Routing violations | 0 | 0 |

The testbench figures come from the RTL in Icarus and the slack and violations from the routed sequencer, all in the same sign-off run as the amplifier's figures above.

The flow is the kit's stock OpenROAD flow run by `flow/run.sh` with its own configuration in `flow/`. The script works in `build/flow` (or in the folder that signoff gives it), writes nothing into `$FLOW_HOME`, and prints the worst setup and hold slack over the slow and fast library corners, the routing violations, the cell count and the core area. It places 48 cells in 3658 um2 of core. Its extraction is one typical RC set used at both corners, and no DRC or LVS is run on the routed sequencer, because the stock `make lvs` target fails as installed. The `wakeup_seq` bench runs the sequencer in ngspice's d_cosim with Icarus, with the amplifier on transistors and pd and fc through the kit's buffers. The `wakeup` bench pulses fc from its own sources for the same number of 31.25 ns cycles. The decks of both versions take the count from `.param count` in their shared parts (2, which is 62.5 ns of fast charge), and `signoff sim signoff/lna.toml wakeup_seq --at count=N` overrides it. The deck prints the count it ran as `fc_count`.

## Current-reuse version

`lna_reuse` is a second macro beside `lna`, with the same pins, the same two bands and the same matching technique, at about half the supply current (4.26 mA at tt, against 8.61 mA). Two common-source stages share one current. M1, the NMOS input device with inductive degeneration, keeps the cascode version's 192 um in 48 fingers. M3, a PMOS of the same size with its source at vdd, is stacked on M1's current. The node between them, m, is decoupled to vss by two 5.4 pF MIMs, with two more 5.4 pF MIMs beside them, each in series with its own rppd of about 14 ohm, to damp m against the coils; each plate is 60 by 60 um, under the kit's largest MIM of 75 by 75 um. The interstage `match_mid` loads d1 from m with a coil in series with a notch, resonant with the capacitance at d1 in both bands, a rppd of about 420 ohm across the notch, and a rppd of about 190 ohm from d1 to m that holds the first stage's gain near 4.2 at tt. The notch is near resonance in the low band and capacitive in the high band, so the resistor across it takes gain from the low band only, which balances the drive on M3's gate between the bands (design notes). The signal reaches M3's gate through a 1.35 pF MIM, with its bottom plate on d1. M3 is biased as a diode at DC through a rhigh resistor from m, so it carries what M1 draws and m settles at vdd less M3's source-gate voltage. The output network `match_out` is the cascode version's with this version's values, and its supply port is m. A 1 kohm rppd from rfin to vss keeps the input resistance positive below the low band, where the inductive interstage would otherwise make it negative through M1's gate-drain capacitance.

The mirror, the power-down switches and the fast charge are the cascode version's, with a second transmission gate across M3's gate resistor. M3 needs no power-down switch, since as a diode it passes only M1's leakage.

```
                                 vdd
                                  |
                                 M3 (PMOS) --- g3 --- RG3 (rhigh) --- m
                                  |             |
                                  y            Cc (bottom plate on d1)
                                  |             |
 rfin -+- match_in - gin - Cdc - g1 - M1 ------ d1 --- match_mid --- m
       |                               |                              |
  1 kohm (rppd)                       src --- Ls --- vss              +-- Cma 5.4 pF -- vss
                                                                      +-- Cmb 5.4 pF -- vss
 y --- match_out (supply port at m) --- rfout                         +-- Cmda 5.4 pF -- 14 ohm -- vss
                                                                      +-- Cmdb 5.4 pF -- 14 ohm -- vss

 match_mid:  m --- L1 ---+--- Lq ---+--- d1        and Rd from d1 to m
                         +--- Cq ---+
                         +--- Rq ---+
```

The pins are those of the cascode version (table above). The core `lna_reuse_core` (`circuits/lna_reuse_core.spice`) has the ports gin, src, d1, m, y, pd, fc, vdd and vss, and is drawn by `layout/lna_reuse_core.py` (plot below), so its benches run its joined extraction, as the cascode version's do. Its configuration is `signoff/lna_reuse.toml`, which runs the cascode version's benches on it from the decks in `benches/reuse/` (they share their sources, ports and sweeps with the cascode decks through `benches/parts/`), and adds a `startup` bench, because M3 is self-biased, and a `feed_wiring` bench for the feed of m's plates.

| Figure | Cascode, tt | Current-reuse, tt | Current-reuse, worst corner | Limit |
|---|---|---|---|---|
| Lowest S21 over both bands | 16.44 dB | 13.58 dB | 11.30 dB (ss_hot) | at least 10 dB |
| S21 at 2.44 and 5.25 GHz | 19.66 and 16.79 dB | 16.20 and 13.87 dB | | |
| Highest S11 over both bands | -17.37 dB | -10.52 dB | -9.05 dB (ss_hot) | at most -8 dB |
| S12 at 2.44 and 5.25 GHz | | -48.0 and -32.8 dB | | |
| Highest noise figure over both bands | 2.84 dB | 3.27 dB | 4.50 dB (ss_hot) | at most 5.0 dB |
| Lowest Rollett mu, 0.1 to 12 GHz | 1.117 | 1.135 | 1.133 (ss_hot) | above 1, and 1.05 with m's feed (own row) |
| Lowest real part of the input impedance, 0.1 to 12 GHz | | 27.5 ohm | 22.6 ohm (ss_hot) | |
| First stage's gain A1, higher of 2.44 and 5.25 GHz | | 4.15 | 5.11 (ff_cold) | at most 6 (own row) |
| Drive on M3's gate of a -35 dBm tone, 2.44 and 5.25 GHz | | 29.3 and 20.2 mV | | |
| Supply current | 8.61 mA | 4.26 mA | 4.61 mA (highest of 20 mismatch samples) | at most 10 mA, and 4.5 mA at tt (own row) |
| Power-down current, 1.6 us after pd rises | 0.6 nA | 0.58 uA | 0.86 uA (ff_hot) | at most 2 uA |
| Gain of two -30 dBm tones, lower of the two | 16.55 dB | 13.57 dB | 11.39 dB (ss_hot) | at least 10 dB |
| Desense of the 5.25 GHz tone by the 2.44 GHz tone | | 0.13 dB | 0.23 dB (ff_hot) | within 0.5 dB (own row) |
| Wake-up, fc pulsed for 2 cycles (62.5 ns) | 63.9 ns | 62.3 ns | 82.0 ns (ss_cold) | at most 1000 ns, and 100 ns (own row) |
| M1's drain-source voltage | | 0.51 V | 0.38 V (ss_cold) | |
| M1's transit frequency | 96.1 GHz | 67.3 GHz | | at least 30 GHz (own row) |
| Transistor IIP3, -35 dBm tones at 2.44 and 2.48 GHz | -5.61 dBm | -8.76 dBm | | at least -10 dBm (own row) |
| Transistor IIP3, -35 dBm tones at 5.24 and 5.28 GHz | -2.21 dBm | -6.48 dBm | | at least -10 dBm (own row) |
| Transistor IIP3, tones 4 MHz apart, low and high band | | -9.02 and -6.58 dBm | | |

The cascode figures are those of the Results section, from the drawn and extracted core. The current-reuse figures come from `signoff run signoff/lna_reuse.toml` with `lna_reuse_core` as its joined extraction and the rest of the amplifier as its schematic, in the CI run of commit 5f189ab named under Use; the tool marks these rows "met on the schematic" and names the kit's buffer that drives pd in the benches as simulated from its SPICE netlist. The 4 MHz row comes from `make two-tone-4mhz` on the same circuits and view, outside CI. Every locked row of the version and every gating row of its own is met at every corner. Its pending list holds the stretch row on the model's IIP3 at the fast corners (section "Behavioural model"), which three recorded attempts met only by taking gain margin at ss_hot (design notes). Over 200 fixed-seed mismatch samples at tt (`make montecarlo`, `doc/montecarlo.md`) the supply current has a mean of 4.26 mA and a sigma of 0.18 mA, 32.3 sigma under the 10 mA row and 1.38 sigma under the version's 4.5 mA budget, which 20 of the 200 samples exceed (the highest 4.69 mA); every other row is met in every sample. The wake-up table of this version (`make wakeup-table`, `doc/wakeup.md`) also recommends count 2, which wakes within 77.05 ns (ss_cold) with the sequencer, while count 1 takes 142.6 ns at ss_cold. At the slow corners its gain with fc high is already within 1 dB of its final value, so from count 3 on it wakes there before fc falls. The power-down current reads high because M3 is still charging m through its diode 1.6 us after pd rises; the core alone with its nodes held at vdd leaks 8 nA at tt and 0.51 uA at ff_hot. M1's drain-source voltage at ss_cold and the highest S11 at tt stay short of the plan's budgets of 0.4 V and -12 dB, and the low band's IIP3 short of the -8 dBm it aimed for (design notes). `make tune-reuse` searches this version's networks on the joined extraction at the five corners and its four crossings, and `make crossings` runs both versions at the crossings into `doc/crossings.md`, where this version meets every binding row.

### Drawn current-reuse core

`layout/lna_reuse_core.py` draws `lna_reuse_core` with the kit's PCells and the drawing helpers of `layout/lna_core.py`. The input side (Cdc, M1 with MB at the left end of its row, g1's gate path, the mirror, the switches and Cvb) is placed as in `lna_core`. M1's source band runs under its drain band, each 1.8 um tall, and d1 leaves on Metal2 to Metal4 for Cc. The area is 27,015 um2, 14,450 um2 of it in m's four plates. M3's finger count and width and the sizes of Cc and RG3 are parameters at the top of the script.

| Part | How it is drawn |
|---|---|
| M3 | 48 fingers of 4 um in one row above Cc, in its own NWell with an ntap ring, with the vdd band low and the y band high, both on Metal2 and Metal3 out to the right edge |
| Cc | below M3, its bottom plate on d1 and out to the d1 pin, its top plate run up to a stack that feeds g3's strap over M3's gate bar |
| Cma and Cmb | the left column of m's plates, bottom plates on vss, joined to Cvb's bottom plate and down to M1's tie ring |
| Cmda and Cmdb | the right column, each bottom plate on its own rppd of 10 by 0.5 um, which lies in the gap between the rows with its vss head on the return |
| m's feed | the four top plates meet at one TopMetal1 square at the centre, fed from the m pin by 53 um of TopMetal1 6 um wide over a Metal5 vss return of the same width |

| Pin | Layer | Place |
|---|---|---|
| gin, src | TopMetal1 | bottom edge, under Cdc and M1 |
| vss | Metal2 and Metal5 | beside src, and at the end of m's return |
| d1 | Metal5 | right edge, from Cc's bottom plate |
| y, vdd | Metal3, Metal2 | right edge, from M3's bands |
| m | TopMetal1 | end of the feed, beside the return's vss |
| pd, fc | Metal3 | right end of the switches' tracks |

`signoff run signoff/lna_reuse_core.toml` gives zero DRC errors in the kit's deck, an LVS match, 27,015 um2 against the 30,000 um2 goal, 6.9 um from the farthest N+ point to a substrate tie and no wide-line spacing violation. The core alone leaks 8 nA at tt and 0.51 uA at ff_hot in power-down. Its planted slip draws m's feed 12 um wide, and DRC catches it.

The extraction adds the capacitances that the estimated wire loads left out, most of them at g1 (49 fF, as in the cascode core) and at g3 (51 fF, 23 fF of it to M3's well). On the networks of the schematic release the joined extraction took the lowest S21 at tt from 15.14 to 13.96 dB, and the networks were then searched again on the joined view (design notes).

`.venv/bin/python -m termdualband.feed_path build/layout/lna_reuse_core.gds --temp 85` prints the loop inductance and resistance of m's feed, from the m pin to the centre square and back on the return, from the GDS and the description that `make layout` writes beside it. The feed has 9.5 pH and 0.94 ohm at 27 C (1.13 ohm at 85 C). The `feed_wiring` bench runs `sparam` at every corner with that estimate in series with the four plates, under the project's row `feed_stability` (mu at least 1.05). The lowest mu is 1.133 (ss_hot) with the estimate and also with twice the estimate, the same as without it, since mu is lowest at 0.1 GHz. The `gate_wiring` bench gives 3.33 ohm at tt and 3.96 ohm at 85 C for M1's gate path, as in the cascode core, and with it a highest noise figure of 4.61 dB and a lowest S21 of 11.14 dB at ss_hot.

| `lna_core`, 8,335 um2 | `lna_reuse_core`, 27,015 um2 |
|---|---|
| ![Layout of lna_core](doc/lna_core_layout.png) | ![Layout of lna_reuse_core](doc/lna_reuse_core_layout.png) |

## Use

You need ngspice 45 with its d_cosim code model and the Icarus Verilog bridge (ivlng), Icarus Verilog (iverilog and vvp), the IHP SG13G2 kit under `$PDK_ROOT` with its KLayout PCells, KLayout's Python module in `$PYTHON_EXE`, OpenROAD-flow-scripts with the ihp-sg13g2 platform in `$FLOW_HOME` with its Yosys, OpenROAD and KLayout, GNU make, Python 3 with venv, and the sign-off command `signoff`, which this project needs and does not contain. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

Run the main job at the typical corner. It writes the Touchstone file `build/typical/lna_tt.s2p` and the plot `build/typical/lna_tt.png`:

```
make typical
```

Run the tests of the measurement code:

```
make test
```

`make signoff` runs the whole sign-off of the amplifier, every bench at every corner with the mismatch samples and the planted faults, and builds the drawn core, its extraction and the compiled sequencer first. `make model`, `make sequencer` and `make flow` run the model bench of both versions at the five corners, the sequencer's testbenches and the sequencer's flow on their own. `make datasheet` runs the sign-off of both versions and writes `doc/datasheet.md` and its plots. The drawn cores are built by `make layout` (`build/layout/lna_core.gds` and `build/layout/lna_reuse_core.gds`, never committed) and signed off by `signoff run signoff/lna_core.toml` and `signoff run signoff/lna_reuse_core.toml`. `make joined` extracts them and joins the fingers of each drawn transistor back into one device, which gives `build/extracted/lna_core_joined.spice` and `build/extracted/lna_reuse_core_joined.spice`, the cores that every bench of the two versions simulates. `.venv/bin/python -m termdualband.gate_path build/layout/lna_core.gds --temp 85` prints the resistance of g1 from Cdc's plate through M1's gate poly, part by part, from the GDS and the description of the path that `make layout` writes beside it. The same command on `build/layout/lna_reuse_core.gds` prints the current-reuse core's.

These targets run outside CI, and their results are committed:

| Target | What it does |
|---|---|
| `make tune` | searches the coils and MIMs of both networks with scipy on `signoff sim` runs, for the cascode version on the extracted core at the five corners and the two hot crossings at 1.08 V with bcs passives (`make tune-cascode`), and for the current-reuse version on the joined extraction at the five corners and its four crossings (`make tune-reuse`), and prints the values to type into `circuits/` |
| `make crossings` | runs the shortest benches of both versions at four crossings of the supply, temperature and passives ranges and writes `doc/crossings.md` |
| `make two-tone-4mhz` | runs the two-tone bench of both versions at tt with the tones 4 MHz apart, records of 250 ns, into `build/two_tone_4mhz`, and writes `doc/two_tone_4mhz.json` with the model at the same spacing |
| `make compression` | sweeps one tone in each band, and a strong tone in one band beside a small probe in the other, on both versions at tt and writes `doc/compression.md` and `doc/compression.json` with the model's estimates beside the transistors |
| `make montecarlo` | runs 200 fixed-seed mismatch samples of each version at tt on gain, input match, noise figure and supply current (and the current-reuse version's first-stage gain and 4.5 mA budget) and writes `doc/montecarlo.md` |
| `make wakeup-table` | runs `wakeup_seq` of both versions at counts 0 to 15 at the five corners, one `signoff sim` call a version, and writes `doc/wakeup.md`, the wake-up (and the cascode version's vcas figure) at each count and corner with the count it recommends, and `doc/wakeup.json` and `doc/wakeup_reuse.json` for the datasheet |

`make wakeup-table` runs 80 transients of 2 to 4 minutes each for each version. `--only lna` or `--only lna_reuse` runs one version and takes the other's table from its data file. To run part of the table, call `python -m termdualband.wakeup_table` with, for example, `--counts 0,2 --corners tt,ss_cold`, and set the number of simulations at a time with `-j`.

The CPU time of each bench, over every corner and mismatch sample that its rows ask for, was measured by `make bench-times` (outside CI), which runs `signoff sim` on each bench of both configurations with 8 simulations at a time on the 8-core machine, on the circuits of commit a11a162. The wall times were taken while other simulations were running on the same machine, so only the CPU times compare. The two wake-up transients of each version take about three quarters of the whole.

| Configuration | Bench | CPU time | Wall time |
|---|---|---|---|
| lna | sparam | 26 s | 6 s |
| lna | noise | 7 s | 3 s |
| lna | supply | 73 s | 15 s |
| lna | tones | 164 s | 39 s |
| lna | wakeup | 621 s | 128 s |
| lna | wakeup_seq | 727 s | 156 s |
| lna | core_leak | 6 s | 3 s |
| lna | sparam_wires | 6 s | 3 s |
| lna | devices | 4 s | 2 s |
| lna | model | 10 s | 3 s |
| lna | gate_wiring | 9 s | 3 s |
| lna | two_tone | 35 s | 36 s |
| lna | sequencer | 1 s | 1 s |
| lna | sequencer_flow | 65 s | 96 s |
| lna_reuse | sparam | 26 s | 8 s |
| lna_reuse | noise | 5 s | 2 s |
| lna_reuse | sparam_wires | 5 s | 2 s |
| lna_reuse | devices | 3 s | 2 s |
| lna_reuse | two_tone | 33 s | 34 s |
| lna_reuse | supply | 56 s | 16 s |
| lna_reuse | tones | 131 s | 43 s |
| lna_reuse | wakeup | 504 s | 141 s |
| lna_reuse | wakeup_seq | 613 s | 184 s |
| lna_reuse | core_leak | 5 s | 2 s |
| lna_reuse | startup | 6 s | 3 s |

A whole CI run (`.ci/run`: the README's two commands, both drawn cores and their joined extractions, the compiled sequencer and the four sign-off configurations) took 552 s of wall time by its own clock on a clean clone of commit 5f189ab with an empty HOME on an 8-core machine. `signoff/lna.toml`, `signoff/lna_core.toml`, `signoff/lna_reuse.toml` and `signoff/lna_reuse_core.toml` all ended in SIGNOFF PASS. The values of `signoff/lna.toml` and `signoff/lna_reuse.toml` in that run are the same, line for line, as those of the two sign-off runs that `doc/datasheet.md` names, and the cascode and current-reuse figures of the sections above repeat them. The pending list that CI printed holds the current-reuse version's stretch IIP3 on the model at the fast corners, and the ESD block of rfin and rfout with the four review findings R42 to R45 that belong to it, none of them built yet. The cascode results and the plot at tt come from the CI run of commit 3abc423 (378 s, before the current-reuse version), whose figures the later runs repeat. The wake-up transients take 2 to 3 minutes each on the joined extraction, and the two-tone bench about a minute.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit for each block |
| `benches/` | ngspice testbenches, one for each group of figures; `benches/reuse/` holds the current-reuse version's decks and `benches/parts/` what both versions share |
| `termdualband/` | design equations, measurements of each bench, plots |
| `rtl/` | the wake-up sequencer and its testbenches |
| `flow/` | the sequencer's configuration and script for the stock OpenROAD flow |
| `layout/` | the scripts that draw `lna_core` and `lna_reuse_core`, their plot and the project's own rule measures |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `crossings/`, `montecarlo/`, `compression/` | configurations of the runs kept out of CI |
| `doc/` | the datasheet and its template, the design review, the design notes and the plots |

The design review and what covers each of its findings are in `doc/design_review.rst`. Every design failure met so far, with its cause and fix, is in `doc/design_notes.md`.
