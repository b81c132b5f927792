Ortal receive front end
=======================

Ortal is a duty-cycled 2.4 GHz receive front end in IHP SG13G2, built from 1.2 V sg13_lv MOS only. The antenna passes a series-shunt T/R switch into an inductorless noise-cancelling LNA, and a single-balanced active mixer turns a 2.442 GHz tone into a 2 MHz low IF on resistor-capacitor loads. A CML buffer squares up the 2.440 GHz LO, and a beta-multiplier bias with a start-up circuit and a fast-charge switch feeds every block. A SystemVerilog sequencer on a 32 MHz clock wakes the blocks in order, from sleep to full bias in 0.844 us.

We give every figure with its source. "Extracted" means the switch and the LNA from their drawn layouts, extracted with capacitance only and each device's fingers merged (``layout/extract.tcl``), with the mixer, LO buffer and bias on their schematics. "RC extracted" means the switch and the LNA from signoff's own extraction with wire resistance, finger by finger, and the rest on their schematics. "Schematic" means every cell on its schematic, and "model" means the Verilog-A model with the parameters fitted at the same corner. All schematics carry the kit's junction areas and estimated wire loads between the blocks.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Type
     - Function
   * - ANT
     - RF in
     - Antenna, 50 ohm, DC at 0 V
   * - TX
     - RF
     - Transmit arm of the switch, shunted to VSS in receive, unused
   * - LO_INP, LO_INN
     - in
     - LO at 2.440 GHz, 0 to VDD squares in antiphase from 50 ohm, AC-coupled inside
   * - IFP, IFN
     - out
     - Differential 2 MHz IF on RC loads, for a next stage of 1 pF on each pin
   * - RX_EN, TX_EN
     - in
     - Switch gates, driven to VDD or VSS by the sequencer's output buffers
   * - EN_BIAS, FAST_CHARGE
     - in
     - Bias enable, and the fast-charge switch on the bias decoupling node
   * - EN_LNA, EN_MIX, EN_LO
     - in
     - Block enables, each gating its own mirror and pulling its gates to the off rail in sleep
   * - VDD_BIAS, VDD_LNA, VDD_MIX, VDD_LO
     - supply
     - One supply pin for each biased block, 1.2 V
   * - VSS
     - ground
     -

The sequencer ``ortal_sequencer`` has three inputs (``clk``, ``rst_n``, ``enable``) and seven outputs (``bias_en``, ``bias_fast_charge``, ``lna_en``, ``mixer_en``, ``lo_en``, ``rx_en``, ``ready``). ENABLE low and RST_N low clear it and every output at once, without the clock, and their release passes a two-stage synchroniser.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
   * - Supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - RF band
     - 2.40 GHz
     - 2.442 GHz
     - 2.48 GHz
   * - LO
     -
     - 2.440 GHz, 40 ps edges
     -
   * - IF
     -
     - 2 MHz
     -
   * - Clock
     -
     - 32 MHz, 200 ps edges
     -

The five locked corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, resistors and capacitors wcs), ff_cold and ff_hot (1.32 V, -40 and 85 C, bcs).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - Wake-up, ENABLE to ready (us)
     - 2 or less
     - 0.844
     - 0.948
     - 0.893
     - 0.844
     - 0.844
     - extracted
   * - Clean wake-up after an abort (us)
     - 2 or less
     - 0.844
     - 0.948
     - 0.893
     - 0.844
     - 0.844
     - extracted
   * - Conversion gain, antenna to IF (dB)
     - 10 or more
     - 17.10
     - 15.56
     - 16.95
     - 16.77
     - 17.95
     - extracted
   * - S11, 2.40 to 2.48 GHz (dB)
     - -7 or less
     - -7.90
     - -7.72
     - -8.05
     - -7.90
     - -7.94
     - extracted
   * - S11, switch and LNA on RC extraction (dB)
     - -7 or less
     - -8.25
     - -7.96
     - -8.35
     - -8.29
     - -8.46
     - RC extracted
   * - Noise figure, switch and LNA at 2.44 GHz (dB)
     - 6 or less
     - 4.45
     - 4.19
     - 5.27
     - 3.70
     - 4.75
     - extracted
   * - Noise figure, switch and LNA on RC extraction (dB)
     - 6 or less
     - 4.94
     - 4.62
     - 5.79
     - 4.13
     - 5.29
     - RC extracted
   * - IIP3 of the chain (dBm)
     - -16 or more
     - -5.12
     - -6.75
     - -4.74
     - -6.08
     - -4.64
     - model
   * - Model gain against transistors (dB)
     - 1 or less
     - 0.18
     - 0.24
     - 0.17
     - 0.22
     - 0.14
     - model and extracted
   * - Active power (mW)
     - 24 or less at tt
     - 18.52
     -
     -
     -
     -
     - extracted
   * - Sleep current (uA)
     - 10 or less at ff_hot
     -
     -
     -
     -
     - 1.73
     - extracted
   * - Current after an abort, before the next wake-up (uA)
     - 10 or less
     - 0.033
     - 0.008
     - 0.056
     - 0.018
     - 1.73
     - extracted
   * - Bias start-up after a slow ramp, against the pinned copy
     - 0.98 to 1.02
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - extracted

