Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand and reported only faults they could show. A second pass over the plan and the requirements added cases D1 to D3. Each fault below was fixed in the plan before the circuits were built, and the last column names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Headroom checked at the wrong corner. The constant-gm bias moves every I R drop as 1/(mu R), so drops are 1.4 to 1.5 times typical at ss_hot and 1.7 to 1.8 times at ff_hot and at the fast, hot, 1.08 V crossing. A common-gate branch with 0.35 V of drop on each side of M1 at tt leaves M1 in triode at ss_hot.
     - high
     - Resistor stacks are checked at ss_hot and ff_hot and gate-source stacks at ss_cold. Each branch fits 1.8 times its typical drops plus its saturation voltages in 1.08 V. PMOS bleeders carry part of the mixer switch current past the IF loads.
     - receive prints headroom_margin_v (smallest Vds - Vdsat of M1, M2, M3 and the mixer transconductor) at every corner; conversion_gain, s11 and noise_figure run at ss_hot and ff_hot.
   * - R2
     - The noise figure does not close with 5.5 mA in the LNA. With the DC return at X in the match, the chain reaches 5.6 to 6.2 dB at ss_hot against the 6 dB row.
     - high
     - The LNA takes about 10 mA, mostly in M2. The noise budget has one line for each of M2, R_ret, RL, R1 and M3 and counts the 358 K device temperature against the 290 K source. The cancelling condition is gm2 (Rs_eff || R_ret) = gm3 R1.
     - noise_figure at every corner; the noise bench prints each device's share of the output noise.
   * - R3
     - The gain window starts with the LO coupling capacitors charged wrongly. LO sources starting at their rails leave a decaying offset of vdd on the LO buffer inputs, which puts 12 to 26 mV of IF offset into the 2 MHz bin.
     - high
     - Each LO source starts at its mean, halfway through an edge, as a repeated PWL. The LO input coupling time constant is near 5 ns. The tone is -40 dBm available.
     - The tone-off test at tt (tests/test_receive_silent.tcl), whose 2 MHz bin must stay under 1% of the tone-on value; model_gain once the model exists.
   * - R4
     - The start-up row cannot see a dead start-up. A reference copy solved from a zero guess sits in the zero-current state too, so the ratio reads 1.00.
     - medium
     - The reference copy is pinned by .nodeset on the core's gate nodes, and the bench prints no ratio when the reference current is under half the hand-calculated constant-gm value. The ramp runs with FAST_CHARGE low.
     - bias_startup at every corner, and the fault bias_startup_open, which that row must catch.
   * - R5
     - Sleep depends on a running clock. If the clock stops within the synchroniser latency after ENABLE falls, the outputs stay high and the blocks draw about 15 mA.
     - medium
     - ENABLE low and RST_N low clear the state machine and every output asynchronously. Only their release passes the two-stage synchroniser.
     - acceptance stops the clock at the fall of ENABLE (rows abort_to_sleep, function_typical and function).
   * - R6
     - The CPU budget does not add up. A transient driven by the 2.44 GHz LO costs about 4 CPU minutes an IF period, set by the 40 ps edges.
     - medium
     - The budget is about 200 CPU minutes, with faults aimed at short benches. The first working chain times one receive run at tt and the table is rewritten from it.
     - The CPU time of one receive run and the CI wall time, both in the README.
   * - R7
     - The gain and IIP3 budgets do not close at one design point. M3's gate sees about 5.8 times the swing at X, which limits the LNA's linearity.
     - medium
     - One gain per block at tt (-0.8, 12 and 8 dB). M3 is lightly degenerated, and the LNA's IIP3 is budgeted at 150 mV peak at X.
     - iip3 at every corner once the model bench exists (pending).
   * - D1
     - Rows that bind on the extracted core would be judged on schematics. With 0.7 pF at ANT on the schematic, S11 is near -12 dB and passes; if the drawn core brings 1.4 pF, S11 is near -6.5 dB and the row is missed while DRC and LVS pass.
     - high
     - The drawn switch and LNA get their layout keys in the configuration, so the receive, match and noise benches simulate the extracted netlists. Until then each of those rows stands in the pending list as judged on the schematic.
     - signoff's ROW/schematic items for conversion_gain, s11 and noise_figure, which stay pending until the core is drawn.
   * - D2
     - The abort test can pass without any signal block having left sleep. An ENABLE drop during fast charge checks only the bias, and a block that keeps a charged gate after a real wake-up would pass.
     - medium
     - ENABLE falls between the rise of rx_en and ready. The acceptance bench prints abort_sleep_ua only when every block drew at least half its operating current at the drop and more than ten times its own current after the drop, ready was still low, and the switch gate is low afterwards. The figure is the sum of the four block currents averaged from 2.0 to 2.8 us.
     - acceptance at every corner (rows abort_to_sleep and function); tests/test_acceptance.tcl runs the bench on a stub chain around the real sequencer, with a clean case, an LNA that never wakes and a switch gate held high, the last two of which must print no figure.
   * - D3
     - A typical V_X + I1 R1 of 0.6 V leaves M1 no drain-source voltage at the fast, hot, 1.08 V crossing, where drops grow by 1.8.
     - medium
     - The typical V_X + I1 R1 is held to (1.08 V - Vdsat1) / 1.8, about 0.5 V, and the LNA is run at that crossing.
     - The project's own row m1_headroom_crossing (match bench at ff_hot with a 1.08 V supply).

Review of the mixer's bleeding
------------------------------

The mixer's bleeders moved from the IF nodes to the switches' common source during the first cut (see the failure notes), which changes the plan's mixer. That change had the same review, by a reviewer who read only the requirements, the plan and the changed cell, worked its cases by hand and checked them with short schematic runs. Headroom of the bleeder, its bias copy and the transconductor held at every corner and at the crossings, the switch current tracks the transconductor current at 0.37 to 0.40 of it everywhere, and under 80 mismatch samples at tt and ss_hot its sigma is 10%, so starving the switches would take about 9.6 sigma. Sleep and wake-up were unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The switches carry 0.73 mA instead of 1.9 mA, so the RF current trough clips once Gm v_RF passes the switch current, near 90 mV peak at the RF pin at tt and 55 mV at ss_cold on the real bias current. A mixer bench with the tone stepped to 195 mV at ss_cold gave 2.64 dB of compression against 1.80 dB before the change, and a third-order reading of 335 to 380 mV peak against the 400 mV budget. The chain's IIP3 row is judged on the model, which is not built, so the row cannot yet be shown to fail.
     - medium
     - None yet. The bleed ratio is set with the model bench, which will fit the mixer's compression at each corner. Bleeding 1.0 mA instead of 1.2 mA would leave 0.95 mA in the switches and a tone-off share near 0.76%, still under the 1% check.
     - The iip3 row (pending until the model bench exists).
   * - M2
     - The bleeder's channel noise enters the common node and is commutated to the IF like the signal. A .noise run on the mixer at tt with the LO held static gave it 31% of the mixer's output noise, more than the transconductor and its degeneration together. No budget line carries it, and the noise-figure row covers only the switch and LNA, so no binding row moves. The chain noise figure is estimated to rise by about 0.6 dB at tt.
     - low
     - The datasheet, when written, carries a mixer line in the noise budget and states the chain noise figure as an estimate from .noise. Source degeneration of the bleeder (about 80 ohm, 0.1 V) would cut its noise current by about 40%.
     - The datasheet (pending).
