Design failures
===============

Each failure met while designing, with its cause and its fix. Figures are from `signoff sim` runs of the block's bench or of scratch copies of it made while designing on 2026-12-25, at the corner named, on the schematic unless a note says extracted.

T/R switch and LNA
------------------

NF read about 0.24 dB low
  Cause: the 50 ohm source resistor was given its own temp=16.85 instance parameter, which ngspice-45 reads 27 K high in .noise, so the source sat at 317 K. Fix: the source keeps the circuit temperature and its output noise is scaled by 290/T in the bench. The stub test in tests/test_noise.tcl checks the figure at -40, 27 and 85 C.

.noise ran with no data
  Cause: a save list before the noise analysis leaves its plot empty ("no data saved for Noise analysis; analysis not run"). Fix: nothing is saved before .noise, and the save list comes before the .ac run only.

S11 was -8.3 to -8.8 dB in the first cut
  Cause: 0.77 pF at node X, mostly the gate and Miller capacitance of a 288 um M2, and an input real part near 65 ohm. Fix: M2 of 184 um at a higher current density, a 15 pF input capacitor and I1 = 1 mA with R_ret = 220 ohm. S11 is now -10.2 dB at tt.

The replica's PMOS mirror left saturation at ss_hot
  Cause: the replica gate sits at V_X + Vgs1, about 0.86 V, which left the 0.5 um PMOS mirror 0.19 V against a 0.22 to 0.32 V saturation voltage, so I1 ran 11% low. Fix: a lower V_X (R_ret 220 ohm, R1 300 ohm at the time) and wider PMOS fingers, which are now 14 um by 0.6 um (see the note on longer LNA mirrors).

Gain was 7.8 dB in the first cut
  Cause: RL of 36 ohm, and a 4 pF coupling capacitor to M2's gate that lost 15% against the gate capacitance. Fix: 8 pF and 2 pF coupling capacitors, and RL at its headroom limit of 54 ohm.

Bias
----

A disconnected start-up device still started the core
  Cause: with the cascoded reference the NMOS gate line has no pull-down at zero current, and leakage with a loop gain of 4 in weak inversion started the core 3 us after the ramp at tt. Fix: a bleed device on the gate line, switched by the start-up sense node, holds the line at VSS while the start-up is idle. At ff_hot leakage still starts the core during the ramp, so the start-up fault is caught at the other four corners only.

Plain long output sinks were not flat
  Cause: drain-induced barrier lowering in moderate inversion moved the output current by 15% over 0.4 V to 1.32 V at the pin, even at L = 4 um. Fix: cascoded sinks, the cascode biased from a device of 1/16 its W/L.

The fast-charge replica held the gate line low
  Cause: the 13 mV drop across the replica's supply switch changed the loop's mirror ratio, so the line sat at 0.438 V against 0.471 V. Fix: a header device on the core PMOS at the same current density as the replica's switch.

An uncascoded replica ran 11% low
  Cause: its drain sat at 0.47 V against 0.25 V for the unit device. Fix: the replica is cascoded like the core branch.

A 4x replica kicked the mirror gates at its release
  Cause: the PMOS gate jumped about 100 mV when FAST_CHARGE fell, and the outputs took 45 to 67 ns to settle. Fix: a 2x replica and PMOS of L = 1 um. Settling after the release is now 5 to 7 ns.

Start-up was slow
  Cause: with L = 2 um PMOS the mirror gate carried 1.3 pF, which a 0.3 by 1 um start-up device took about 40 ns to pull down. Fix: L = 1 um PMOS and a 1 by 0.5 um start-up device.

M11 and M14 left saturation at slow-hot-fast-passives
  Cause: 6 by 1 um core PMOS took 0.76 V of the 1.08 V supply, and the units' Vdsat was 0.225 V at ss_cold, so M14 sat 30 mV in triode at that crossing and the units 7 mV at ss_cold (headroom bench, signoff/ortal_crossings.toml). Fix: core PMOS of 32 by 2 um, unit devices of W/L 4 with R1 shortened to keep 20 uA, and cascodes of 24 by 1 um.

