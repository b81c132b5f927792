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
  Cause: the replica gate sits at V_X + Vgs1, about 0.86 V, which left the 0.5 um PMOS mirror 0.19 V against a 0.22 to 0.32 V saturation voltage, so I1 ran 11% low. Fix: 6 um by 0.3 um PMOS fingers (saturation voltage 0.15 V at tt) and a lower V_X (R_ret 220 ohm, R1 300 ohm).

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

Mixer and LO buffer
-------------------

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

One-finger instances read S11 1.4 dB worse than merged ones
  Cause: signoff's own extraction writes each finger as an instance of ng=1, and the kit's model adds its fringe and junction terms per instance, so with the same 943 fF of wiring lna_match reads -8.30 dB at ff_hot against -9.69 dB with fingers merged. The merged extraction models the fingers as the schematic does, and the drawn cells are signed off on it.

Longer LNA mirrors slowed the wake-up
  Cause: 1 um PMOS mirrors would raise the IBIAS gate capacitance 13 times and delay the LNA's settling by 74 ns at ss_cold. Fix: 0.6 um, which takes M2's own share of its supply sensitivity from 12% to 9.5% at ss_cold.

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

A finger-by-finger netlist reads S11 0.6 dB worse
  Cause: the kit adds its fringe term cfrw/ng once per finger when a device is split into ng=1 instances, 19 fF on the 100 um series device. Not a fault of the layout. The merged extraction carries it once, as the schematic does.

Model and datasheet benches
---------------------------

A static LO gave the chain no IF output
  Cause: the first chain noise deck held LO_INP high and LO_INN low, but the LO buffer's inputs are AC-coupled, so both mixer switches sat half on and the differential gain from LNA_OUT was zero (a noise figure of 291 dB). Fix: the deck instantiates the blocks as the top does and drives the mixer's LOP and LON directly, LOP at the supply and LON at VSS, with the LO buffer still biased and loaded.

The noise figure sweep wrote no data
  Cause: with more than one frequency point, ngspice makes the integrated-noise plot current after .noise, so the noise-figure vectors were not found. Fix: the sweep deck selects the spectrum plot (setplot noise1) before it reads them.
