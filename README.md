# termdualband

termdualband is a concurrent dual-band low-noise amplifier for the radio of a wearable health patch. It amplifies 2.40 to 2.48 GHz and 5.15 to 5.35 GHz at the same time, with no band switch, on IHP SG13G2 with sg13_lv MOS devices from a 1.2 V supply. A power-down pin turns it off between bursts, and a fast-charge pin lets the bias settle within a guaranteed wake-up time.

The amplifier is a single-ended cascode with inductive source degeneration. A parallel LC notch tuned between the bands sits in series with the gate coil, so the gate loop is series resonant in both bands. At the output, the drain branch carries a second notch, and a third notch in series with the output presents about the same resistance to the drain in both bands.

The bias is a plain current mirror with an rppd reference, fed to both gates through rhigh resistors and decoupled by MIM capacitors. In power-down, PMOS switches open the reference and the cascode divider at their vdd ends and NMOS switches pull the gates to vss. Every switch takes pd with the polarity it needs, so the core has no local pd inverter. While fc is high, transmission gates driven by a local fc inverter bypass both feed resistors.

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
| vdd | supply | 1.2 V (1.08 to 1.32 V) |
| vss | ground | |

## Results

Every figure below comes from one run of `signoff run signoff/lna.toml` on the schematic, with estimated wire loads and the kit's pre-layout device models. The core is not drawn yet, so no figure comes from an extracted layout. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot.

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Lowest S21 over both bands | 14.95 dB | 12.78 dB (ss_hot) | at least 10 dB |
| S21 at 2.44 and 5.25 GHz | 19.05 and 15.31 dB | | |
| Highest S11 over both bands | -12.23 dB | -9.09 dB (ff_hot) | at most -8 dB |
| Highest noise figure over both bands | 2.86 dB | 4.00 dB (ss_hot) | at most 5.0 dB |
| Lowest Rollett mu, 0.1 to 12 GHz | 1.119 | 1.110 (ss_hot) | above 1 |
| Wake-up from the enable edge | 300 ns | 300 ns | at most 1000 ns |
| Supply current | 8.95 mA | 9.28 mA (highest of 20 mismatch samples) | at most 10 mA at tt |
| Power-down current | 1.2 nA | 0.11 uA (ff_hot) | at most 2 uA |
| Gain of two -30 dBm tones, lower of the two | 15.14 dB | 12.78 dB (ss_hot) | at least 10 dB |
| S21 at 2.44 GHz less S21 at 3.7 GHz | 46.3 dB | | at least 10 dB (stretch) |

The budgets at tt (13 dB of S21, -12 dB of S11, 4.0 dB of noise figure and 9.0 mA) are met. The one budget missed is the drain swing with both tones applied, 0.37 V peak against 0.3 V, which `doc/design_notes.md` explains.

![S21, S11, S22 and noise figure at tt](doc/lna_tt.png)

The plot is made by `make typical` on the schematic at tt. The behavioural model, the wake-up sequencer, the drawn core and the datasheet are not built yet. `signoff/pending` lists them and every row that they carry.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3 with venv, and the sign-off command `signoff`, which this project needs and does not contain. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

Run the main job at the typical corner. It writes the Touchstone file `build/typical/lna_tt.s2p` and the plot `build/typical/lna_tt.png`:

```
make typical
```

Run the tests of the measurement code:

```
make test
```

`make signoff` runs the whole sign-off, every bench at every corner with the mismatch samples and the planted fault. A whole CI run (`.ci/run`, with the Python environment built from scratch, the tests and the sign-off) took 2 min 41 s of wall time (161 s by its own clock) on a clean clone with an empty HOME on an 8-core machine, with the sign-off itself at 114 s for its rows and 3 s for the planted fault.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit for each block |
| `benches/` | ngspice testbenches, one for each group of figures |
| `termdualband/` | design equations, measurements of each bench, plots |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted fault |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the design review, the design notes and the plots |

The design review and what covers each of its findings are in `doc/design_review.rst`. Every design failure met so far, with its cause and fix, is in `doc/design_notes.md`.
