Design review
=============

The plan was reviewed before design work by hand arithmetic and small nodal calculations, with no circuit simulation. Each finding below keeps its number and is covered by the test or run named in its row. Results are from ``signoff run signoff/lna.toml`` with ``lna_core`` as its extracted layout (capacitance only, with the fingers of each drawn transistor joined, since R19) and the rest of the amplifier as its schematic, with 20 mismatch samples at tt where a row asks for them, unless the row names another run. Findings whose part belongs to a later release say so.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R1
     - At ff_hot with pd high, the vcas divider conducts from vdd through its top leg and RC into the vcas pull-down, 142 uA against the 2 uA row.
     - high
     - The divider and the reference are opened at their vdd ends by PMOS switches gated by pd. Both switches are 0.25 um long, because the 0.13 um reference switch alone leaked 28 nA at ff_hot.
     - ``devices`` at ff_hot prints each pull-down, the divider's top leg and the reference switch, summed over their fingers. Project row ``powerdown_branches``, at most 10 nA. Locked rows ``powerdown_current`` and ``core_powerdown_current``.
     - Largest branch 3.03 nA (vcas pull-down), divider top leg 2.30 nA with its two fingers (R30), reference switch 0.38 nA. Core alone 0.108 uA (``signoff run signoff/lna_core.toml``). Whole amplifier 0.108 uA at ff_hot.
   * - R2
     - At ss_cold an NMOS fast-charge switch passes only about 0.49 V, so vcas (0.85 to 0.95 V) finishes charging through RC and settles in 0.8 to 1.1 us.
     - high
     - Transmission gates across RG and RC, driven by the local fc inverter. A PMOS alone across RC was tried first and left vcas 43 mV short at ss_cold, because the PMOS is off while vcas is still low. The divider was also made twice as stiff (5.6 and 34 kohm). Its top leg was later cut to 1.5 kohm, which raises vcas to 0.92 vdd so that M1 stays saturated at 1.08 V (design notes, crossings).
     - ``wakeup`` and ``wakeup_seq`` at every corner print vcas averaged over whole periods of the tone before fc falls and after it has fallen, against its final value (R31). Project rows ``vcas_at_fc_release`` and ``vcas_at_fc_release_sequenced``, at most 20 mV.
     - At count 2 (62.5 ns of fast charge) with the halved divider of R30: 0.65 mV at tt and 7.66 mV at ss_cold, the largest. Wake-up 62.3 to 63.9 ns at every corner.
   * - R3
     - With count 15, a dropout of wake from 240 to 300 ns re-enables with only 5 cycles (156 ns) of fast charge.
     - medium
     - Clear the count when pd rises and load the full count at every fall of pd.
     - ``sequencer`` (Icarus): every count from 0 to 15, 1- and 2-cycle dropouts of wake, a 3 ns glitch across a clock edge and reset in the middle of a fast charge, with project rows ``sequencer_bench`` and ``sequencer_reset``. The fault ``count_kept_across_dropout`` in ``signoff/lna.toml``. ``wakeup_seq`` runs the sequencer in d_cosim with the amplifier at every corner.
     - 0 failures and no unknown output after reset. The fault is caught with 950 failures, and under it the dropout case gives 9 cycles of fast charge, not 15. With count 2, ``wakeup_seq`` settles 62.3 to 63.9 ns after the core's pd edge over the five corners, against 1000 ns, and ``make wakeup-table`` runs every count from 0 to 15.
   * - R4
     - With pd held high, or fc never released, the output is a steady feedthrough tone, so the settle time reads a few ns. A fixed 100 ns edge is 63 to 94 ns wrong once the sequencer drives pd.
     - medium
     - The edge is taken where the core's own pd pin falls through half the supply, and a missing crossing fails the run. The figure fails unless the settled gain reaches 10 dB. The run lasts to 2.1 us after the edge.
     - Tests of the wake-up measurement: a tone 30 dB low, pd that never falls and fc never released each fail, and an exponential envelope with its edge at 190 ns gives its known settle time.
     - The tests pass. Settled gain at tt is 19.3 dB. With the sequencer in ``wakeup_seq``, the core's pd pin falls 87.9 ns after wake rises at tt, and the settle time is counted from that fall.
   * - R5
     - With drn fed from its own source or left open, the leakage of the cascode stack is not counted.
     - low
     - ``core_leak`` ties drn to a source at the supply voltage and src and gin to vss, and sums the supply and drain currents late in a transient that starts powered down.
     - ``core_leak`` at every corner.
     - At ff_hot the drain carries 103 nA of the 107 nA, so the stack is the largest leakage path (``signoff run signoff/lna_core.toml``).
   * - R6
     - A single series output capacitor presents 629 to 763 ohm at 2.44 GHz, so a -30 dBm tone swings the drain by 0.8 to 1.7 V and compresses the 5.25 GHz tone by 3 to 4 dB.
     - high
     - Series notch Lx parallel Cx with a 5 pF DC block, first at 3.65 GHz and at 3.4 GHz since the crossings were mended.
     - ``tones`` at every corner prints the drain swing, M2's peak VDS and the 5.25 GHz gain with and without the 2.44 GHz tone. Project row ``desense``, within 0.5 dB.
     - Desense 0.07 dB at tt and 0.09 dB at ss_hot, the largest. M2 VDS peaks at 1.08 V (ff_cold). The drain swing is 0.31 V at tt and 0.40 V at ff_cold, above the 0.3 V budget, because the 2.44 GHz gain is above the 5.25 GHz gain. It is 0.22 V at ss_cold.
   * - R7
     - With Q = 10 drain coils, the 5.25 GHz gain was estimated at 9.4 to 12.9 dB at tt and 8.2 to 8.7 dB at the slow corners.
     - high
     - M1 and M2 at 192 um each, 8.5 mA, and an output network tuned in ngspice over four corners. M1 was first drawn at 384 um, where the Miller multiplied gate-drain overlap held S21 at 5.25 GHz to 11.7 dB.
     - ``sparam`` at every corner prints S21 at 5.15, 5.25 and 5.35 GHz, and ``devices`` prints M1's gm and Cgs. Project row ``m1_ft``, at least 30 GHz at tt.
     - M1 reaches 98.0 GHz at tt on the joined extraction (73.0 GHz on the per-finger extraction, 94 GHz on the schematic in the first release). The lowest S21 is 16.57 dB at tt and 13.88 dB at ss_hot.
   * - R8
     - At 0.1 GHz rfout sees a series capacitor into a few ohms of coil loss, so mu sits at 1.00001.
     - medium
     - 1 kohm rppd from rfout to vss.
     - ``sparam`` prints mu_min and its frequency at every corner.
     - mu_min is 1.116 at tt and 1.128 at ff_cold. The lowest is 1.107 at ss_hot. The budget of 1.2 from 1 to 12 GHz is missed, and the design notes say how mu behaves above 12 GHz.
   * - R9
     - The resistor reference moves the current to about 1.54 times typical at ff_hot and 0.6 times at ss_cold.
     - medium
     - Gain at the slow corners is budgeted at 0.6 of the current. The typical total is held under 9.0 mA so that 20 mismatch samples stay under 10 mA.
     - ``supply`` at all five corners, and the row ``supply_current_mismatch`` with 20 samples.
     - 8.61 mA at tt since the current was lowered (R29). The highest of the 20 mismatch samples is 9.10 mA, and the highest of 200 in ``make montecarlo`` is 9.39 mA. The five corners before and after the fix of R13 are in the design notes.
   * - R10
     - At ss_hot, 5.35 GHz and 25% less gm, the noise figure was estimated at 4.86 dB against the 4.6 dB budget.
     - medium
     - The higher gm of R7.
     - ``noise`` at every corner prints NF at 2.40, 2.48, 5.15 and 5.35 GHz.
     - At ss_hot the worst is 3.81 dB, at 2.48 GHz (3.45 dB on the third release's per-finger view and network).
   * - R11
     - The plan counted about 50 CI runs where about 250 are made.
     - low
     - Recounted.
     - The wall time of the whole CI run is recorded in the README.
     - 378 s for the whole CI run on the joined extraction of commit 3abc423, with the sequencer's benches, its flow, ten wake-up transients, the gate-wiring bench and the two-tone bench (see the README).
   * - R12
     - Once the core is extracted, the only wire estimate (the core's own ports) goes, so the wires from gin, src and drn to the coils and the nodes inside both matching networks carry no capacitance. 50 fF at gin moves S11 at 5.25 GHz from -9 dB to about -7 dB.
     - medium
     - The estimate is split. ``core_wires`` covered the wires inside the core, with estimates at g1 and mid added before drawing, and left the benches once the core was extracted. ``route_wires`` covers the wires from the core's ports to the coils and stays, and both matching networks carry their own estimates on their inner nodes.
     - Bench ``sparam_wires`` doubles ``route_wires``. Project row ``input_match_wire_margin``, at most -8 dB at every corner.
     - Worst -8.66 dB at ss_cold (-11.53 dB there with the estimate as drawn). The first extracted network gave -7.85 dB, so the matching search now holds this case to -8.6 dB.
   * - R13
     - At tt the reference's power-down PMOS drops 0.26 V of the 0.51 V between vdd and vb, so its on-resistance sets about half the bias current.
     - medium
     - The mirror ratio is 1/48 (MB is one of M1's fingers), so the reference carries 0.19 mA, and the switch is one 40 um finger of 0.25 um. Wider switches in several fingers leaked over 10 nA at ff_hot.
     - ``sparam`` prints ``ref_switch_drop_mv`` from net voltages. Project row ``ref_switch_drop``, at most 50 mV at tt. ``supply`` at the five corners before and after.
     - 34.9 mV at tt. Branch row met (R1). The supply currents before and after are in the design notes.
   * - R14
     - With the layout key set, the extracted core renumbers its devices and splits M1 into 48 fingers, so device probes in plain decks name nothing and void every run.
     - high
     - Plain decks probe nets and ports only. The command bench ``devices`` finds M1 and the power-down switches in ``$SIGNOFF_NETLIST`` by their terminal nets and sums their fingers.
     - ``devices`` at every corner, rows ``m1_ft`` and ``powerdown_branches``. Tests of the finder on a schematic and an extracted-style netlist.
     - On the extracted core it finds M1's 48 fingers. ``m1_ft`` 98.0 GHz at tt on the joined extraction, ``powerdown_branches`` 2.52 nA at ff_hot.
   * - R15
     - Extracted MOS take pre_layout=0, whose smaller overlap takes M1's gate capacitance from 164 to 111 fF and S11 at tt to -4.2 dB.
     - high
     - The core's MOS take pre_layout=0 in the schematic. A gate-source MIM beside Ls (24 fF, now 12 fF) trims the loop capacitance, and ``make tune`` retuned the networks over the five corners, first on the schematic with estimates at g1 and mid, then on the extracted core. The extracted core's single-finger devices add another 37 fF to M1, which the design notes describe.
     - ``sparam`` and ``noise`` at the five corners, schematic and extracted, recorded side by side in the design notes.
     - Joined extraction (R19): worst S21 13.88 dB, S11 -11.44 dB, noise figure 3.81 dB. On the per-finger extraction of the third release they were 12.02 dB, -11.27 dB and 3.45 dB.
   * - R16
     - A tie ring left open cannot be caught, because the whole cascode lies within 14 um of the remaining sides.
     - medium
     - The planted layout fault draws the wide src strap 0.20 um from the vss Metal2 strap beside it over 4.7 um of run.
     - Faults ``src_strap_near_vss_rules`` (row ``wide_line_spacing``) and ``src_strap_near_vss_drc`` (kit DRC) in ``signoff/lna_core.toml``.
     - Both caught. The clean core has no wide-spacing violation and its farthest N+ point is 5.4 um from a tie.
   * - R17
     - A model that leaves out M2's capacitance at the drain is 1.0 to 3.2 dB off at 5.25 GHz.
     - medium
     - The model takes every capacitance at gin, g1, mid and drn.
     - ``model`` at the five corners. Locked row ``model_agreement``.
     - S21 of the model within 0.052 to 0.070 dB of the transistors at 2.44 and 5.25 GHz over the five corners (largest at ss_hot). The first model also took the cascode gate as AC ground and read 0.6 to 0.8 dB high, because M2's Cgd with the vcas MIM loads the drain. The model keeps vcas as a node.
   * - R18
     - A model-moving fault planted in the drawn core changes nothing once the core is extracted.
     - medium
     - The circuit faults lie in blocks that stay schematic. One puts Cn across Lg in ``match_in``, and the other types the degeneration coil Ls ten times too large, which moves the model's S21 with the transistors'.
     - The faults of ``signoff/lna.toml``.
     - The match_in fault is caught by ``input_match``. The fault ``degeneration_coil_decimal_slip`` types Ls as 1.59 nH instead of 0.159 nH in ``circuits/lna.spice``, which stays schematic, and it is caught by ``gain`` (7.12 dB at ff_hot, every corner outside). On the earlier network (Ls 0.153 nH), a scratch `signoff sim` run of the fault on the extracted core gave a lowest S21 of 6.71 dB at tt, and the model followed it to within 0.09 dB.

Review of the third release
---------------------------

The third release was read as built, with scratch runs of the input match on the drawn devices in the kit's own model, of the RF model on the extracted fingers, of M1's gate impedance written four ways, and of a two-tone transient against the model's IIP3. The README's two commands were run on a fresh clone. Results below are from the CI run named in the README unless the row names another run. R23 to R26 are findings on the plan of the current-reuse version, and their results come from ``signoff run signoff/lna_reuse.toml`` on commit a11a162, on the schematic of its core.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R19
     - Magic gives M1 and M2 as 48 one-finger devices, and the kit's model gives each a whole finger's fringe (``cfrw = 2e-16/ng``), so M1's gate reads 236 fF against 161 fF for the drawn 48-finger device. With the networks tuned on that netlist and the fingers joined back, S11 is -6.08 dB at tt, -8.28 dB at ss_cold and -4.58 dB at ff_hot.
     - high
     - ``termdualband/fingers.py`` joins the fingers of each drawn transistor in the netlist of ``signoff extract`` and keeps every capacitor, and ``signoff/lna.toml`` gives the result to ``lna_core`` as its ``extracted`` netlist. ``make tune`` retuned both networks on that view over the five corners and the two hot crossings at 1.08 V.
     - Every row of ``signoff/lna.toml`` on the joined view. Tests of the joiner on small netlists of known answer. ``make crossings`` and ``make montecarlo`` on the joined view. The per-finger view's ``sparam``, ``noise`` and ``devices`` at the five corners, recorded in the design notes.
     - Every row of ``signoff/lna.toml`` is met at the five corners on the joined view. Worst corner S21 13.88 dB (ss_hot), S11 -11.44 dB (ff_hot) and noise figure 3.81 dB (ss_hot), against 12.02, -11.27 and 3.45 dB in the third release. The noise figure's margin is 0.36 dB smaller after three recorded searches (design notes). M1's gate-source capacitance with overlap is 109.4 fF joined and 146.9 fF per finger at tt. Crossings: every binding row met, lowest S21 13.93 dB. Mismatch over 200 samples at tt: every row met, highest supply current 9.65 mA.
   * - R20
     - The design notes rejected the RF model for a noise figure of 4.13 dB that came from its 40 ohm gate offset counted once on a 48-finger device (41 ohm at the gate).
     - medium
     - M1 and M2 keep the plain model because they are drawn with the plain ``nmos`` PCell. The note is corrected, and the drawn gate's resistance is estimated from the layout and the kit's sheet and contact resistances.
     - A scratch run of the noise bench at tt and ss_hot with the estimate in series with M1's gate, recorded in the design notes. The estimate is now taken from the drawn geometry, and the ``gate_wiring`` bench runs it at every corner (R27, R33).
     - Gate alone 2.2 ohm, gate with its wiring from Cdc (one Via1) 16.1 ohm. Highest noise figure 2.88, 2.93 and 3.24 dB at tt and 3.81, 3.86 and 4.14 dB at ss_hot, with nothing, the gate and the gate with its wiring added. The wiring was redrawn under R27.
   * - R21
     - The model's IIP3 came from M1's gm3 alone and read 12.6 dB (low band) and 13.4 dB (high band) above a transistor two-tone run at tt.
     - high
     - Third-order products by the method of nonlinear currents on the model's nodal network, with M1's and M2's drain currents expanded to third order in their gate-source and drain-source voltages from DC sweeps at each corner.
     - The ``two_tone`` bench at tt, with project rows on the transistor IIP3 in each band (at least -10 dBm) and the model's distance from it (at most 2 dB). Tests of the nonlinear model on a degenerated transconductor with a closed form.
     - Transistors -5.64 dBm (low band) and -2.17 dBm (high band) with -35 dBm tones, IM3 slopes 3.11 and 3.25. Model -4.71 and -1.17 dBm, 0.93 and 1.00 dB above them. The model's S21 stays within 0.07 dB of the transistors at every corner.
   * - R22
     - ``make typical`` stopped on a fresh clone, because it did not build the drawn core, and CI never ran the README's commands as a new user does.
     - medium
     - ``make typical`` builds the drawn core and its joined extraction first, and ``.ci/run`` runs ``make typical`` and ``make test`` before anything else is built.
     - CI's first steps on a clean clone with an empty HOME.
     - ``make typical`` and ``make test`` pass as CI's first steps on a clean clone of commit 3abc423 with an empty HOME, and the whole CI run took 378 s.
   * - R23
     - With no cascode, the interstage is inductive below each band, and through M1's gate-drain capacitance the input resistance goes negative near 1.25 GHz at tt, so mu falls below 1. The same mechanism is possible at the output, where M3 has no cascode.
     - high
     - A 1 kohm rppd from rfin to vss. The output was found unstable as well, through m, the AC ground that the interstage and the output coil share: m is decoupled by 10.8 pF, with a second 10.8 pF in series with about 7 ohm beside it (design notes).
     - Locked row ``stability`` (mu from 0.1 to 12 GHz) at every corner in ``signoff run signoff/lna_reuse.toml``; ``sparam`` prints the lowest real part of the input impedance. The fault ``reuse_input_damping_decimal_slip`` makes the damping 10 kohm.
     - Lowest mu 1.133 (ss_hot), lowest input resistance 16.2 ohm (ss_cold). Without the damping the input resistance is -25 ohm near 1.0 GHz and mu -1.19 at tt (scratch run). The fault is caught by the stability row.
   * - R24
     - Ls sized as if the Miller capacitance passed through it gives a real part far from 50 ohm and S11 of -5.8 dB at 5.15 GHz.
     - medium
     - Ls from the input's real part with the Miller and wiring capacitance in Cg (``termdualband/design.py``). Because the Miller current follows vgs, the real part is gm Ls (Cgs + A1 Cgd) / Cg^2 rather than gm Ls Cgs / Cg^2, which would give 2.4 to 4.1 nH (design notes). 0.73 nH from the equations, 0.666 nH after the search.
     - Locked row ``input_match`` at every corner; tests of the equations in ``tests/test_tune.py``.
     - Highest S11 -13.03 dB at tt and -10.81 dB at ss_hot.
   * - R25
     - M3 is a diode at DC and can swing its drain by about 0.2 V before it leaves saturation, where the cascode version swings 0.36 to 0.45 V with -30 dBm tones.
     - medium
     - The search of the networks bounds the swing at y, estimated from the small-signal gains to y at both centres, to 0.25 V at every corner (design notes).
     - ``tones`` prints the peak swing at y; project row ``desense`` at every corner. ``devices`` prints M3's distance from saturation.
     - Swing at y 0.19 V at tt and 0.24 V at ff_cold. Desense 0.31 dB at tt and 0.48 dB at ff_hot against 0.5 dB. M3 is 0.38 V from saturation at tt.
   * - R26
     - With a fixed Rd the first stage's gain follows gm, so 5 at tt becomes about 6.8 at the fast corners.
     - low
     - Rd sets A1 to 4.27 at tt; the search bounds A1 to 6 at every corner.
     - ``sparam`` prints A1 at 2.44 and 5.25 GHz; project row ``first_stage_gain`` at every corner.
     - 4.27 at tt, 5.39 at ff_cold.

Review of the release on the joined extraction
----------------------------------------------

The release was read as built, with held-out runs of its own circuits and scratch copies of the ``wakeup`` bench with other fast-charge pulses, and the plan of the repairs was then reviewed again by reading and numpy arithmetic. R27 to R29 come from the first reading and R30 to R34 from the review of the plan. Results are from the CI run of commit 3abc423 named in the README unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R27
     - M1's gate was fed through a single Via1 cut, which the capacitance-only extraction cannot see. The estimate from the drawn geometry gave 2.2 ohm of gate and 13.9 ohm of wiring, and with it in series with g1 the noise figure at ss_hot was 4.14 dB against 3.81 dB signed off.
     - medium
     - The feed is redrawn: a stack of 30 TopVia1 cuts and 120 cuts each of Via4, Via3 and Via2 beside Cdc, a Metal2 riser 1.5 um wide with a Via1 array, a Metal1 gate strap widened to 0.72 um and Metal2 straps over it on both sides of the src strap, tied down by two rows of Via1.
     - Project rows ``gate_wiring_noise_figure`` (at most 5.0 dB) and ``gate_wiring_gain`` (at least 10 dB): the ``gate_wiring`` bench runs ``noise`` and ``sparam`` at every corner with the estimate at the corner's temperature in series with M1's gate. ``signoff run signoff/lna_core.toml`` for DRC and LVS.
     - 3.33 ohm at 27 C and 3.96 ohm at 85 C. Highest noise figure with it 2.92 dB at tt and 3.86 dB at ss_hot, lowest S21 16.31 dB at tt and 13.56 dB at ss_hot. DRC clean and LVS matched. The feed adds 12 fF to g1.
   * - R28
     - While fc is high its transmission gate ties g1 to the decoupled vb, so the gain sits 1.8 to 4.4 dB under its settled value and the wake-up equals the 300 ns pulse (313 ns with the sequencer at count 10), where the bias alone settles in 89 to 213 ns.
     - medium
     - The pulse is set to the count with the shortest wake-up that keeps every row at every corner, with vcas charged faster (R30). Both wake-up benches run at that count, and the count table goes into the datasheet.
     - Project rows ``fast_wakeup`` and ``fast_wakeup_sequenced``, at most 100 ns at every corner, beside the locked rows of 1000 ns. ``make wakeup-table``, outside CI, runs ``wakeup_seq`` at counts 0 to 15 at the five corners and writes ``doc/wakeup.md``.
     - Count 2 is recommended. Wake-up 62.3 to 63.9 ns at every corner in both benches. In the table, count 0 wakes within 200 ns (ss_cold) and meets the 1000 ns row at every corner, count 1 wakes within 72 ns but leaves vcas 137 mV away at ss_cold, and count 3 gives 95.1 ns.
   * - R29
     - With MB one finger of 4 um, the 200-sample run spans 7.88 to 9.65 mA around 8.9 mA, so the 10 mA row sits about 3.4 sigma above the mean.
     - low
     - The nominal current is lowered (R32).
     - ``make montecarlo``, 200 samples at tt, with the mean and sigma of each row in ``doc/montecarlo.md``.
     - Mean 8.54 mA, sigma 0.29 mA, so 10 mA is 4.95 sigma above the mean. Every row met in every sample.
   * - R30
     - While fc is high RC is already bypassed, so vcas charges through the divider's own top leg (mpdiv and Rtop), about 21 ns at ss_cold, and a stronger path around RC cannot speed it.
     - medium
     - Two of each of mpdiv, Rtop and Rbot in parallel halve the divider's impedance at the same ratio. Nothing is switched in from vdd, and g1 keeps its bypass.
     - The vcas figure of R31 at the recommended count at every corner. ``powerdown_branches`` and the power-down rows.
     - At count 2, vcas is within 7.66 mV at ss_cold, where the old divider left it 91 mV away (design notes). The divider's top leg leaks 2.30 nA at ff_hot and the largest branch is 3.03 nA, against 10 nA.
   * - R31
     - ``vcas_step_mv`` took two instantaneous samples of vcas while the tone ran, and M2's gate-drain capacitance puts 3 to 7 mV of the tone on vcas.
     - medium
     - vcas is averaged over four whole periods of the tone just before fc falls through 90% of vdd and from 2 ns after it falls through 10%, each against its average over 1.9 to 2.0 us after the enable edge, and the figure is the larger distance.
     - Project rows ``vcas_at_fc_release`` and ``vcas_at_fc_release_sequenced``. A test of the averaging on a settled exponential with a tone of known phase and an injected step.
     - The tests pass. 0.65 mV at tt and 7.66 mV at ss_cold in ``wakeup``, 7.69 mV at ss_cold in ``wakeup_seq``.
   * - R32
     - A wider MB cannot bring the supply current to 4.5 sigma: N fingers give at best 4.0 sigma (N = 2), where the reference switch drops about 70 mV against the 50 mV of the R13 row.
     - medium
     - Rref lengthened from 9 to 9.6 um, so M1 carries 8.35 mA with MB of one finger.
     - The 200-sample run (R29). ``ref_switch_drop``.
     - 4.95 sigma. The switch drops 33.2 mV at tt. With the redrawn gate feed (R27) the lowest S21 fell from 13.88 to 13.70 dB at ss_hot after three recorded searches of the networks, while the S11 and noise-figure margins were kept (design notes).
   * - R33
     - The gate-wiring row as first planned could not show the repair: the estimate began below the Cdc stack, took room-temperature values, and the same resistance costs S21 in the series input loop, which no row saw.
     - medium
     - ``termdualband/gate_path.py`` computes the resistance from the GDS along the whole g1 net from Cdc's plate through the gate poly, every cut counted, with the process specification's values at the corner's temperature. The layout script writes the path's boxes beside the GDS.
     - Project row ``gate_wiring_resistance`` (at most 6 ohm) and the rows of R27. Tests of the estimate on small drawn cases with answers worked by hand.
     - 3.96 ohm at 85 C. The tests pass.
   * - R34
     - At count 0 fc never rises, so the fc measures of ``wakeup_seq`` failed and voided the run, and the deck did not measure vcas.
     - low
     - The fc width and the vcas figure are measured in the post step. Where fc never rises the width is 0 and the enable edge is taken as the release.
     - A test of the post step at count 0. The wake-up table against the count.
     - The test passes. At count 0 the table gives 67 to 200 ns of wake-up and about 1 V of vcas at the release over the five corners.

Review of the plan of the current-reuse version drawn and extracted
-------------------------------------------------------------------

The first cut of the current-reuse version was read as built, with a clean-clone CI run, held-out decks of its circuits at tt and ss_hot, a what-if copy with an ideal 1 nF from m to vss, and its sparam and noise benches at the four crossings from a scratch configuration. The plan to draw its core was then reviewed by reading and numpy arithmetic. R35 and R41 come from the runs, R36 to R40 from the review of the plan. Results are from ``signoff run signoff/lna_reuse.toml`` and ``signoff run signoff/lna_reuse_core.toml`` in the CI run named in the README, with ``lna_reuse_core`` as its joined extraction, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R35
     - The low band's IIP3 was set partly by the beat at m, not by M3's third-order term alone: -12.78 dBm at tt against the -10 dBm row, and -9.70 dBm with an ideal 1 nF from m to vss. The low band drove g3 about 1.8 times harder than the high band.
     - high
     - The shares were separated by what-if copies on the joined extraction: the beat at m is worth 3.2 dB in the low band, M1's drain-source voltage nothing, and the drive on g3 about 1.2 dB of IIP3 for each dB. A rppd of about 420 ohm across the interstage's notch takes gain from the low band only, and the search of the networks bounds the drive on g3 in each band.
     - The ``two_tone`` rows at tt (``iip3_low_band`` and ``iip3_high_band``, at least -10 dBm). The what-if runs and the three recorded searches in the design notes.
     - -8.76 dBm in the low band and -6.48 dBm in the high band, with the drive on g3 at 29.3 and 20.2 mV against 38.5 and 20.8 mV before. The -8 dBm aim of the plan is missed by 0.76 dB in the low band after three searches (design notes). The lowest S21 fell from 11.66 to 11.30 dB and the highest S11 rose from -11.38 to -9.05 dB at the worst corner.
   * - R36
     - Cm and Cmd were each one 85 by 85 um MIM, and the kit's extra rules allow 5,625 um2 for each MIM device (MIM.g).
     - medium
     - Cm is two 5.4 pF MIMs and Cmd two 5.4 pF MIMs, each in series with its own rppd of about 14 ohm, as repeat instances, in the schematic and the layout together.
     - The kit's DRC and LVS in ``signoff/lna_reuse_core.toml``. sparam at the five corners.
     - Zero DRC errors and an LVS match. On the schematic at tt the split left S21, S11 and mu as they were (15.14 dB, -13.03 dB, 1.135).
   * - R37
     - A capacitance added from m to vss to quiet the beat would fail the power-down row, which reads M3 still charging m in subthreshold 1.6 us after pd rises.
     - medium
     - No capacitance is added at m. The IIP3 fix is in the interstage, and the core's area stays inside its goal.
     - The power-down rows (``powerdown_current`` and ``powerdown_current_range``) at the five corners. The goal on ``lna_reuse_core.area_um2`` (30,000 um2).
     - 0.58 uA at tt and 0.86 uA at ff_hot, against 2 uA. 27,015 um2.
   * - R38
     - A two-tone row at a 40 MHz spacing could pass a fix that does nothing for closer tones, since m sits at about 1/gm3 from DC up and a capacitance at m acts only above a few hundred MHz.
     - medium
     - The fix lowers the drive on g3, which acts at any spacing, and is judged at both spacings. The model of both versions solves the network at m at the tones' spacing, and its IIP3 is written against the spacing from 1 to 40 MHz.
     - ``make two-tone-4mhz``, transistor two-tone runs of both versions at tt with tones 4 MHz apart and records of 250 ns, each beside the model at the same spacing, outside CI, kept in ``doc/two_tone_4mhz.json``. The ``model`` bench writes the model's IIP3 against the spacing at every corner.
     - Current-reuse version: -9.02 dBm in the low band and -6.58 dBm in the high band, within 0.3 dB of the 40 MHz figures; before the fix the same run gave -11.90 and -6.84 dBm. The model gives -8.54 and -6.08 dBm at 4 MHz (0.48 and 0.51 dB above the transistors) and -8.21 and -5.92 dBm at 40 MHz (0.56 dB above), and moves by 0.37 dB from 1 to 40 MHz. Cascode version: -5.71 and -2.27 dBm at 4 MHz, the model -4.58 and -1.26 dBm.
   * - R39
     - The capacitance-only extraction cannot see the feed of m's plates, whose inductance can make m inductive in the high band.
     - medium
     - The four plates meet at one TopMetal1 square at the centre, fed by 53 um of TopMetal1 6 um wide over a Metal5 vss return of the same width. ``termdualband/feed_path.py`` estimates the feed's loop inductance and resistance from the GDS.
     - Project row ``feed_stability`` (mu at least 1.05) from the ``feed_wiring`` bench at the five corners, with the estimate in series with the four plates. One run at twice the estimate from a scratch configuration, recorded in the design notes.
     - 9.5 pH and 0.94 ohm at 27 C. Lowest mu 1.133 (ss_hot) with the estimate, the same as without it. Twice the estimate moved mu by at most 0.0001 on the networks before the retune.
   * - R40
     - Cc's plates were the other way round in the plan and in the netlist: LVS takes a MIM's first terminal as its top plate.
     - low
     - The netlist writes ``xcc g3 d1``, with the bottom plate on d1, and the layout draws it so.
     - LVS in ``signoff/lna_reuse_core.toml``. The joined netlist's capacitance at g3 against the schematic's.
     - LVS matches. The joined extraction has 17.2 fF from d1 to vss, the bottom plate's, and 9.7 fF from g3 to vss, where the schematic with estimated wire loads had none; the search of the networks absorbed both.
   * - R41
     - On the schematic the version failed two binding rows at the crossings of the specification's ranges: mu 0.975 at ff_cold_wcs and S11 -7.17 dB at ss_hot_bcs.
     - high
     - The networks are searched at the five corners and the four crossings together on the joined extraction, with mu held at 1.05 or more at each crossing, and the crossings are rows of the version's own configuration ``crossings/lna_reuse_crossings.toml``.
     - ``make crossings``, recorded in ``doc/crossings.md``, outside CI.
     - Every binding row met at the four crossings: mu 1.054 at ff_cold_wcs, S11 -8.49 dB at ss_hot_bcs and at ff_cold_wcs, S21 10.98 dB at ss_hot_bcs, noise figure 4.66 dB at ss_hot_bcs.

Protected RF pins and strong signals
------------------------------------

The plan of the release that protects rfin and rfout was read with both built versions, by reading, numpy arithmetic and scratch decks of the kit's models, and power-down decks of both joined extractions with a tone at rfin. The four findings below belong to that release; none is built yet, so each stays on the pending list under its number.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R42
     - A strong tone at rfin during power-down breaks the 2 uA power-down row in both versions: at ff_hot, 2.44 GHz, 3.1 uA at -10 dBm in the cascode version and 3.2 uA at -12 dBm (4.15 mA at 0 dBm) in the current-reuse version. M1 conducts on the peaks, in both directions.
     - high
     - Planned: an NMOS switch from gin to vss driven by pd in each core, its off capacitance absorbed by the network search. Not built.
     - Planned: a power-down case of ``supply`` with a 0 dBm tone at 2.44 and at 5.25 GHz, under a row of the project's own at every corner, at most 2 uA.
     - Open (pending ``R42``).
   * - R43
     - A 0 dBm blocker overstresses the devices (about 1.9 V gate-source on the cascode version's M1 at ff_hot) and turns on the pad's diode at rfout.
     - medium
     - Planned: a rated maximum input found by a level sweep at ff_hot and ff_cold, stated in the datasheet, and the blocker bench at that level. Not built.
     - Planned: the ``blocker`` bench at the rated level at the five corners, with recovery and peak-voltage rows.
     - Open (pending ``R43``).
   * - R44
     - A blocker record as long as a wake-up transient costs about 2.4 times its CPU time.
     - low
     - Planned: the record cut to 50 ns before, 300 ns of blocker and 500 ns after. Not built.
     - Planned: ``make bench-times`` with ``blocker``, and the CI wall time in the README.
     - Open (pending ``R44``).
   * - R45
     - The model holds a bare 100 fF at each pad, so with ESD parts at the pins it would describe an unprotected macro.
     - low
     - Planned: the model reads the ESD block's extracted netlist at each pin, with the diodes at their bias. Not built.
     - Planned: the model's agreement rows at the five corners with the ESD block in place.
     - Open (pending ``R45``).
