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

Conversion gain, S11 and the noise figure are simulated with the T/R switch and the LNA from their extracted layouts (capacitance only, with each device's fingers merged, see below) and the mixer, LO buffer and bias from their schematics, with the kit's junction areas and estimated wire loads between the blocks. signoff's table labels these "on the schematic", since part of the chain is. Every other figure comes from the same netlists. IIP3 comes from the Verilog-A model, fitted by the model bench at each corner on the same netlists. All come from `.ci/run` on a clean clone of commit cd25ccf (2026-12-25), over the five locked corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, resistors and capacitors wcs), ff_cold and ff_hot (1.32 V, -40 and 85 C, bcs).

| Row | Specification | Worst (corner) | Typical | Status |
|---|---|---|---|---|
| Wake-up, ENABLE to ready with every block current within 2%, worse of two ENABLE phases | 2 us or less | 0.844 us (ss_cold) | 0.844 us | met, and the 1 us stretch too |
| Conversion gain, antenna to IF | 10 dB or more | 16.5 dB (ss_cold) | 18.2 dB | met, switch and LNA extracted |
| S11, 2.40 to 2.48 GHz | -7 dB or less | -9.48 dB (ss_cold) | -9.83 dB | met, switch and LNA extracted |
| Noise figure, switch and LNA at 2.44 GHz | 6 dB or less | 5.23 dB (ss_hot) | 4.47 dB | met, switch and LNA extracted; the 4.5 dB stretch is missed at ss_hot and ff_hot (4.82 dB) |
| IIP3 of the chain, model | -16 dBm or more | -6.99 dBm (ff_cold) | -6.47 dBm | met |
| Active power, typical | 24 mW or less | | 18.4 mW | met |
| Sleep current, ff_hot | 10 uA or less | 1.83 uA (ff_hot) | | met |
| Clean wake-up after an aborted one, worse of two ENABLE phases | 2 us or less | 0.844 us (ss_cold) | 0.844 us | met |
| Current after the abort, before the second wake-up | 10 uA or less | 1.83 uA (ff_hot) | 0.035 uA | met |
| Bias start-up after a slow ramp, each of the three outputs against the pinned copy | 0.98 to 1.02 | 1.00 | 1.00 | met; the start-up fault fails it |
| Model gain against transistors | 1 dB or less | 0.47 dB (ss_cold) | 0.19 dB | met |
| Sequencer self-checking bench, failed checks | 0 | 0 | | met (no corner) |
| Sequencer reset test in Icarus, unknown outputs | 0 | 0 | | met (no corner) |
| Sequencer OpenROAD flow, routing violations | 0 | 0 | | met |
| Sequencer setup slack, slow and fast corners, 5% derate | 0 ns or more | 14.16 ns | | met |
| Sequencer hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.122 ns | | met |

The project's own rows in the same run:

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| S11 at 1.08 and 1.32 V at every corner | -7 dB or less | -9.48 dB (ss_cold, 1.08 V) | met |
| Noise figure at 1.08 and 1.32 V at every corner | 6 dB or less | 5.23 dB (ss_hot, 1.08 V) | met |
| S11 under mismatch, each of 10 fixed-seed samples at tt | -7 dB or less | -9.73 dB | met |

For information: the noise figure under mismatch is 4.70 dB (mean plus three sigma of 10 fixed-seed samples at tt), and the switch and LNA gain has a sigma of 0.15 dB. With the tone off, the 2 MHz bin is 0.63% of its tone-on value at tt (0.163 mV against 25.7 mV, tests/test_receive_silent.tcl in the same run), and 0.49% at ss_cold (`make tone-off-cold` on commit b423f1e, 0.105 mV against 21.25 mV).

### Drawn cells

Each drawn cell has a configuration of its own, signed off in the same run on its extraction with fingers merged:

| Cell | DRC, LVS | S11 alone, worst (corner) | LU.b, worst distance to a tie | Wide-metal errors | Area |
|---|---|---|---|---|---|
| ortal_trsw | clean, matched | -20.3 dB (ss_hot), RX and TX in 50 ohm | 1.69 um | 0 | 559 um2 |
| ortal_lna | clean, matched | -9.69 dB (ff_hot), biased by ortal_bias and loaded by the mixer | 2.44 um | 0 | 45,127 um2 |

The extraction adds these capacitances at the input nodes, to every other net (to VSS in brackets): ANT 59 fF (3 fF), of which 32 fF lies across the closed series device to RX; RX 46 fF (8 fF) in the switch and 65 fF (22 fF) at the LNA's input plate; X 244 fF (112 fF from the input MIM's bottom plate). The drawn LNA adds 943 fF of wiring in all, and costs 0.6 dB of S11 at tt against its schematic (-10.39 dB).