A weaker cascode bias only moved the loss from the units to M11
  Cause: the units' margin plus M11's is fixed by the supply less M11's Vdsat, M12's Vgs and the units' Vdsat, whatever M15's size, so a 2 by 6 um M15 gave the units 0.10 V at ss_cold and M11 -0.11 V at slow-hot-fast-passives. Fix: a wider M12 and units of lower Vdsat raised that sum, and M15 stays 3 by 4 um.

The reference current followed the supply by 10%
  Cause: M14's drain sat on the PMOS mirror gate and moved with the supply, while M13 sat under its cascode, so the effective K moved, and from 1.08 to 1.32 V at ss_cold the reference went from 13.3 to 14.7 uA. Core PMOS of 2 um instead of 1 um did not move it. Fix: M32 cascodes M14 from the same gate line as M12, and R1 is 17.8 um long to keep 20 uA at tt. The reference now moves 1.9% over the supply at ss_cold (12.9 to 13.1 uA), but its spread over the corners grew, to 29.8 uA at slow-hot-fast-passives, where M11 keeps 0.039 V.

Cascodes M12 and M32 left saturation with no row watching them
  Cause: M12 saturates only while the unit device M13's Vgs covers the saturation voltages of both, and with M13 at W/L 4 that failed by 57 mV at ff_hot whatever the cascode voltage. M15, in strong inversion, raised the cascode voltage with temperature, and at 1.08 V the M32 stack had no room beside M9's 0.55 V. M12 sat at -22 mV at tt and -160 mV at ff_hot, M32 at -51 mV at ss_hot. Fix: unit devices of W/L 1.25 (M13 and the sinks, start-up sense and replica with it, 2.5 by 2 um), M14 at 10 by 2 um to keep K = 4, R1 30.7 um long to keep 20 uA at tt, PMOS mirror of W/L 128 for a Vsg near 0.39 V, M15 of 1 by 1 um so that it follows the unit's Vgs over temperature, and M12 and M32 twice as wide. Over tt, the four locked extremes and the four crossings M12 keeps at least 13 mV (fast_hot_low) and M32 18 mV (slow_hot_fast_passives), and both have headroom rows. The shared window costs M13 and M14 some margin, now 30 and 36 mV at worst (headroom bench on the schematic).

Mixer and LO buffer
-------------------

The LO buffer's input bias hung on a PMOS in triode
  Cause: MCMFEED, a PMOS mirror, fed the diode and resistor that set the pair's input common mode. At slow_hot_fast_passives that node must sit within 0.06 V of the 1.08 V supply to hold the pair's Vgs (0.73 V) and the tail's saturation voltage (0.25 V), so MCMFEED sat in triode at six of nine corners, down to -0.129 V, and no sizing could give it room. Fix: the input bias is fed from VDD through a 5.7 kohm rppd and a 4 um PMOS switch that opens in sleep, against the existing MCM and RCM (1 to 3.6), and the tail and its reference are twice as wide, so the tail's saturation voltage falls to about 0.20 V at ss and 85 C. Nothing that sets the input bias is a current source any more, so its headroom row went with it. Over the nine corners the tail keeps at least 0.057 V and the pair 0.317 V, the LO swing is at least 0.242 V (ss_cold), and the buffer draws 3.1% more at tt (headroom bench and a transient of the buffer on the schematic).

Mixer gain was 4.2 dB in the first cut
  Cause: the PMOS bleeders, 0.26 um long and fed from a small diode, sat in triode, and their 0.57 mS output conductance pulled the 500 ohm loads down to 353 ohm. The transconductor was also too narrow. Fix: a 16 by 0.5 um diode, 0.5 um bleeders, a wider transconductor and new load values.