The sequencer's rows have no corner. Its self-checking bench reports 0 failed checks, its reset test 0 unknown outputs, and its OpenROAD flow 0 routing violations with a worst setup slack of 14.16 ns and a worst hold slack of 0.122 ns over the slow and fast corners with a 5% derate, on a 31.25 ns clock. Every figure on this page comes from ``.ci/run`` on a clean clone of commit efc73a2 (2026-12-25) unless it names another run. The mismatch runs at tt (10 fixed-seed samples, extracted) give an S11 no worse than -7.80 dB and a noise figure of 4.70 dB at the mean plus three sigma. The noise figure misses the 4.5 dB stretch at ss_hot and ff_hot, and on RC extraction it keeps 0.21 dB to the 6 dB row at ss_hot, short of the 0.5 dB that we aim for (see the failure notes).

Conversion gain is the 2 MHz component of the differential IF voltage over one IF period from the operating point, against half the EMF of the 50 ohm antenna source. The noise figure uses the IEEE definition with the source at 290 K. Wake-up runs from the rise of ENABLE until READY is high and every block's supply current stays within 2% of its operating point, for the worse of two ENABLE phases against the clock.

Curves
------

Each curve is drawn by ``doc/plots/plots.tcl`` (``make plots`` on commit 8fa9ba2), which runs its own decks at tt on the header and netlists of the model bench's run at tt.

.. figure:: plots/s11_nf.png

   S11 and noise figure of the switch and LNA over the band, extracted, at tt.

.. figure:: plots/gain_compression.png

   Conversion gain against available input power, model, with the parameters fitted by the model bench at tt. The steps stop at -17.5 dBm, where LNA_OUT nears the top of the mixer's fitted range (about 130 mV at tt).

.. figure:: plots/wakeup_currents.png

   Block supply currents through a wake-up from sleep, extracted, at tt. The bias starts at the first clock edge after the synchroniser, fast charge ends at 0.28 us, and the LNA, mixer and LO buffer follow one cycle apart.

Noise
-----

The noise-figure row covers the switch and the LNA, where the cancelling of the common-gate device works. At tt their noise figure is 4.45 dB extracted and 4.94 dB on RC extraction, and the common-gate device keeps at most 2.1% of the LNA's output noise at tt and the four crossings (schematic, ``noise_shares``). The source and the main devices share the LNA's output noise as below, on the schematic at tt.

.. list-table::
   :header-rows: 1

   * - Source
     - M2
     - R_ret
     - R1
     - RL
     - switch
     - M3
   * - 0.41
     - 0.19
     - 0.08
     - 0.11
     - 0.07
     - 0.07
     - 0.03

The mixer is a clocked circuit, and ngspice has no periodic noise analysis, so the chain's noise figure is an estimate from .noise. The ``chain_noise`` bench holds the mixer's switches static (one fully on, the other off) and runs .noise at LNA_OUT and at the IF pair. A hard-switched LO passes the wanted sideband at 2/pi of the static gain, while the mixer's own wideband noise reaches the IF at about its static level, so the mixer's added noise factor is scaled by (pi/2)^2 against the front end's. The image sideband's noise is not counted, so the estimate is double-sideband. A single-sideband figure would be about 3 dB higher. The bench drives the mixer's LOP and LON from ideal DC sources and leaves the LO buffer's outputs open, since the buffer's inputs are AC-coupled and a static input cannot steer it, so the buffer's output impedance and noise are not in the estimate.

