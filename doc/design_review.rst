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
     - The headroom rows of signoff/ortal_crossings.toml (M1, M2, M3, the mixer transconductor, the LO tail and the bias core) at tt and the four crossings, on the schematic; conversion_gain, s11 and noise_figure run at ss_hot and ff_hot.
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
     - iip3 at every corner, from the model bench's fits. At tt the chain's IIP3 is -6.5 dBm (model), with the LNA's IIP3 at 347 mV peak at RX.
   * - D1
     - Rows that bind on the extracted core would be judged on schematics. With 0.7 pF at ANT on the schematic, S11 is near -12 dB and passes; if the drawn core brings 1.4 pF, S11 is near -6.5 dB and the row is missed while DRC and LVS pass.
     - high
     - The drawn switch and LNA get their layout keys in the configuration, so the receive, match and noise benches simulate the extracted netlists. Until the core was drawn each of those rows stood in the pending list as judged on the schematic.
     - conversion_gain, s11 and noise_figure at every corner on the extracted switch and LNA.
   * - D2
     - The abort test can pass without any signal block having left sleep. An ENABLE drop during fast charge checks only the bias, and a block that keeps a charged gate after a real wake-up would pass.
     - medium
     - ENABLE falls between the rise of rx_en and ready. The acceptance bench prints abort_sleep_ua only when every block drew at least half its operating current at the drop and more than ten times its own current after the drop, ready was still low, and the switch gate is low afterwards. The figure is the sum of the four block currents averaged from 2.0 to 2.8 us.
     - acceptance at every corner (rows abort_to_sleep and function); tests/test_acceptance.tcl runs the bench on a stub chain around the real sequencer, with a clean case, an LNA that never wakes and a switch gate held high, the last two of which must print no figure.
   * - D3
     - A typical V_X + I1 R1 of 0.6 V leaves M1 no drain-source voltage at the fast, hot, 1.08 V crossing, where drops grow by 1.8.
     - medium
     - The typical V_X + I1 R1 is held to (1.08 V - Vdsat1) / 1.8, about 0.5 V, and the LNA is run at that crossing.
     - The own row cg_headroom of signoff/ortal_crossings.toml at the fast, hot, 1.08 V crossing (0.32 V of margin).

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
     - None needed. The model bench fits the mixer's compression with its LO buffer at every corner, and at tt the mixer's IIP3 is 482 mV peak at its input, 157 mV referred to the antenna, the chain's limit, with the chain at -6.5 dBm (model) against the -16 dBm row. The bleed ratio stays.
     - The iip3 row at every corner (model bench); the planted fault mixer_bleeder_width, caught by mixer_rf_headroom, moves the chain's IIP3 to -7.0 dBm at tt (make fault-model).
   * - M2
     - The bleeder's channel noise enters the common node and is commutated to the IF like the signal. A .noise run on the mixer at tt with the LO held static gave it 31% of the mixer's output noise, more than the transconductor and its degeneration together. No budget line carries it, and the noise-figure row covers only the switch and LNA, so no binding row moves. The chain noise figure is estimated to rise by about 0.6 dB at tt.
     - low
     - The datasheet carries the mixer's lines in the noise budget and states the chain noise figure as a double-sideband estimate from .noise with the switches static, 9.4 dB at tt extracted, of which the bleeder costs 1.2 dB. Source degeneration of the bleeder (about 80 ohm, 0.1 V) would cut its noise current by about 40%, and is left for a later revision.
     - The datasheet's noise section, from the chain_noise bench (make datasheet-figures).

Review of the first landing
---------------------------