signoff's own extraction writes each finger as an instance, and the kit's model then adds its fringe and junction terms once per finger, so with the same wiring it reads lna_match 1.4 dB worse (-8.30 dB at ff_hot) and costs 3.4 times the CPU of a receive run. The cells are signed off on `layout/extract.tcl`, which merges the fingers into one instance with w and ng as the schematic writes it, and which signoff checks against the schematic and against Magic's capacitance. The kit's KLayout deck passes LU.b for a whole N+ polygon when any part of it is near a tie, and with its default shielding it misses a wide line facing another wide line, so `layout/rules.tcl` measures both rules on every part of the shapes.

### Planted faults

Each is a patch in `tests/faults/` that `signoff run` applies to a copy, and each was caught in the CI run above.

| Fault | Slip | Caught by |
|---|---|---|
| bias_startup_open | the drain wire of the bias start-up device M25 ends on a net of its own instead of the PMOS mirror gate | bias_startup, at four corners (leakage starts the core at ff_hot) |
| mixer_bleeder_width | the mixer's PMOS bleeder entered as 5 um in 5 fingers instead of 50 um in 50 | mixer_rf_headroom in `signoff/ortal_crossings.toml`, whose margin falls from +70 mV to -2 mV at slow-hot-fast-passives |
| trsw_return_via | the via that joins RX to the return resistor RRETURNRX left out of the switch layout | LVS of ortal_trsw |
| sequencer_clear_reset_only | the sequencer's output registers cleared asynchronously by RST_N alone, no longer by ENABLE low, so they stay high while the clock is stopped | logic_bench (775 failed checks) |

The mixer fault also moves the model. `make fault-model` at tt, run on the sources of commit 248f399, gave these model bench figures for the project and the patched copy (the fits and the chain gain from transistors with the switch and LNA extracted, the IIP3 and model gain from the model):

| Figure | Project | With the fault |
|---|---|---|
| Mixer gain, LNA_OUT to IF | 8.42 dB | 8.80 dB |
| Mixer IIP3 at its input | 482 mV | 457 mV |
| Chain IIP3, model | -6.47 dBm | -6.99 dBm |
| Model conversion gain | 18.00 dB | 18.54 dB |
| Transistor chain conversion gain | 18.18 dB | 18.59 dB |

The narrow bleeder leaves the switches nearly the whole transconductor current, so the gain rises a little and the IF loads' larger drop costs linearity. No row of the chain is missed at tt, which is why the fault is caught by the headroom row.

Everything still open is listed, with its reason, in `signoff/pending`.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, builds the sequencer library for d_cosim, compiles the Verilog-A model with OpenVAF, draws and extracts the switch and the LNA, and runs the receive bench at tt |
| `make test` | runs the project's own tests (`tests/run.tcl`) and `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs match, noise, startup, wakeup and receive at tt and the four crossings, outside CI (results in `doc/crossings.rst`) |
| `make tone-off-cold` | the tone-off pair of receive runs at ss_cold, outside CI |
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

The switch and the LNA are drawn by one Magic Tcl script each (`layout/ortal_trsw.tcl`, `layout/ortal_lna.tcl`), which places the kit's generator devices and wires them, with each replica beside its device, the LNA's mirror fingers interdigitated and nothing under the input MIM. `layout/extblock.tcl` adds the EXTBlock layer over each resistor body, which Magic leaves out, and `layout/extract.tcl` extracts capacitance and merges fingers. `make` builds both into `build/layout/`.

The benches in `tb/` are plain ngspice decks:

| Bench | Circuit | Figures | Configuration |
|---|---|---|---|
| receive | ortal_rx enabled, -40 dBm tone at 2.442 GHz and the LO at 2.440 GHz through 50 ohm | conversion_gain_db, active_power_mw, if_bin_mv | ortal |
| match | ortal_rx enabled, LO static, .ac | s11_db | ortal |
| noise | ortal_rx enabled, LO static, .noise and .ac at LNA_OUT | nf_db, gain_db | ortal |
| wakeup | ortal_rx and the sequencer from sleep, with an operating-point copy, waking once 10 ns before a clock edge and once 1.2 ns after one | wakeup_us, sleep_ua, each block's settling time | ortal |
| acceptance | as wakeup, ENABLE dropped between rx_en and ready with the clock stopped, then two clean wake-ups at the two phases | abort_sleep_ua, rewake_us | ortal |
| startup | bias on a slow supply ramp with FAST_CHARGE low, each output loaded by its real block, against a copy pinned at its operating point | current_ratio, one for each output | ortal |
| headroom | ortal_rx enabled, operating point | drain-source margins, IF offset | ortal_crossings |
| noise_shares | as noise | each device's share of the output noise | ortal_crossings |
| trsw_match | switch alone in receive, RX and TX in 50 ohm, .ac | s11_db | ortal_trsw |
| lna_match | LNA alone from 50 ohm, biased by ortal_bias, loaded by the mixer | s11_db | ortal_lna |
| rules | command: `layout/rules.tcl` on the built GDS | lub_worst_um, wide_metal_errors | ortal_trsw, ortal_lna |
| model | command: `tb/model.tcl` runs `compression_rf` (switch and LNA in ortal_rx, LO static, tone stepped from -40 to -10 dBm), `compression_mixer` (LO buffer and mixer fed by ortal_bias, through the LNA's load resistor, 30 to 200 mV), fits a gain and a cubic to each block, runs `model_tones` (the Verilog-A model, one tone for the gain and two for IIP3) and `receive` on transistors | iip3_dbm, gain_error_db, and each block's fit | ortal |
| sequencer_tb | command: Icarus, self-checking bench of the sequencer around a model of the blocks' enables and settling | failures | ortal, no corners |
| sequencer_reset | command: Icarus, 64 copies of the sequencer with their inputs at 0, 1, X and Z through reset | unknown_outputs | ortal, no corners |
| sequencer_flow | command: `flow/run.tcl`, the kit's stock OpenROAD flow on the sequencer at the slow and fast corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns | ortal, no corners |
| chain_noise | switch, LNA and mixer with the mixer's switches held static, .noise at LNA_OUT and at the IF | chain noise figure estimate and the mixer's lines | ortal, read by no row, so `signoff run` does not run it (`make datasheet-figures`) |
| switch_compression | switch alone, RX and TX in 50 ohm, tone stepped from -10 to +14 dBm | gain and compression at each step | ortal_trsw, read by no row (`make datasheet-figures`) |

Headroom and noise shares read devices by their schematic names, so they run in `signoff/ortal_crossings.toml`, on the schematic, at tt and the four crossings that the specification's ranges allow (slow, cold and 1.32 V; fast, hot and 1.08 V; slow and hot with fast passives; fast and cold with slow passives). In the same CI run its least margins were 0.039 V (bias M11) and 0.041 V (LO tail) at slow-hot-fast-passives, and the common-gate device's share of the LNA's output noise was at most 1.9%, which shows the cancelling at work. In that run the shares at tt were M2 0.20, R_ret 0.11, R1 0.11, RL 0.08, switch 0.06 and M3 0.03, with the source at 0.38, and the mixer's differential IF offset under mismatch had a sigma of 9.7 mV at tt (10 fixed-seed samples), all on the schematic.

Conversion gain is the 2 MHz component of the differential IF voltage over one IF period from the operating point, against half the EMF of the 50 ohm antenna source. The noise figure uses the IEEE definition, with the source resistor's noise taken at 290 K at every corner. Wake-up runs from the rise of ENABLE until READY is high and every block's supply current stays within 2% of the operating-point copy, and a block that ends below ten times its sleep current or a quarter of its typical current gives no figure.

Design notes are in `doc/design_review.rst` (the reviews and what covers each fault), `doc/failures.rst` (each design failure with its cause and fix) and `doc/crossings.rst` (the crossing runs).

## CPU time

These were measured on the 8-core machine that CI runs on, in single runs of `signoff sim` at tt (commit 076e66b for the first six rows, whose benches differ from the final ones only in how a failed measure is cleared, and the sources of commit 248f399 for the model bench), and in the CI run above.

| Run | Plan (CPU min each) | Measured (CPU min each) |
|---|---|---|
| receive at tt, one IF period with the LO running, switch and LNA extracted with fingers merged | 4 | 3.8 (226 s); during design a run with every cell on the schematic took 3.2, and one with signoff's finger-by-finger extraction of the LNA 11.1 |
| wakeup at tt, two wake-ups | 0.3 | 0.5 |
| acceptance at tt, abort and two wake-ups | 0.3 | 0.8 |
| match at tt with its two supplies and 10 mismatch samples | 0.1 | 0.2 |
| noise at tt, likewise | 0.1 | 0.2 |
| startup at tt | 0.1 | 0.1 |
| model at tt: switch and LNA compression, mixer compression (three steps of 550 ns), the receive chain, and the model | 10 | 10.0 (597 s), of which the mixer's steps take about 7 and the chain about 3 |
| sequencer_tb, sequencer_reset | | under 0.1 each |
| sequencer_flow, the OpenROAD flow with two threads | | 1.6 (95 s CPU, 59 s of wall time in CI) |
| `signoff run signoff/ortal_crossings.toml`, every corner | | 0.2 |

The whole CI run (`.ci/run` on a clean clone of cd25ccf with an empty HOME) took 20.2 min of wall time and 90.7 CPU min: the build with both layouts and the model, the project's 168 tests with the tone-off pair of receive runs at tt, and `signoff run` on the four configurations (the chain's spec checks took 961 s of wall time, most of it the model bench's five corners in parallel). An earlier CI run on commit 396ef2c, whose benches differ only in how the model bench checks a printed number, took 17.6 min and 79.5 CPU min and gave the same figures to the digits given here, so the time moves by about 15% from run to run. On a 2-core machine the same work would take about 45 min of wall time, within the 120 CPU min that the plan allows.
