# Ortal

Ortal is a duty-cycled 2.4 GHz receive front end in IHP SG13G2, built from 1.2 V sg13_lv MOS only. The antenna passes a series-shunt T/R switch into an inductorless noise-cancelling LNA, and a single-balanced active mixer turns a 2.442 GHz tone into a 2 MHz low IF on resistor-capacitor loads. A CML buffer squares up the 2.440 GHz LO for the mixer. A beta-multiplier bias with start-up and a fast-charge switch feeds every block, and a SystemVerilog sequencer on a 32 MHz clock wakes the blocks in order, from sleep to full bias in under 2 us.

```
          TX (50 ohm, unused)
           |
ANT --[ortal_trsw]-- RX --[ortal_lna]-- LNA_OUT --[ortal_mixer]-- IFP, IFN
           |                |                      |
      RX_EN, TX_EN       EN_LNA          EN_MIX, LOP, LON
                                                   |
LO_INP, LO_INN ---------------------------[ortal_lobuf]-- EN_LO
[ortal_bias] -- EN_BIAS, FAST_CHARGE in, bias sink currents out to LNA, mixer, LO buffer
[ortal_sequencer] (RTL) -- CLK 32 MHz, ENABLE, RST_N in, every EN and READY out
```

## Results

Conversion gain, S11 and the noise figure are simulated with the T/R switch and the LNA from their extracted layouts (capacitance only, with each device's fingers merged and `pre_layout=1`, see below) and the mixer, LO buffer and bias from their schematics, with the kit's junction areas and estimated wire loads between the blocks. signoff's table labels these "on the schematic", since part of the chain is. Every other figure comes from the same netlists. IIP3 comes from the Verilog-A model, fitted by the model bench at each corner on the same netlists. All come from `.ci/run` on a clean clone of commit efc73a2 (2026-12-25), over the five locked corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, resistors and capacitors wcs), ff_cold and ff_hot (1.32 V, -40 and 85 C, bcs).

| Row | Specification | Worst (corner) | Typical | Status |
|---|---|---|---|---|
| Wake-up, ENABLE to ready with every block current within 2%, worse of two ENABLE phases | 2 us or less | 0.948 us (ss_cold) | 0.844 us | met, and the 1 us stretch too |
| Conversion gain, antenna to IF | 10 dB or more | 15.56 dB (ss_cold) | 17.10 dB | met, switch and LNA extracted |
| S11, 2.40 to 2.48 GHz | -7 dB or less | -7.72 dB (ss_cold) | -7.90 dB | met, switch and LNA extracted |
| Noise figure, switch and LNA at 2.44 GHz | 6 dB or less | 5.27 dB (ss_hot) | 4.45 dB | met, switch and LNA extracted; the 4.5 dB stretch is missed at ss_hot and ff_hot (4.75 dB) |
| IIP3 of the chain, model | -16 dBm or more | -6.75 dBm (ss_cold) | -5.12 dBm | met |
| Active power, typical | 24 mW or less | | 18.5 mW | met |
| Sleep current, ff_hot | 10 uA or less | 1.73 uA (ff_hot) | | met |
| Clean wake-up after an aborted one, worse of two ENABLE phases | 2 us or less | 0.948 us (ss_cold) | 0.844 us | met |
| Current after the abort, before the second wake-up | 10 uA or less | 1.73 uA (ff_hot) | 0.033 uA | met |
| Bias start-up after a slow ramp, each of the three outputs against the pinned copy | 0.98 to 1.02 | 1.00 | 1.00 | met; the start-up fault fails it |
| Model gain against transistors | 1 dB or less | 0.24 dB (ss_cold) | 0.18 dB | met |
| Sequencer self-checking bench, failed checks | 0 | 0 | | met (no corner) |
| Sequencer reset test in Icarus, unknown outputs | 0 | 0 | | met (no corner) |
| Sequencer OpenROAD flow, routing violations | 0 | 0 | | met |
| Sequencer setup slack, slow and fast corners, 5% derate | 0 ns or more | 14.16 ns | | met |
| Sequencer hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.122 ns | | met |

The project's own rows in the same run:

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| S11 at 1.08 and 1.32 V at every corner | -7 dB or less | -7.65 dB (ss_cold, 1.32 V) | met |
| Noise figure at 1.08 and 1.32 V at every corner | 6 dB or less | 5.27 dB (ss_hot, 1.08 V) | met |
| S11 under mismatch, each of 10 fixed-seed samples at tt | -7 dB or less | -7.80 dB | met |
| S11, switch and LNA on signoff's RC extraction (`signoff/ortal_rc.toml`) | -7 dB or less | -7.96 dB (ss_cold) | met |
| Noise figure, switch and LNA on RC extraction | 6 dB or less | 5.79 dB (ss_hot) | met |
| Switch and LNA gain on RC extraction, half the source EMF to LNA_OUT | 4 dB or more | 7.35 dB (ss_cold) | met |
| Noise figure on RC extraction with 0.5 dB of margin (stretch) | 5.5 dB or less | 5.79 dB (ss_hot) | missed, listed in `signoff/pending` |

The noise figure on RC extraction is 4.94 dB at tt, 4.62 dB at ss_cold, 4.13 dB at ff_cold and 5.29 dB at ff_hot. The 4 dB floor on the switch and LNA gain is what the chain's 10 dB needs when the mixer gives the 6 dB of its gain budget.

For information: the noise figure under mismatch is 4.70 dB (mean plus three sigma of 10 fixed-seed samples at tt), and the switch and LNA gain has a sigma of 0.15 dB. With the tone off, the 2 MHz bin is 0.74% of its tone-on value at tt (0.167 mV against 22.65 mV, tests/test_receive_silent.tcl in the same run). `make tone-off-cold` gave 0.49% at ss_cold on commit b423f1e, before the changes of this release, and was not run again.

The receive bench on RC extraction (`make receive-rc`, outside CI, on the sources of commit efc73a2) was meant to give the conversion gain with the switch and LNA finger by finger with wire resistance. Neither corner finished within the bench's 90 minutes, which now stand at 240 for the next run, so no RC figure is recorded:

| Corner | Merged extraction (CI run) | RC extraction |
|---|---|---|
| tt | 17.10 dB | not finished: ngspice had not ended after signoff's 90 minutes |
| ss_cold | 15.56 dB | not finished: ngspice had not ended after signoff's 90 minutes |

The switch and LNA lose 0.67 dB of gain from the merged to the RC extraction at tt and 0.61 dB at ss_cold in the noise bench (8.79 against 8.13 dB, and 7.96 against 7.35 dB), so the chain on RC extraction should keep more than 14 dB at ss_cold against the 10 dB row, but that figure is an estimate, not a run.

### Drawn cells

Each drawn cell has a configuration of its own, signed off in the same run on signoff's RC extraction, finger by finger with wire resistance:

| Cell | DRC, LVS | S11 alone, worst (corner) | LU.b, worst distance to a tie | Wide-metal errors | Antenna rules | Area |
|---|---|---|---|---|---|---|
| ortal_trsw | clean, matched | -19.13 dB (ss_hot), RX and TX in 50 ohm | 1.69 um | 0 | clean | 559 um2 |
| ortal_lna | clean, matched | -7.83 dB (ss_cold), biased by ortal_bias and loaded by the mixer | 2.44 um | 0 | clean | 45,288 um2 |

DRC is the kit's KLayout deck as signoff runs it: the main deck on the front end and on the back end, with its recommended rules, and its extra rules. Density rules run only on a finished tile and antenna rules not at all, so `make antenna` runs the kit's antenna deck on each cell, outside CI (clean on both, on commit efc73a2). It first found M2's gate on CGATE2's Metal5 plates at an antenna ratio of about 292, which a P+ antenna diode from GATE_M2 to VDD now discharges. The kit's N+ diode to VSS would have been the usual choice, but Magic's resistance extraction crashes on it.

Every supply and ground wire and via of the LNA carries no more than the kit's limit for 11 years at 105 C at ff_hot, where its currents are highest (15.4 mA). The table of branches is in `doc/failures.rst`. The switch carries no supply current.

The merged extraction adds these capacitances at the input nodes, to every other net (to VSS in brackets): ANT 70 fF (4 fF), of which 39 fF lies across the closed series device to RX; RX 59 fF (12 fF) in the switch and 66 fF (22 fF) at the LNA's input plate; X 290 fF (115 fF, mostly the input MIM's bottom plate). The drawn LNA adds 1,142 fF of wiring in all. At tt the drawn switch and LNA cost 1.8 dB of S11 and 0.5 dB of noise figure against their schematics (-9.73 dB and 3.98 dB, `make crossings` on the sources of commit 8fa9ba2) on the merged extraction, and 1.0 dB of noise figure on RC extraction, where wire resistance in series with X and the gates adds noise as a source resistance would.