The mixer transconductor had -0.08 V of margin at ss_hot
  Cause: a 35 ohm common load resistor and a 0.38 V LO swing put the switches' common node too low, and the switches' Vgs grows with body effect. Fix: no common resistor, a 0.3 V LO swing per side, 96 um switches, and a 160 um transconductor on 38 ohm.

The LO buffer's tail sat in triode at the input crossing
  Cause: a 0.70 V input common mode left the tail 0.08 V at the operating point, where it carried 1.76 mA against 2.8 mA running. Fix: the input bias is a 0.7 um diode lifted by 0.2 V, giving 0.87 V, with 0.2 pF coupling to limit the gate swing.

A parameter read inside .control
  Cause: a .param is not visible in ngspice's control language, so the bench's tone amplitude read as unknown. Fix: the values that the control block needs are passed with .csparam or as the source's ac magnitude.

The tone-off bin was 1.11% of the tone-on bin at tt
  Cause: the operating point holds the IF differential at zero with both switches half on, while in steady state the IF ripple of the commutated DC switch current sits at a peak at each LO edge. The error decays with the IF time constant in the first 30 ns of the window, and its integral is about I_switch R_load T_LO / 4, whatever the IF capacitor, so its share of the bin goes as I_switch / (Gm v_rf). With 1.9 mA commutated the share was 1.11% against the 1% check. Fix: the bleeding moved from the IF nodes to the switches' common source, so the switches carry 0.73 mA while the transconductor keeps its 1.95 mA and its Gm. The share is now 0.60% and the conversion gain is unchanged.

A 1 mA bleeder at the common node took 16% of the RF current
  Cause: the bleeder's gate-drain capacitance drove its own high-impedance gate, about 5.8 kohm, and the conversion gain fell 0.65 dB. Fix: 1 pF from the bleeder's gate to VDD, and the bleed raised to 1.2 mA.

Narrower switches did not win back the gain
  Cause: the loss at the common node was not capacitive, and narrower switches need more of the small LO swing to commutate. Fix: the switches stay at 96 um.

The LO buffer's tail had 3 mV too little at slow-hot-fast-passives
  Cause: the 0.2 V lift of the input bias shrinks with the bias current, and the tail sat at 33 mV of margin at tt and -3 mV at that crossing. Fix: the lift is 0.38 V at tt (RCM 40 um long). The margin is 0.20 V at tt and 0.041 V at the crossing, where the tail carries 3.6 mA at its slow, hot Vdsat.

Longer mirrors did not stop the block currents following the supply
  Cause: the mixer transconductor and the LO tail are short devices whose drains see the supply, so from 1.08 to 1.32 V at ss_cold their currents still rose 24% and 18% with 1 um feed mirrors, against 27% and 22% with 0.5 um, while the reference itself moved 10%. Fix: the cascode on M14 (see the bias notes). With it the rise is 16% for the mixer transconductor, 9% for the LO tail and 15% for the LNA's M2, and the own rows run S11 and the noise figure at both supplies at every corner.

Benches
-------

The abort figure could pass with a block that never woke
  Cause: the acceptance bench judged each block on at the drop against half its operating-point current, and the operating-point copy is the same circuit, so a block dead in both copies passed, and the figure was the total current averaged after the drop. Found by the stub test of the acceptance bench (tests/test_acceptance.tcl). Fix: each block must also draw more than ten times its own current after the drop, and the figure is the sum of the four block averages from 2.0 to 2.8 us.

The wake-up figure passed with a block that never woke
  Cause: the operating-point copy is the same netlist, so a block dead in both copies sat in band. Fix: the settling finder prints no figure unless each block ends above ten times its sleep current and above a quarter of its typical current.

The settling finder took a missing value for a pass
  Cause: ngspice's control language substitutes {$block} in a let but not in an if condition, which then read no vector and let the check pass with a warning. Fix: each value is copied by a let first, from a sentinel of -1 A, so a failed copy fails the check.

