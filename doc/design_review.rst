Design review
=============

The plan was reviewed before design work by hand arithmetic and small nodal calculations, with no circuit simulation. Each finding below keeps its number and is covered by the test or run named in its row. Results are from ``signoff run signoff/lna.toml`` on the schematic with estimated wire loads, with 20 mismatch samples at tt where a row asks for them. Findings whose part belongs to a later release say so.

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
     - ``core_leak`` at ff_hot prints each pull-down, the divider's top leg and the reference switch. Project row ``powerdown_branches``, at most 10 nA. Locked row ``powerdown_current``.
     - Largest branch 4.3 nA (vb pull-down), divider top leg 1.2 nA. Core alone 0.11 uA. Whole amplifier 0.11 uA at ff_hot.
   * - R2
     - At ss_cold an NMOS fast-charge switch passes only about 0.49 V, so vcas (0.85 to 0.95 V) finishes charging through RC and settles in 0.8 to 1.1 us.
     - high
     - Transmission gates across RG and RC, driven by the local fc inverter. A PMOS alone across RC was tried first and left vcas 43 mV short at ss_cold, because the PMOS is off while vcas is still low. The divider was also made twice as stiff (5.6 and 34 kohm).
     - ``wakeup`` at every corner prints the step of vcas after fc falls. Project row ``vcas_at_fc_release``, at most 20 mV.
     - 6.4 to 9.8 mV over the five corners. Wake-up 300 ns at every corner.
   * - R3
     - With count 15, a dropout of wake from 240 to 300 ns re-enables with only 5 cycles (156 ns) of fast charge.
     - medium
     - Clear the count when pd rises and load the full count at every fall of pd.
     - Sequencer bench cases with 1- and 2-cycle dropouts and a 3 ns glitch across a clock edge.
     - The sequencer belongs to the third release. The rule is kept in its pending row.
   * - R4
     - With pd held high, or fc never released, the output is a steady feedthrough tone, so the settle time reads a few ns. A fixed 100 ns edge is 63 to 94 ns wrong once the sequencer drives pd.
     - medium
     - The edge is taken where the core's own pd pin falls through half the supply, and a missing crossing fails the run. The figure fails unless the settled gain reaches 10 dB. The run lasts to 2.1 us after the edge.
     - Tests of the wake-up measurement: a tone 30 dB low, pd that never falls and fc never released each fail, and an exponential envelope with its edge at 190 ns gives its known settle time.
     - The tests pass. Settled gain at tt is 18.8 dB.
   * - R5
     - With drn fed from its own source or left open, the leakage of the cascode stack is not counted.
     - low
     - ``core_leak`` ties drn to a source at the supply voltage and src and gin to vss, and sums the supply and drain currents late in a transient that starts powered down.
     - ``core_leak`` at every corner.
     - At ff_hot the drain carries 103 nA of the 111 nA, so the stack is the largest leakage path.
   * - R6
     - A single series output capacitor presents 629 to 763 ohm at 2.44 GHz, so a -30 dBm tone swings the drain by 0.8 to 1.7 V and compresses the 5.25 GHz tone by 3 to 4 dB.
     - high
     - Series notch Lx parallel Cx at 3.65 GHz with a 5 pF DC block.
     - ``tones`` at every corner prints the drain swing, M2's peak VDS and the 5.25 GHz gain with and without the 2.44 GHz tone. Project row ``desense``, within 0.5 dB.
     - Desense 0.13 dB at tt and 0.17 dB at ss_cold. M2 VDS peaks at 1.15 V. The drain swing is 0.37 V at tt, above the 0.3 V budget, because the 2.44 GHz gain is 3.8 dB above the 5.25 GHz gain. It is 0.28 V at ss_cold.
   * - R7
     - With Q = 10 drain coils, the 5.25 GHz gain was estimated at 9.4 to 12.9 dB at tt and 8.2 to 8.7 dB at the slow corners.
     - high
     - M1 and M2 at 192 um each, 8.5 mA, and an output network tuned in ngspice over four corners. M1 was first drawn at 384 um, where the Miller multiplied gate-drain overlap held S21 at 5.25 GHz to 11.7 dB.
     - ``sparam`` at every corner prints S21 at 5.15, 5.25 and 5.35 GHz and M1's gm and Cgs. Project row ``m1_ft``, at least 30 GHz at tt.
     - M1 reaches 63 GHz at tt. S21 at 5.35 GHz is 15.4 dB at tt, 13.5 dB at ss_cold and 12.8 dB at ss_hot.
   * - R8
     - At 0.1 GHz rfout sees a series capacitor into a few ohms of coil loss, so mu sits at 1.00001.
     - medium
     - 1 kohm rppd from rfout to vss.
     - ``sparam`` prints mu_min and its frequency at every corner.
     - mu_min is 1.119 at tt (at 0.1 GHz) and 1.120 at ff_cold (at 1.54 GHz). The lowest is 1.110 at ss_hot.
   * - R9
     - The resistor reference moves the current to about 1.54 times typical at ff_hot and 0.6 times at ss_cold.
     - medium
     - Gain at the slow corners is budgeted at 0.6 of the current. The typical total is held under 9.0 mA so that 20 mismatch samples stay under 10 mA.
     - ``supply`` at all five corners, and the row ``supply_current_mismatch`` with 20 samples.
     - 8.95 mA at tt, 5.36 mA at ss_cold, 13.87 mA at ff_cold. The highest mismatch sample is 9.28 mA.
   * - R10
     - At ss_hot, 5.35 GHz and 25% less gm, the noise figure was estimated at 4.86 dB against the 4.6 dB budget.
     - medium
     - The higher gm of R7.
     - ``noise`` at every corner prints NF at 2.40, 2.48, 5.15 and 5.35 GHz.
     - At ss_hot the worst is 4.00 dB, at the 2.48 GHz band edge. At 5.35 GHz it is 2.73 dB.
   * - R11
     - The plan counted about 50 CI runs where about 250 are made.
     - low
     - Recounted.
     - The wall time of the whole CI run is recorded in the README.
     - See the README.
   * - R12
     - Once the core is extracted, the only wire estimate (the core's own ports) goes, so the wires from gin, src and drn to the coils and the nodes inside both matching networks carry no capacitance. 50 fF at gin moves S11 at 5.25 GHz from -9 dB to about -7 dB.
     - medium
     - The estimate is split. ``core_wires`` covers the wires inside the core and goes when the core is extracted. ``route_wires`` covers the wires from the core's ports to the coils and stays, and both matching networks carry their own estimates on their inner nodes.
     - Bench ``sparam_wires`` doubles ``route_wires``. Project row ``input_match_wire_margin``, at most -8 dB at every corner.
     - Worst -9.05 dB at ss_cold (-10.83 dB there with the estimate as drawn). At tt, -11.29 dB against -12.23 dB.