`layout/extract.tcl` merges each device's fingers into one instance with w, ng and the layout's junction areas and writes `pre_layout=1`, as the schematic does. With `pre_layout=0`, as it first wrote, the kit's model shortens its overlap length and expects the extractor to add the gate-to-contact fringe, so a third of the device capacitance was missing and the merged extraction read better than the schematic. The chain's transient benches run on this netlist because signoff's finger-by-finger one costs several times the CPU. The drawn cells themselves, and the match and noise rows of `signoff/ortal_rc.toml`, run on signoff's RC extraction, since capacitance-only extraction cannot see wire resistance. The kit's KLayout deck passes LU.b for a whole N+ polygon when any part of it is near a tie, and with its default shielding it misses a wide line facing another wide line, so `layout/rules.tcl` measures both rules on every part of the shapes.

### Planted faults

Each is a patch in `tests/faults/` that `signoff run` applies to a copy, and each was caught in the CI run above.

| Fault | Slip | Caught by |
|---|---|---|
| bias_startup_open | the drain wire of the bias start-up device M25 ends on a net of its own instead of the PMOS mirror gate | bias_startup (12 of its 13 printed values outside 0.98 to 1.02) |
| mixer_bleeder_width | the mixer's PMOS bleeder entered as 5 um in 5 fingers instead of 50 um in 50 | mixer_rf_headroom in `signoff/ortal_crossings.toml`, whose margin falls from +68 mV to -4 mV at slow-hot-fast-passives |
| trsw_return_via | the via that joins RX to the return resistor RRETURNRX left out of the switch layout | LVS of ortal_trsw |
| sequencer_clear_reset_only | the sequencer's output registers cleared asynchronously by RST_N alone, no longer by ENABLE low, so they stay high while the clock is stopped | logic_bench (775 failed checks) |