The second wake-up read the LO buffer's sleep current as missing
  Cause: the LO buffer asleep drew -0.4 nA in the transient, under the sentinel test of zero. Fix: only the -1 A sentinel counts as missing.

Sequencer
---------

RST_N cleared nothing in Icarus while ENABLE had been low since time zero
  Cause: the clear (``clear_n = rst_n & enable``) was a continuous assignment, which Icarus settles to 0 at time zero before the three register processes wait on its falling edge. ENABLE then held it at 0, so no later edge of RST_N reached them and they cleared only at a clock edge. With the clock stopped, all seven outputs stayed unknown. The reset test had missed it because each of its 64 cases took its inputs from X to their starting values 1 ns after time zero, which gives the clear a falling edge. Flip-flops in silicon clear by level, so the chip was not affected. The reset test now has a case with its clock and ENABLE low from their declarations and RST_N falling at 0.1 ns, then pulsed high for 1 ns with the clock still, which gave 14 unknown outputs (7 at each of its two checks with the clock still). Fix, at the first attempt: the clear is computed in an ``always_comb``, which runs once at time zero after the register processes have started. Two asynchronous edges in one sensitivity list were not used, because Yosys's slang front end refuses that form ("condition cannot be matched to any signal from the event list"). With the fix the reset test gives 0 unknown outputs and the self-checking bench 0 failed checks. The OpenROAD flow gives 0 violations, 14.16 ns of setup slack and 0.122 ns of hold slack, and acceptance at tt 0.844 us and 0.033 uA (switch and LNA extracted with fingers merged), each as before (``signoff sim`` runs of the changed sources on 2026-12-26).

LNA layout
----------

The MIM array landed 27 um off its place
  Cause: the kit's cap_cmim generator puts an array's centre (2 - n)/2 unit pitches off its origin, so the 4 by 4 input array sat over other devices. Fix: the placement offsets each array by that amount.

LVS saw M3 as five devices
  Cause: the MOS generator leaves its source and drain fingers unstrapped, and vias outside a shortened Metal3 strap split M3 (LVS found 14 NMOS against 10). Fix: straps that span the whole device.

Metal1 rails too close to the guard rings
  Cause: the wide rails merged with the rings sat 0.19 um from the gate bars (M1.b, M1.e). Fix: the rails run 0.26 um below the rings with narrow links at the corners.

Gate bars of the 0.6 um PMOS too close to their columns
  Cause: with conn_gates the gate's Metal2 bar ends 0.15 um from the source and drain columns, 96 errors of M2.b. Fix: conn_gates 0, wider gate contacts for M2.d, and the gates joined on Metal3.

Metal5 and TopMetal1 bars beside the MIM plates
  Cause: bars 0.25 um from the plates broke M5.f (0.6 um beside a wide plate) and TM1.b (1.64 um). Fix: the bars keep their distance and each tab is reached by a link.

Cuts painted the size of their metal
  Cause: metal ending flush with its cuts broke the end-cap rules and the TopVia1 enclosure. Fix: the metals grow past the cuts and TopVia1 sits 0.42 um inside.

The layout costs 0.6 dB of S11 in the chain
  Cause: the drawn cell adds 943 fF of wiring capacitance, spread over X, Y, GATE_M2, GATE_M3 and OUT, with no net dominant. Each costs 0.2 to 0.4 dB of gain, and S11 goes from -10.39 dB on the schematic to -9.83 dB extracted at tt. Turning CINPUT or CGATE3 did not help. Not fixed: every corner keeps more than 2.5 dB of margin.

