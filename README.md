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

Every figure below comes from the schematic, with the kit's junction areas and estimated wire loads, and none yet from an extracted layout. All come from the run `signoff run signoff/ortal.toml` in CI of commit 07555a2 (2026-12-25), over the five locked corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, resistors and capacitors wcs), ff_cold and ff_hot (1.32 V, -40 and 85 C, bcs).

| Row | Specification | Worst (corner) | Typical | Status |
|---|---|---|---|---|
| Wake-up, ENABLE to ready with every block current within 2% | 2 us or less | 0.824 us (ss_cold) | 0.824 us | met on the schematic, and the 1 us stretch too |
| Conversion gain, antenna to IF | 10 dB or more | 16.9 dB (ss_cold) | 18.4 dB | met on the schematic; binds on the extracted core, not drawn yet |
| S11, 2.40 to 2.48 GHz | -7 dB or less | -9.9 dB (ff_hot) | -10.2 dB | met on the schematic; binds on the extracted core, not drawn yet |
| Noise figure, switch and LNA at 2.44 GHz | 6 dB or less | 5.14 dB (ss_hot) | 4.30 dB | met on the schematic; the 4.5 dB stretch is missed at ss_hot and ff_hot |
| IIP3 of the chain, model | -16 dBm or more | | | not measured: the model is not built yet |
| Active power, typical | 24 mW or less | | 18.2 mW | met on the schematic |
| Sleep current, ff_hot | 10 uA or less | 1.76 uA (ff_hot) | | met on the schematic |
| Clean wake-up after an aborted one | 2 us or less | 0.824 us (ss_cold) | 0.824 us | met on the schematic |
| Current after the abort, before the second wake-up | 10 uA or less | 1.76 uA (ff_hot) | 0.03 uA | met on the schematic |
| Bias start-up after a slow ramp, against the pinned copy | 0.98 to 1.02 | 1.00 | 1.00 | met on the schematic; the start-up fault fails it |
| Model gain against transistors | 1 dB or less | | | not measured: the model is not built yet |
| Sequencer bench, reset test, flow and slack | | | | not built yet |

For information: the noise figure under mismatch is 4.43 dB (mean plus three sigma of 10 fixed-seed samples at tt), and the switch and LNA gain has a sigma of 0.14 dB. At tt the noise bench gives each device's share of the output noise as M2 0.20, R1 0.11, R_ret 0.11, RL 0.08, switch 0.05 and M3 0.04, with the source itself near 0.37. The receive bench's smallest drain-source margin over M1, M2, M3 and the mixer transconductor is 0.16 V (ss_hot). With the tone off at tt, the 2 MHz bin is 0.6% of its tone-on value (tests/test_receive_silent.tcl, same CI run).

Everything still open is listed, with its reason, in `signoff/pending`.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, builds the sequencer library for d_cosim, and runs the receive bench at tt |
| `make test` | runs the project's own tests (`tests/run.tcl`) and `signoff run` on every configuration in `signoff/` |
| `make schematics` | types out the xschem schematics again from their Tcl scripts |

`.ci/run` installs what CI needs and calls `make test`. CI prints `signoff/pending`, the list of every row not met yet and every part not built yet.

The project needs these tools of the chip machine, used where they are installed:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- xschem, ngspice 45 with d_cosim, Verilator, Tcl 8.6, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Design

The leaf cells are xschem schematics in `xschem/`. Each schematic is typed out by the Tcl script beside it (`xschem/CELL.tcl`, with shared procedures in `xschem/schematic.tcl`), so a change goes into the script, and a test checks that the committed schematic equals the script's output. The analog top `spice/ortal_rx.spice` is hand-written and joins the cells, with one supply pin for each biased block and estimated wire loads on the nets between blocks. The sequencer is `rtl/ortal_sequencer.sv`, and `rtl/ortal_sequencer_cosim.sv` wraps it in one input vector and one output vector for d_cosim.

The benches in `tb/` are plain ngspice decks, run by `signoff` at each corner:

| Bench | Circuit | Figures |
|---|---|---|
| receive | ortal_rx enabled, -40 dBm tone at 2.442 GHz and the LO at 2.440 GHz through 50 ohm | conversion_gain_db, active_power_mw, headroom_margin_v, if_bin_mv |
| match | ortal_rx enabled, LO static, .ac | s11_db, m1_margin_v |
| noise | ortal_rx enabled, LO static, .noise and .ac at LNA_OUT | nf_db, gain_db, each device's share of the output noise |
| mixer | LO buffer and mixer, tone from 50 ohm | mixer_gain_db, mixer_current_ma, lobuf_current_ma |
| wakeup | ortal_rx and the sequencer from sleep, with an operating-point copy | wakeup_us, sleep_ua |
| acceptance | as wakeup, ENABLE dropped between rx_en and ready with the clock stopped, then raised again | abort_sleep_ua, rewake_us |
| startup | bias on a slow supply ramp with FAST_CHARGE low, against a copy pinned at its operating point | current_ratio |

Conversion gain is the 2 MHz component of the differential IF voltage over one IF period from the operating point, against half the EMF of the 50 ohm antenna source. The noise figure uses the IEEE definition, with the source resistor's noise taken at 290 K at every corner. Wake-up runs from the rise of ENABLE until READY is high and every block's supply current stays within 2% of the operating-point copy.

Design notes are in `doc/design_review.rst` (the review of the plan and what covers each fault) and `doc/failures.rst` (each design failure with its cause and fix).

## CPU time

The plan budgeted about 200 CPU minutes for a whole run with the model, faults and the sequencer flow. These figures were measured on the 8-core machine that CI runs on, with every bench on the schematic, in single runs of `signoff sim` at tt on 2026-12-25 (before the mixer's bleeding moved to its common node) and in the CI run of commit 07555a2.

| Run | Plan (CPU min each) | Measured (CPU min each) |
|---|---|---|
| receive at tt, one IF period with the LO running | 4 | 3.9 (236 s, `signoff sim signoff/ortal.toml receive --corner tt --at tone=0`) |
| wakeup at tt | 4 | 0.2 |
| acceptance at tt | 4 | 0.4 |
| match, noise, startup | 0.5 | under 0.1 |
| `signoff run signoff/ortal.toml`, every bench at five corners, the noise mismatch run and the start-up fault | | 3.0 min of wall time (its report: spec 180 s, faults 2 s); its CPU time was not measured apart from the whole CI run |

The wake-up benches are far cheaper than planned because the LO is static there, so the time step follows the 32 MHz clock and not the 40 ps LO edges.

That CI run (`.ci/run` on a clean clone with an empty HOME) took 5.8 min of wall time and 21 CPU min: the build, the project's tests with the tone-off pair of receive runs and the stub runs of the wake-up, acceptance and start-up benches, and then `signoff run`. The plan had about 30 min of CI with the model bench and the sequencer flow, which are not built yet.