.. list-table::
   :header-rows: 1

   * - Line (extracted, tt)
     - Noise factor added at the antenna
   * - Switch and LNA
     - 1.79 (4.45 dB)
   * - Mixer, static, in all
     - 3.10
   * - of which the PMOS bleeder
     - 1.12
   * - of which the transconductor
     - 0.45
   * - of which its degeneration
     - 0.59
   * - of which the IF loads
     - 0.55
   * - Chain, switches static
     - 7.70 dB
   * - Chain, double-sideband estimate
     - 10.18 dB
   * - Chain, without the bleeder's noise
     - 8.84 dB

The bleeder carries part of the switch current past the IF loads so that the stack fits at ss_hot, and its channel noise enters the common node like the signal. Source degeneration of the bleeder (about 80 ohm and 0.1 V) would cut its noise current by about 40%, which we leave for a later revision, since no row of the chain moves. These figures come from ``make datasheet-figures`` at tt, run on the sources of commit efc73a2. The mixer's lines grew against the earlier release because the switch and LNA now give 1.1 dB less gain ahead of the mixer (8.79 dB at tt on the merged extraction with ``pre_layout=1``, against about 9.9 dB before).

Linearity
---------

The chain's IIP3 is judged on the model. The model bench fits a gain and a third-order coefficient to each stage from single-tone compression runs at the corner. The switch and the LNA run with the LO static, at -40, -20, -17 and -15 dBm, and the mixer with its LO buffer running, fed through the LNA's load resistor and biased by ``ortal_bias``, at 30 and 60 mV of source EMF. Each run then adds one top step where the cubic through its lower steps predicts 0.5 dB of compression (the LNA's for the RF run, the mixer's for its own), so that no fit reaches into hard compression, and the bench fails if the lower steps are already past 0.5 dB. The first stage is split in two, so that the switch's fit is the switch alone. At tt the fits of the CI run are:

.. list-table::
   :header-rows: 1

   * - Stage
     - Gain
     - Third-order coefficient
     - IIP3 at its own input
     - Compression at the top step
   * - Input (half the source EMF to the ANT node, the switch and LNA loading the source)
     - +0.20 dB
     - +4.00 /V^2 (expansion)
     - 584 mV peak
     - -0.15 dB
   * - Switch (ANT to RX)
     - -0.92 dB
     - +0.88 /V^2
     - 1,167 mV peak
     - -0.04 dB
   * - LNA (RX to LNA_OUT)
     - 9.42 dB
     - -32.5 /V^2
     - 348 mV peak
     - 0.44 dB
   * - Mixer with LO buffer (LNA_OUT to IF)
     - 8.39 dB
     - -13.9 /V^2
     - 503 mV peak
     - 0.54 dB

The RF run's top step is -12.07 dBm and the mixer's 132 mV of source EMF. The input stage's slight expansion is the LNA's input impedance rising with level, and the switch alone is nearly linear. The cascade of the fits gives -6.0 dBm, and the model's two-tone run at 2.442 and 2.443 GHz gives -5.1 dBm at tt, against the -16 dBm row. Over the corners the chain's IIP3 lies between -6.75 dBm (ss_cold) and -4.64 dBm (ff_hot). Referred to the ANT node, the mixer's 503 mV is 189 mV and the LNA's 348 mV is 387 mV, so the mixer limits the chain. Its switches carry only the current that the bleeder leaves, and the RF current's trough clips first. The LNA's a3 still depends on how far its steps reach, because the LNA has a strong fifth-order term: with the top step at 0.16, 0.25 and 0.44 dB of compression a3 is -49.5, -46.3 and -37.2 /V^2 (the model bench at tt on commit f0b0e79, before the LNA and bias changes of this release), and a fifth-order fit over the five steps gives -51.7 /V^2. No row moves with it.

The switch alone, on RC extraction, with RX and TX in 50 ohm, compresses as below (``switch_compression``, ``make datasheet-figures`` on the sources of commit efc73a2). It loses 1 dB near +9 dBm at ss_hot and near +10.5 dBm at tt, once the transmit arm's series device, whose gate sits at VSS, conducts on the negative swing of ANT. No receive row needs more, and a transmit path on the same switch needs biased or stacked arms.