The merged extraction read a third of the device capacitance low
  Cause: ``layout/extract.tcl`` wrote ``pre_layout=0`` on each merged device. With it the kit's model shortens the overlap length from 29.4 to 20.4 nm and expects the extractor to add the gate-to-contact fringe, which Magic's capacitance extraction adds only at 0.04 to 0.07 fF/um. M1's gate capacitance fell from 187 to 124 fF and M2's from 234 to 162 fF, so lna_match read -9.69 dB at ff_hot against -8.23 dB finger by finger, and the signed-off extraction read better than the schematic. This note first blamed per-finger model terms, which was wrong: the one per-instance term of sg13_lv is ``cfrw = 2e-16/ng``, and PSP scales junction areas and perimeters by NF itself. Fix: the merged extraction writes ``pre_layout=1``, as the schematic does, and the drawn cells are signed off on signoff's own RC extraction.

Longer LNA mirrors slowed the wake-up
  Cause: 1 um PMOS mirrors would raise the IBIAS gate capacitance 13 times and delay the LNA's settling by 74 ns at ss_cold. Fix: 0.6 um, which takes M2's own share of its supply sensitivity from 12% to 9.5% at ss_cold.

The LNA's ground and supply were drawn as signal wiring
  Cause: all 9.6 mA of the LNA reached one VSS pin through Metal1 0.6 um wide (16 mA/um against the kit's 1 mA/um for 11 years at 105 C), M2's source current passed 4 Via1 and 4 Via2 cuts, RLOAD's VDD ran 150 um of 1.5 um Metal4, and each milliamp resistor was led out from one point of its head. On signoff's RC extraction M2's sources sat 20 mV above its reference's, RLOAD lost a quarter of its current, and the noise figure was 7.52 dB at tt and 8.35 dB at ss_hot. The capacitance-only extraction that signed the cell off could not see it. Fix: each branch current was taken from an operating point at the five corners, and every wire, contact and via was sized for ff_hot, where the currents are highest. The ground points of M2, RDEGEN and RRETURN rise to one TopMetal1 plate with a VSS pin at each, each reference sits on its own device's ground, the substrate tie rails carry no supply current, VDD runs on TopMetal1 with a tab over RLOAD, and resistor heads leave through a row of Via2 along their width. Supply and ground wiring now moves the noise figure by 0.07 dB at tt (``signoff sim signoff/ortal_rc.toml noise``, with the wire resistances of VSS and VDD shorted in a scratch copy). The branches at ff_hot, from the built GDS:

  .. list-table::
     :header-rows: 1

     * - Branch
       - Current (mA)
       - Widest load on the wire
       - Cuts
       - Worst use of the limit
     * - VSS, M2's 23 source fingers
       - 0.47 each
       - Metal2 finger, 0.20 um
       - 11 contacts, 9 Via1, 4 Via2 a finger
       - 0.61 (contacts)
     * - VSS, M2's source strap to TopMetal1, with MREFERENCE2
       - 10.9
       - Metal3 and Metal4 1.6 um, Metal5 6.9 and 11.1 um
       - 162 Via3, 111 Via4, 19 TopVia1
       - 0.58 (Metal3 and Metal4)
     * - VSS, RDEGEN's foot with RREFERENCE3
       - 2.81
       - Metal3 and Metal4 plate 20.2 by 2.8 um
       - 60 contacts, 48 Via1, 48 Via2, 252 Via3, 198 Via4, 32 TopVia1
       - 0.15
     * - VSS, RRETURN's foot with RREPLICA
       - 1.66
       - Metal3 plate 5.0 by 6.0 um
       - 15 contacts, 9 Via1, 9 Via2, 90 Via3, 90 Via4, 20 TopVia1
       - 0.43 (Via1, Via2)
     * - VSS, TopMetal1 plate joining the three
       - 15.4
       - 62 by 20 um
       -
       - 0.05
     * - VDD, RLOAD's foot
       - 13.3
       - Metal3 to Metal5 plate 20 by 4.0 um, TopMetal1 tab 21 um
       - 62 contacts, 48 Via1, 48 Via2, 336 Via3, 336 Via4, 92 TopVia1
       - 0.72 (contacts)
     * - VDD, R1's top
       - 1.57
       - Metal3 7.1 by 3.6 um, TopMetal1 riser 2.2 um
       - 15 contacts, 9 Via1, 9 Via2, 78 Via3, 78 Via4, 12 TopVia1
       - 0.43 (Via1, Via2)
     * - VDD, PMOS mirror sources
       - 0.52
       - Metal3 bar 1.5 um, Metal4 rail 1.5 um, TopMetal1 strap 3.2 um
       - 18 Via3, 1251 Via4, 202 TopVia1
       - 0.17
     * - OUT, M2's drain riser and bus to RLOAD
       - 10.7
       - Metal5 7.0 and 7.6 um
       -
       - 0.76
     * - OUT, M3's drain riser
       - 2.65
       - Metal5 1.6 um
       -
       - 0.83

  The switch carries no supply current. Its largest DC branch is the gate leakage through RGATERX, 51 nA at ff_hot, four orders of magnitude under one contact's 0.3 mA.

The noise figure on RC extraction missed its margin
  Cause: with the supply fixed, signoff's RC extraction of the switch and LNA still read 6.02 dB at tt and 6.85 dB at ss_hot (``signoff sim signoff/ortal_rc.toml noise``), against 4.33 and 5.05 dB with every cell on its schematic. Shorting one net's wire resistance at a time in a scratch copy put the loss in the signal nets: GATE_M2 0.32 dB, X 0.22, GATE_M3 0.10, GATE_M1 0.07 at tt, and the switch's wiring 0.32 dB. About 1 ohm in M2's gate or in series with X costs 0.3 dB, because the source's own noise at X is that of about 12 ohm. The kit's Magic extraction gives poly no sheet resistance, so the gate resistance was in the via stacks (9 ohm a Via2 to Via4 cut, 15 ohm a poly contact) and the narrow Metal5, not in the fingers. The noise budget at ss_hot on the schematic was source 0.36, M2 0.20, R_ret 0.11, R1 0.11, switch 0.08, RL 0.08, M3 0.04, M1 0.01 of the output noise. Fix, in four steps, each measured on RC extraction at tt and ss_hot:

  .. list-table::
     :header-rows: 1

     * - Step
       - tt (dB)
       - ss_hot (dB)
       - S11 at ss_cold (dB)
     * - Supply and ground within the current limits
       - 6.02
       - 6.85
       - -9.20
     * - R_ret 1.5 times (220 to 320 ohm) with RREPLICA, R1 10% longer, which halves R_ret's share while the cancelling condition holds
       - 5.68
       - 6.52
       - -8.59
     * - M2's gate fed from both contact rows through a via plate, M1's and M3's gates on wide runs, X on a Metal5 plate over M1
       - 5.20
       - 6.05
       -
     * - The switch's ANT and RX bands on three metals, the LNA's OUT bus and IN bar widened
       - 4.94
       - 5.79
       - -7.96

  The worst corner is now 5.79 dB at ss_hot, under the 6 dB row at every corner but 0.29 dB short of the 0.5 dB margin, which stays in ``signoff/pending``. Lower series resistance in the switch and on X cost 0.6 dB of S11, because the input looks like 73 ohm in parallel with 0.84 pF at ss_cold, and the optimum for that capacitance lies near 42 ohm.

The noise-figure stretch of 4.5 dB is out of reach
  Cause: at ss_hot the devices sit at 358 K against the 290 K source, and even on the schematic the switch and LNA read 4.69 dB. Reaching 4.5 dB on RC extraction would need a fifth of the output noise removed, as much as M2's whole share. Three further changes were tried on the schematic at ss_hot and not built: R_ret twice its first value with R1 15% longer (4.51 dB, but M1's margin falls to 0.12 V at ff_hot and S11 by 0.5 dB), M2's current 28% higher with RLOAD 28% wider and R1 20% longer (4.56 dB, 2.3 mW more), and a series switch of 150 um against 100 um (4.46 dB, S11 0.6 dB worse, which would leave about 0.4 dB at ss_cold on RC extraction). None reaches 4.5 dB at ss_hot once the 1.1 dB that the layout adds is counted. Fix: none within the 24 mW row and the S11 row. The stretch row stays unmet and is listed in ``signoff/pending`` with its best figure.