The first whole chain on the schematic was read as at a design review: the cells, the top, the benches, the sequencer and the CI log, with short single-corner runs of scratch copies to settle each case, and a scouting of the drawn core in Magic on scratch cells. The fixes below are what was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The input MIM's bottom-plate capacitance was missing from the schematic. Drawn as the generator allows, the 15 pF input capacitor adds 80 to 125 fF at X, and 110 fF at X moves S11 from -10.18 to -9.29 dB at tt.
     - high
     - Every MIM is drawn in the schematic as the layout's units of 25 or 26 um (CINPUT 16 units for 15 pF, CGATE1 4, CGATE2 8, CGATE3 2), with nothing under CINPUT. The plate capacitance comes from the extraction, which the chain's rows simulate, and the LNA's estimated wire loads are gone. The drawn LNA adds 943 fF of wiring, and S11 goes from -10.39 dB on the schematic to -9.83 dB extracted at tt.
     - s11, noise_figure and conversion_gain on the extracted core at the five corners, and lna_match on the extracted LNA.
   * - L2
     - The LO buffer's tail had 33 mV above saturation at tt and -3 mV at slow-hot-fast-passives, so the LO swing followed the supply.
     - medium
     - The input bias lift is 0.38 V at tt (RCM 20.7 kohm), and the feeds are 1 um long. The tail has 0.20 V of margin at tt and 0.041 V at slow-hot-fast-passives.
     - lo_tail_headroom in signoff/ortal_crossings.toml at tt and the four crossings.
   * - L3
     - The bias core's M14 was 30 mV into triode and M11 at its edge at slow-hot-fast-passives, the unit devices at -5 mV at ss_cold, and block currents rose 12 to 27% from 1.08 to 1.32 V, which the locked corners never show.
     - medium
     - Core PMOS of 32 by 2 um, unit devices of W/L 4, cascodes of 24 by 1 um, and M32 cascoding M14, so the reference moves 1.9% from 1.08 to 1.32 V at ss_cold instead of 10%. The LNA's PMOS mirrors are 0.6 um long, which takes M2's own part of its supply sensitivity from 12% to 9.5% at ss_cold (1 um delayed the LNA's wake-up by 74 ns). The mixer's and LO buffer's mirrors are 1 um long. From 1.08 to 1.32 V at ss_cold the LNA's M2 now rises 15%, the mixer transconductor 16% and the LO tail 9% (schematic, headroom bench), since their short signal devices still see the supply at their drains. The own rows judge S11 and the noise figure at both supplies.
     - Headroom rows of signoff/ortal_crossings.toml; the own rows s11_both_supplies and noise_figure_both_supplies run the match and noise benches at 1.08 and 1.32 V at every corner.
   * - L4
     - RX floated in sleep and kicked the LNA at rx_en, leaving 16 ns of margin to ready at tt.
     - medium
     - RRETURNRX, 2.9 kohm from RX to VSS in the switch, recharges the input capacitor in 45 ns. It costs 0.07 dB of noise figure at tt.
     - The wakeup bench prints each block's settling time and ready for both ENABLE phases. At tt the mixer settles 58 ns before ready (schematic, signoff sim wakeup at tt).
   * - L5
     - The wake-up figure passed with a block that never woke, because the operating-point copy is the same netlist.
     - high
     - The settling finder prints no figure unless each block ends above ten times its own sleep current and above a quarter of its typical hand-calculated current (bias 25 uA, LNA 2.5 mA, mixer 0.5 mA, LO buffer 0.75 mA), in wakeup and in both rewakes of acceptance.
     - tests/test_settle.tcl (a block dead in both copies, one under its floor, one just over it) and the stub cases wakeup_stub_lna_dead and acceptance_stub_lna_dead in tests/test_acceptance.tcl.
   * - L6
     - Wake-up was timed at one phase of ENABLE to the clock, 10 ns before an edge.
     - low
     - Both benches wake a second time with ENABLE 1.2 ns after an edge, after a sleep of about 1 us, and the worse wake-up is the figure. At tt it is 20 ns later than the first.
     - wakeup, function and function_typical at every corner; the stub cases wakeup_stub and wakeup_stub_swapped check the worse is taken in both orders.
   * - L7
     - The start-up bench loaded the bias with PMOS stand-ins and compared one output, and the mixer bench fed its cells from ideal 20 uA sinks.
     - medium
     - The start-up bench loads each bias output with its real block (LNA, mixer and LO buffer) and prints a ratio for each. The mixer's compression run in the model bench is fed by ortal_bias.
     - bias_startup at every corner, tests/test_startup.tcl with three outputs of known ratio.
   * - L8
     - The documents claimed coverage that the runs did not give.
     - low
     - The README and this table say what each run covers. The mixer bench was replaced by the model bench's compression runs, which feed the iip3 and model_gain rows. The chain_noise and switch_compression benches are read by no row, so signoff does not run them, and the README says so.
     - This table and the README.
   * - L9
     - Measurement tests were missing: S11 with a missing or garbled input, sleep current beyond a clean stub, the abort with ready already high, the tone-off pair at ss_cold.
     - low
     - Cases match_no_current and match_open_antenna, wakeup_stub_lna_dead, acceptance_stub_ready_high, and make tone-off-cold for the pair at ss_cold, which costs about 8 CPU minutes and stays out of CI.
     - tests/test_benches.tcl, tests/test_acceptance.tcl, and the tone-off-cold run recorded in the README.
   * - L10
     - Sizing comments that did not hold, and an own row at a crossing that guarded little.
     - low
     - Every sizing comment was checked against the operating point and corrected, and the crossing rows are aimed at the tight branches (LO tail, mixer transconductor, bias M11, M14 and units).
     - The schematics and signoff/ortal_crossings.toml.
   * - L11
     - The switch compresses near +2 dBm, as the off arm's devices conduct once ANT swings below about -0.4 V.
     - low
     - No receive row needs more. The datasheet states it, and a transmit path needs biased or stacked arms. Measured on the extracted switch alone with RX in 50 ohm, 1 dB of compression is reached near +10 dBm at tt and +8.5 dBm at ss_hot, well above the +2 dBm that the review estimated.
     - The datasheet, from the switch_compression bench (make datasheet-figures).
   * - L12
     - Schematics were typed out by a schematic writer as grids joined by labels.
     - medium
     - Every leaf cell is drawn in xschem by its topology, with wires. netgen matched each drawn cell against the typed-out netlist before any change, and the writer and its test were deleted.
     - The schematics themselves.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Extraction writes one device per finger, so an extracted receive run costs about four times the schematic's CPU and CI would need about 380 CPU minutes.
     - high
     - layout/extract.tcl extracts capacitance with Magic and merges each device's fingers into one instance with w and ng, and the drawn cells are signed off on it through the extracted key.
     - The CPU table in the README, measured in CI.
   * - P2
     - Headroom and noise-share figures name schematic devices and fail on an extracted netlist.
     - medium
     - The binding benches read node voltages only. Headroom and noise shares moved to signoff/ortal_crossings.toml on the schematic.
     - The headroom and noise_cancelling rows of that configuration, and the shares recorded at tt.
   * - P3
     - A 5 pF input capacitor uses up the S11 margin.
     - medium
     - The input capacitor stays near 15 pF as a 4 by 4 array of 25 um units with nothing under it.
     - s11 and lna_match on the extracted LNA.
   * - P4
     - lna_match cannot pass if the bias and mixer are cells of its configuration.
     - medium
     - signoff/ortal_lna.toml lists ortal_lna alone, and its deck includes the built netlists of ortal_bias, ortal_mixer and ortal_lobuf.
     - lna_match.
   * - P5
     - A crossing case cannot be kept as a row of ortal.toml, since a row's at reaches vdd and temp but not the passives.
     - medium
     - signoff/ortal_crossings.toml, of kind models on the schematic, with tt and the four crossings as corners, holds the headroom rows. make crossings runs match, noise, startup, wakeup and receive there once, outside CI.
     - Those rows in CI, and doc/crossings.rst.

Review of the signed-off specification
--------------------------------------

Every row was met in CI and every configuration ended SIGNOFF PASS when the drawn core, its extraction, the benches, the sign-off set-up, the model, the logic and the datasheet were read again, with single-corner runs of scratch copies to settle each case. The review found the signed-off figures of the drawn switch and LNA better than their layout. Case V12 was found later, in the sequencer's RTL alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The merged extraction wrote ``pre_layout=0``, with which the kit's model shortens its overlap length and expects an extractor to add the gate-to-contact fringe, so it dropped about a third of the device capacitance (M1's Cgg 124 fF against 187 fF finger by finger) and lna_match read -9.69 dB at ff_hot against -8.23 dB. The documents blamed per-finger model terms.
     - high
     - ``layout/extract.tcl`` writes ``pre_layout=1`` on each merged device, and the drawn cells' own configurations sign off on signoff's RC extraction, finger by finger, with no ``extracted`` key. The notes now give the right reason.
     - Every chain row of ``signoff/ortal.toml`` on the merged extraction, and lna_match and trsw_match on RC extraction at the five corners, in CI.
   * - V2
     - The LNA's ground and supply carried sixteen times the kit's current limit, and under RC extraction the noise figure was 7.52 dB at tt and 8.35 dB at ss_hot against the 6 dB row. Capacitance-only extraction hid it.
     - high
     - Every supply and ground wire and via of the LNA is sized to the kit's limits at ff_hot, with VSS pins at the ground points of M2, RDEGEN and RRETURN joined on TopMetal1, each reference on its device's ground and VDD on TopMetal1. The signal nets were then made wide as well: M2's gate is fed from both contact rows, M1's and M3's gates on wide runs, X on a Metal5 plate. The switch's ANT and RX bands run on three metals. The noise figure on RC extraction is 5.79 dB at ss_hot, under the 6 dB row at every corner but 0.29 dB short of the 0.5 dB margin, which is listed in ``signoff/pending``. The table of branches and the steps are in the failure notes.
     - ``signoff/ortal_rc.toml`` (switch and LNA on RC extraction, the rest on the schematic): S11, the noise figure at the specification's limits and the switch-and-LNA gain floor at the five corners, in CI; ``make receive-rc`` for the conversion gain.
   * - V3
     - Bias M12 and M32 and the LO buffer's MCMFEED sat out of saturation at tt and the hot corners with no row watching them, and the LO buffer's input bias hung on MCMFEED.
     - medium
     - The bias core's unit devices, mirror and cascodes were resized so M12 and M32 saturate at the nine corners. The LO buffer's input bias is fed from VDD through a resistor and a sleep switch, and its tail is twice as wide, so no current source is left setting it.
     - The headroom rows bias_m12_headroom and bias_m32_headroom, and the LO tail and pair rows, of ``signoff/ortal_crossings.toml`` at tt and the four crossings, in CI. The locked corners were run once on a scratch copy.
   * - V4
     - Statements that no longer held: the replica mirror's size, the cancelling note that left out RDEGEN, and the per-finger reason of V1.
     - low
     - Corrected in the failure notes, the schematic's comments and the README. The cancelling note now reads gm3 R1 4.2 with RDEGEN against gm2 Rp 2.8 at DC, after the change of R_ret and R1 for noise.
     - Reading of the documents against the netlists.
   * - V5
     - The mixer fault was caught by 2 mV of headroom at one crossing, on the schematic, and its move of the model stayed inside the corner spread.
     - medium
     - Not changed here. The mixer's own gain row and its drawn cell come with the drawing of the mixer, where the fault is replaced by a slip in the schematic and the layout together.
     - Listed in ``signoff/pending`` as a part still to build.
   * - V6
     - The headroom and noise-share benches had no tests, and the acceptance bench's worse-of-two pick was tested in one order only.
     - medium
     - ``tests/test_headroom.tcl`` runs the deck's own margin lines on a kit NMOS and PMOS in saturation and in triode, and a misnamed device must print nothing. ``tests/test_noise_shares.tcl`` runs the shares on a resistor stub with unequal hand values, and found that a missing device printed the previous part's share, which the deck no longer does. The acceptance stub runs with the worse phase first too.
     - Those tests, in CI.
   * - V7
     - The chain noise estimate held the mixer's switches with ideal DC sources and left the LO buffer's outputs open.
     - low
     - The datasheet says so beside the figure. The buffer's inputs are AC-coupled, so a static input cannot steer it, and its own output noise is not in the estimate.
     - The datasheet's noise section.
   * - V8
     - "DRC clean" did not say which rule groups ran, and the antenna rules never ran.
     - low
     - The README and datasheet name the groups that signoff runs (the kit's main deck on front and back end, and its extra rules; no density and no antenna rules). ``make antenna`` runs the kit's antenna deck on each drawn cell. It found M2's gate on CGATE2's Metal5 plates at a cumulative ratio of 252 (Ant.b), fixed by an antenna diode on GATE_M2 drawn in the schematic and the layout.
     - ``make antenna``, recorded in the README.
   * - V9
     - The switch's fit was V(RX) against half the source EMF with the LNA as load, so its expansion was the LNA's input impedance.
     - high for the datasheet
     - The first stage is split in two: an input stage from half the EMF to the ANT node, and the switch from ANT to RX, fitted from V(ANT).
     - The model bench at every corner (model_gain and iip3), and tests/test_model.tcl.
   * - V10
     - The cubic fits ran into compression (LNA 0.79 dB, mixer 1.41 dB at the top step), so a3 depended on where the steps stopped.
     - medium
     - Each compression run has fixed low steps and one top step where the cubic through them predicts 0.5 dB of compression, never above the old top, and the bench fails if the low steps already pass 0.5 dB. The LNA's a3 still moves with the range, because it has a strong fifth-order term (-37 /V^2 fitted to 0.44 dB, -52 /V^2 from a quintic); no row moves.
     - The model bench's printed top-step compressions at every corner, and tests/test_model.tcl.
   * - V11
     - Datasheet figures that differed from their runs.
     - low
     - Every figure of the datasheet is taken again from its run, which it names.
     - The datasheet.
   * - V12
     - With ENABLE low from time zero and the clock stopped, RST_N left all seven outputs unknown in Icarus.
     - low
     - The clear is computed in an always_comb.
     - The reset test's case with ENABLE low from time zero.