The mixer fault also moves the model. `make fault-model` at tt, run on the sources of commit 248f399, before the model bench's fits were split and stopped near 0.5 dB of compression and before the LNA and bias changes of this release, gave these model bench figures for the project and the patched copy (the fits and the chain gain from transistors with the switch and LNA extracted, the IIP3 and model gain from the model):

| Figure | Project | With the fault |
|---|---|---|
| Mixer gain, LNA_OUT to IF | 8.42 dB | 8.80 dB |
| Mixer IIP3 at its input | 482 mV | 457 mV |
| Chain IIP3, model | -6.47 dBm | -6.99 dBm |
| Model conversion gain | 18.00 dB | 18.54 dB |
| Transistor chain conversion gain | 18.18 dB | 18.59 dB |

The narrow bleeder leaves the switches nearly the whole transconductor current, so the gain rises a little and the IF loads' larger drop costs linearity. No row of the chain is missed at tt, which is why the fault is caught by the headroom row, by 4 mV at one crossing on the schematic. The review of the signed-off design asks for a slip that a gain row catches instead, which comes with the drawn mixer and is listed in `signoff/pending`.

Everything still open is listed, with its reason, in `signoff/pending`.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, builds the sequencer library for d_cosim, compiles the Verilog-A model with OpenVAF, draws and extracts the switch and the LNA, and runs the receive bench at tt |
| `make test` | runs the project's own tests (`tests/run.tcl`) and `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs match, noise, startup, wakeup and receive at tt and the four crossings, outside CI (results in `doc/crossings.rst`) |
| `make tone-off-cold` | the tone-off pair of receive runs at ss_cold, outside CI |
| `make receive-rc` | the receive bench on `signoff/ortal_rc.toml`, the switch and LNA on signoff's RC extraction, at tt and ss_cold side by side, outside CI (more than 90 CPU minutes each) |
| `make antenna` | the kit's antenna deck on each drawn cell, outside CI, with `$PYTHON_EXE` (default `/opt/eda/bin/python3`, which has the klayout module) |
| `make fault-model` | the model bench at tt on a copy with the planted mixer fault and on the project, side by side, outside CI (about 20 CPU min) |
| `make datasheet-figures` | the chain noise estimate at tt and the switch's compression at every corner, outside CI |
| `make plots` | the datasheet's PNG curves in `doc/plots/`, by `doc/plots/plots.tcl`, after a model bench run at tt (`signoff sim signoff/ortal.toml model --corner tt`), whose run folder gives the fits and signoff's own header and netlists for tt; needs gnuplot (Debian's gnuplot-nox) |

`.ci/run` installs what CI needs and calls `make test`. CI prints `signoff/pending`, the list of every row not met yet and every part not built yet.

The project needs these tools of the chip machine, used where they are installed:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- xschem, ngspice 45 with d_cosim, Verilator, OpenVAF, Icarus Verilog, Yosys with its built-in slang front end, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, Tcl 8.6 with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Design

The datasheet is `doc/datasheet.rst`.

The leaf cells are xschem schematics in `xschem/`, drawn by their topology with each size's reason beside its device. The analog top `spice/ortal_rx.spice` is hand-written and joins the cells, with one supply pin for each biased block and estimated wire loads on the nets between blocks. The sequencer is `rtl/ortal_sequencer.sv`, and `rtl/ortal_sequencer_cosim.sv` wraps it in one input vector and one output vector for d_cosim. `flow/` runs the kit's stock OpenROAD flow on it (`flow/config.mk`, `flow/constraint.sdc`, and `flow/run.tcl`, which prints the routing violations and the worst setup and hold slack over the slow and fast corners). The Verilog-A model is `model/ortal_rx.va`, and `model/fit.tcl` holds the cubic fit and the IIP3 arithmetic that the model bench uses.

The switch and the LNA are drawn by one Magic Tcl script each (`layout/ortal_trsw.tcl`, `layout/ortal_lna.tcl`), which places the kit's generator devices and wires them, with each replica beside its device and on its device's ground, the LNA's mirror fingers interdigitated and nothing under the input MIM. The LNA's ground points at M2, RDEGEN and RRETURN rise to one TopMetal1 plate with a VSS pin at each, VDD runs on TopMetal1, M2's gate is fed from both contact rows and X runs on a Metal5 plate over M1, because an ohm in series with X or M2's gate costs about 0.3 dB of noise figure. `layout/extblock.tcl` adds the EXTBlock layer over each resistor body, which Magic leaves out, and `layout/extract.tcl` extracts capacitance and merges fingers. `make` builds both into `build/layout/`.

The benches in `tb/` are plain ngspice decks:

| Bench | Circuit | Figures | Configuration |
|---|---|---|---|
| receive | ortal_rx enabled, -40 dBm tone at 2.442 GHz and the LO at 2.440 GHz through 50 ohm | conversion_gain_db, active_power_mw, if_bin_mv | ortal |
| match | ortal_rx enabled, LO static, .ac | s11_db | ortal, ortal_rc |
| noise | ortal_rx enabled, LO static, .noise and .ac at LNA_OUT | nf_db, gain_db | ortal, ortal_rc |
| wakeup | ortal_rx and the sequencer from sleep, with an operating-point copy, waking once 10 ns before a clock edge and once 1.2 ns after one | wakeup_us, sleep_ua, each block's settling time | ortal |
| acceptance | as wakeup, ENABLE dropped between rx_en and ready with the clock stopped, then two clean wake-ups at the two phases | abort_sleep_ua, rewake_us | ortal |
| startup | bias on a slow supply ramp with FAST_CHARGE low, each output loaded by its real block, against a copy pinned at its operating point | current_ratio, one for each output | ortal |
| headroom | ortal_rx enabled, operating point | drain-source margins, IF offset | ortal_crossings |
| noise_shares | as noise | each device's share of the output noise | ortal_crossings |
| trsw_match | switch alone in receive, RX and TX in 50 ohm, .ac | s11_db | ortal_trsw |
| lna_match | LNA alone from 50 ohm, biased by ortal_bias, loaded by the mixer | s11_db | ortal_lna |
| rules | command: `layout/rules.tcl` on the built GDS | lub_worst_um, wide_metal_errors | ortal_trsw, ortal_lna |
| model | command: `tb/model.tcl` runs `compression_rf` (switch and LNA in ortal_rx, LO static, tone at -40, -20, -17 and -15 dBm and one top step), `compression_mixer` (LO buffer and mixer fed by ortal_bias, through the LNA's load resistor, 30 and 60 mV and one top step), where each top step is where the cubic through the lower steps predicts 0.5 dB of compression, fits a gain and a cubic to the input stage (half the EMF to ANT), the switch (ANT to RX), the LNA and the mixer, runs `model_tones` (the Verilog-A model, one tone for the gain and two for IIP3) and `receive` on transistors | iip3_dbm, gain_error_db, and each block's fit and top-step compression | ortal |
| sequencer_tb | command: Icarus, self-checking bench of the sequencer around a model of the blocks' enables and settling | failures | ortal, no corners |
| sequencer_reset | command: Icarus, 65 copies of the sequencer through reset and a pulse of RST_N with the clock still, 64 with their inputs starting at 0, 1, X and Z and one with the clock and ENABLE low from time zero | unknown_outputs | ortal, no corners |
| sequencer_flow | command: `flow/run.tcl`, the kit's stock OpenROAD flow on the sequencer at the slow and fast corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns | ortal, no corners |
| chain_noise | switch, LNA and mixer with the mixer's switches held static, .noise at LNA_OUT and at the IF | chain noise figure estimate and the mixer's lines | ortal, read by no row, so `signoff run` does not run it (`make datasheet-figures`) |
| switch_compression | switch alone, RX and TX in 50 ohm, tone stepped from -10 to +14 dBm | gain and compression at each step | ortal_trsw, read by no row (`make datasheet-figures`) |

Headroom and noise shares read devices by their schematic names, so they run in `signoff/ortal_crossings.toml`, on the schematic, at tt and the four crossings that the specification's ranges allow (slow, cold and 1.32 V; fast, hot and 1.08 V; slow and hot with fast passives; fast and cold with slow passives). In the same CI run its least margins were 0.013 V (bias cascode M12, fast, hot and 1.08 V), 0.018 V (bias cascode M32) and 0.057 V (LO tail) at slow-hot-fast-passives, and 0.030 V (bias units) at fast-cold-slow-passives, and the common-gate device's share of the LNA's output noise was at most 2.1%, which shows the cancelling at work. In that run the shares at tt were M2 0.19, R1 0.11, R_ret 0.08, RL 0.07, switch 0.07 and M3 0.03, with the source at 0.41, and the mixer's differential IF offset under mismatch had a sigma of 12.9 mV at tt (10 fixed-seed samples), all on the schematic. tests/test_headroom.tcl and tests/test_noise_shares.tcl give these two benches known answers on kit devices and on a resistor stub.

Conversion gain is the 2 MHz component of the differential IF voltage over one IF period from the operating point, against half the EMF of the 50 ohm antenna source. The noise figure uses the IEEE definition, with the source resistor's noise taken at 290 K at every corner. Wake-up runs from the rise of ENABLE until READY is high and every block's supply current stays within 2% of the operating-point copy, and a block that ends below ten times its sleep current or a quarter of its typical current gives no figure.

Design notes are in `doc/design_review.rst` (the reviews and what covers each fault), `doc/failures.rst` (each design failure with its cause and fix) and `doc/crossings.rst` (the crossing runs).

## CPU time

These are the wall times of single runs inside the CI run of commit 61d9c4b, taken from the times of their run folders' files. Each ngspice run has one thread and the machine was otherwise idle, so its CPU time is about its wall time.

| Run | Plan (CPU min each) | Measured (min each) |
|---|---|---|
| receive at tt, one IF period with the LO running, switch and LNA extracted with fingers merged | 4.5 | 4.4 (263 s); 3.7 at ss_cold |
| wakeup at tt, two wake-ups | 0.7 | 0.8 |
| acceptance at tt, abort and two wake-ups | 0.7 | 0.8 |
| match and noise, each run | 0.1 | under 0.05 |
| startup at tt | 0.1 | 0.1 |
| model at tt: compression steps, fits, the model and the receive chain | 11 | 15.7 (939 s); 13.5 at ss_cold |
| sequencer_tb and sequencer_reset, Icarus | | under 0.01 each (0.3 s and 0.1 s) |
| sequencer_flow, the OpenROAD flow on two cores | | 1.3 of wall time |
| `signoff run signoff/ortal_rc.toml`, match and noise on RC extraction at five corners | 3 | 0.6 of wall time for all ten runs |
| `signoff run signoff/ortal_lna.toml`, DRC, LVS, RC extraction and lna_match at five corners | | 0.3 of wall time |
| receive at tt on RC extraction (`make receive-rc`, outside CI, on the sources of efc73a2) | more than 20 | more than 90 at tt and at ss_cold, where neither run finished |

The whole CI run (`.ci/run` on a clean clone of 61d9c4b with an empty HOME) took 27.1 min of wall time and 118.0 CPU min (user and system time of every process it started): the build with both layouts and the model, the project's 239 tests with the tone-off pair of receive runs at tt, and `signoff run` on the five configurations (the chain's spec checks took 1,213 s of wall time, most of it the model bench's five corners in parallel). Its figures equal those of the runs of efc73a2 (28.5 min, 119.9 CPU min, with two `make receive-rc` runs sharing the machine), 9950220 (24.8 min, 108.8 CPU min) and a188065 (21.2 min, 94.8 CPU min). The new test of the sequencer, one more Icarus run of the reset test, took 0.24 s when timed alone, and the reset test itself 0.1 s in that run. On a 2-core machine the same work would take about 65 min of wall time (half the CPU time, since the model bench's five corners then run in three rounds), within the 120 minutes that a CI run may take.