.. list-table::
   :header-rows: 1

   * - Available power at ANT
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0 dBm
     - 0.02 dB
     - 0.07 dB
     - 0.06 dB
     - 0.01 dB
     - 0.01 dB
   * - +8 dBm
     - 0.35 dB
     - 0.67 dB
     - 0.73 dB
     - 0.22 dB
     - 0.36 dB
   * - +10 dBm
     - 0.87 dB
     - 1.14 dB
     - 1.54 dB
     - 0.51 dB
     - 0.86 dB
   * - +12 dBm
     - 1.84 dB
     - 2.08 dB
     - 2.66 dB
     - 1.22 dB
     - 1.72 dB

Compression is taken against the -10 dBm step, where the switch's loss is 0.78 dB at tt and 0.98 dB at ss_hot.

Power, sleep and wake-up energy
-------------------------------

At tt the receiver draws 18.5 mW from its four supplies, averaged over the receive bench's IF period with the LO running: the LNA 9.91 mA, the LO buffer 3.37 mA, the mixer 2.08 mA and the bias 61 uA (``wakeup_currents.png`` shows the same currents through a wake-up). In sleep every block gates its mirror and pulls its gates to the off rail, so only leakage is left, 1.73 uA at ff_hot, the worst corner, which is 2.3 uW at its 1.32 V.

A wake-up from the rise of ENABLE to READY costs 5.8 nJ of analog supply energy at tt (``make plots`` on commit 8fa9ba2, extracted), about the energy of 0.31 us of reception, since the LNA, mixer and LO buffer only turn on in the last 0.4 us. A receiver that wakes every millisecond and listens for 10 us draws about 0.19 mW on average at tt, of which the wake-ups are 3%.

Verilog-A model
---------------

``model/ortal_rx.va`` (module ``ortal_rx_model``) is compiled by OpenVAF (``make model``). It has the ports ANT, LOP, LON, IFP and IFN, and it models the chain as four memoryless cubic stages, an LO limiter and the IF pole:

* ANT is a resistor ``rin`` to ground, so a 50 ohm source sets the port at half its EMF, v_source.
* v_ant = a1 v_source + a3 v_source^3 for the input stage, which gives the chip's ANT node as the switch and LNA load the source.
* v_rx = a1 v_ant + a3 v_ant^3 for the switch, and the same form for the LNA and for the mixer's RF input.
* The mixer's output is pi/2 times its polynomial times tanh(V(LOP, LON)/``lo_knee``), so a square LO gives the fitted conversion at the difference frequency.
* The IF difference passes one pole at ``if_pole`` (33 MHz, the mixer's 480 ohm loads with 9 pF and the next stage's 1 pF), whose loss at 2 MHz is given back because the mixer fit already holds it, and sits on the common mode ``if_cm``.

The model is continuous-time only and has no noise, no frequency dependence at RF, no supply or enable pins and no wake-up. It is fitted at one corner at a time, and its parameters for a corner are written by the model bench into ``params.spice`` in its run folder. Its conversion gain matches the transistor chain within 0.18 dB at tt and 0.24 dB at ss_cold, and the results table gives every corner.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - Step
     - Outputs raised
     - Cycles at 32 MHz
     - Ends at (ns)
   * - Enable synchroniser
     - none
     - 2 to 3
     - 94
   * - Fast charge
     - bias_en, bias_fast_charge
     - 6
     - 281
   * - Bias settle
     - bias_fast_charge falls
     - 4
     - 406
   * - Blocks on
     - lna_en, mixer_en, lo_en, one cycle apart
     - 3
     - 500
   * - Blocks settle
     - none
     - 8
     - 750
   * - Switch
     - rx_en
     - 2
     - 813
   * - Ready
     - ready
     - 1
     - 844

The outputs are registered, so each one changes on the clock edge after its step begins. The step lengths are RTL parameters counted by a 4-bit counter, so none may exceed 16 cycles. The stock OpenROAD flow places and routes the sequencer in the kit's sg13g2_stdcell library in a 140 by 140 um die: 117 cells, of which 18 are flip-flops.