The N+ antenna diode crashed the RC extraction
  Cause: GATE_M2 carries CGATE2's eight Metal5 bottom plates, a cumulative antenna ratio of about 292 against 200 on M2's gates (Ant.b, kit's antenna deck through ``make antenna``). Magic 8.3.629 segfaults in its resistance extraction on any cell that holds the kit's N+ ``dantenna``, found on a one-NMOS scratch cell too. Fix: the kit's P+ ``dpantenna`` (DGATE2, 0.45 by 0.45 um) from GATE_M2 to VDD, reverse biased by about 0.7 V, drawn in the schematic and the layout. It moves the noise figure by 0.003 dB. M3's gate sits near 195 of 200, so CGATE3 cannot grow without a second diode.

A via row shorted X to GATE_M2
  Cause: the Via4 row over M1's source strap ran under the new Metal5 riser of GATE_M2. The noise bench caught it (9.17 dB, gain 1.88 dB at tt), since LVS of a scratch build was not run first. Fix: a gap in the row where the riser crosses.

A bus over M3's gate made the noise figure worse
  Cause: GATE_M3 is more sensitive to capacitance than to resistance, and the bus added capacitance to OUT and to ground (0.01 dB worse, 0.2 dB less gain). Fix: a narrow run kept off the drain plate.

New gate feeds broke M2.b twice
  Cause: the new Metal2 of M2's gate plate met the generator's gate bars beside their 0.29 um via pads, which left a 0.125 um notch, and then came 0.209 um from a source or drain column's end. Fix: the plate joins each bar at the bar's 0.2 um body height, and the wide Metal2 starts clear of the column ends.

T/R switch layout
-----------------

A Metal2 notch at the gate stubs
  Cause: a stub landing between two gate contacts on the generator's gate bar left a 0.105 um notch (M2.b). Fix: each stub is centred on one finger's contact, and MSHUNTTX moved 0.22 um so one riser lands on contacts in both rows.

EXTBlock missing from the GDS
  Cause: Magic writes rppd without it, its mask hints gave wrong coordinates, and reloading the GDS in the kit's GDS-style technology dropped the contacts and pins. Fix: the layout script writes the boxes straight into the GDS's top structure.

The own extraction lost the resistors
  Cause: extracting the hierarchy lost every rppd, since EXTBlock sits only in the top cell, and put all junction areas on one finger. Fix: each subcell is flattened as it is read (gds flatglob on each structure name).

Magic hides Tcl errors
  Cause: it exits 0 after a Tcl error. Fix: the layout and extraction scripts catch their errors and exit 1, and make checks their outputs.

A finger-by-finger netlist read S11 0.6 dB worse
  Cause: the merged extraction wrote ``pre_layout=0`` (see the LNA layout notes), not a per-finger term of the model. Fix: ``pre_layout=1``.

Model and datasheet benches
---------------------------

A static LO gave the chain no IF output
  Cause: the first chain noise deck held LO_INP high and LO_INN low, but the LO buffer's inputs are AC-coupled, so both mixer switches sat half on and the differential gain from LNA_OUT was zero (a noise figure of 291 dB). Fix: the deck instantiates the blocks as the top does and drives the mixer's LOP and LON directly, LOP at the supply and LON at VSS, with the LO buffer still biased and loaded.

The noise figure sweep wrote no data
  Cause: with more than one frequency point, ngspice makes the integrated-noise plot current after .noise, so the noise-figure vectors were not found. Fix: the sweep deck selects the spectrum plot (setplot noise1) before it reads them.