Changes from the 2.5 V noise-cancelling LNA
-------------------------------------------

The LNA follows the noise-cancelling LNA of Bruccoleri, Klumperink and Nauta (IEEE JSSC, 2004, 0.25 um CMOS at 2.5 V) in the common-gate input form of Blaakmeer et al. (IEEE JSSC, 2008). The common-gate device M1 sets the match, and the common-source device M2 and the cancelling device M3 sum their drain currents in one load, so M1's channel noise cancels at the output when gm2 (Rs_eff || R_ret) = gm3 R1.

Headroom
  At 1.2 V nothing is stacked above a signal device but its load resistor. M1's branch carries V_X + I1 R1 of about 0.63 V at tt (R_ret 320 ohm, V_X 0.31 V, R1 330 ohm), so that it still fits with the constant-gm bias's larger I R drops at ss_hot, with 0.19 V of margin on M1 at the worst crossing. M2's and M3's gates are AC-coupled (8 pF from X and 2 pF from Y), so each takes the bias it needs instead of sharing M1's DC levels, and the DC return at X is a resistor instead of a current source. R_ret's noise is not cancelled, so it was raised from 220 to 320 ohm, which cut its share of the output noise from 11% to 8% at tt and cost about 0.7 dB of S11.

Loads
  The output load RL is 54 ohm, at its headroom limit with 8.6 mA and a 0.47 V drop, and the LNA drives the mixer's transconductor gate directly instead of a 50 ohm buffer. Its gain is 9.4 dB at tt extracted (the model bench's fit), which leaves the chain 17.1 dB, so the rest is spent on linearity. M3 is degenerated by 15 ohm because its gate sees about three times the swing at X at 2.44 GHz.

Bias
  Every current comes from the beta-multiplier through a diode-connected device in each block, and each gate is set by a replica (M1's by a 1/16 replica with 16 times R_ret). The constant-gm bias holds the transconductances over temperature and the gains are resistor ratios, so the gain tracks the resistor corner, at the cost of I R drops that move as 1/(mu R), 0.5 times typical at ss_cold and up to 1.8 times at the fast, hot, 1.08 V crossing. The mirrors are 0.6 um long, a balance between supply sensitivity and the wake-up time of the gate node.

Input capacitance
  The merged extraction adds, at the input nodes, ANT 70 fF (of which 39 fF lies across the closed series device to RX), RX 59 fF in the switch and 66 fF at the LNA's input plate, and X 290 fF, 115 fF of it to VSS, mostly the input MIM's bottom plate. Nothing is drawn under the input MIM. The drawn LNA adds 1,142 fF of wiring in all. At tt the drawn switch and LNA cost 1.8 dB of S11, from -9.73 dB on the schematic to -7.90 dB extracted, because the input then looks like about 73 ohm in parallel with 0.84 pF (ss_cold, RC extraction), where the capacitance sets the best S11 that any real part could give. The input capacitor is 15 pF in 16 units, so that its series reactance stays near 4 ohm in the match.

Layout
------

.. figure:: plots/layout_ortal_trsw.png

   T/R switch, 559 um2, from ``layout/ortal_trsw.tcl``.

.. figure:: plots/layout_ortal_lna.png

   LNA, 45,288 um2, from ``layout/ortal_lna.tcl``. The input MIM, M2's coupling capacitor and the RC loads take most of the area.

Both cells pass the kit's KLayout DRC as signoff runs it (the main deck on the front end and the back end with its recommended rules, and its extra rules, but no density rules) and match their schematics in LVS, and every part of their N+ lies within 2.44 um of a substrate tie. The kit's antenna deck, which signoff does not run, is clean on both (``make antenna``), with a P+ antenna diode on M2's gate, whose CGATE2 plates on Metal5 would otherwise put its antenna ratio near 292. Every supply and ground wire and via of the LNA is sized to the kit's current limits for 11 years at 105 C at ff_hot (15.4 mA), with VSS pins at the ground points of M2, RDEGEN and RRETURN joined on TopMetal1 and VDD on TopMetal1. Both cells are signed off on signoff's RC extraction, where the noise figure of the switch and LNA is 5.79 dB at ss_hot, against 5.27 dB on the merged capacitance-only extraction that the chain's transient benches use.
