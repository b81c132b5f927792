Crossings
=========

The locked corners pair the slow process with 1.08 V and the fast process with 1.32 V, and the passives follow the process. The specification's ranges also allow the four crossings below, which signoff/ortal_crossings.toml holds as corners beside tt. Its headroom and noise-cancelling rows run in CI. Each block's shortest bench runs there once, outside CI, by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - wcs
   * - slow_hot_fast_passives
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - fast_cold_slow_passives
     - ff
     - 1.32 V
     - -40 C
     - wcs

Results
-------

These come from ``make crossings`` on the sources of commit 8fa9ba2 (2026-12-25), every cell on the schematic, since the headroom and noise-share benches read devices by their schematic names. Against these the drawn switch and LNA cost 1.8 dB of S11 and 0.5 dB of noise figure with their merged extraction, and 1.0 dB of noise figure on signoff's RC extraction, at tt (see the README). Every bench gave its figures at every crossing, and every figure meets its row's limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - NF (dB)
     - Switch and LNA gain (dB)
     - Start-up ratio, three outputs
     - Wake-up (us)
     - Conversion gain (dB)
     - Active power (mW)
   * - tt
     - -9.73
     - 3.98
     - 10.65
     - 1, 1, 1
     - 0.844
     - 18.92
     - 18.52
   * - slow_cold_high
     - -9.82
     - 3.36
     - 10.95
     - 1, 1, 1
     - 0.941
     - 19.20
     - 14.72
   * - fast_hot_low
     - -9.40
     - 4.55
     - 10.45
     - 1, 1, 1
     - 0.878
     - 18.89
     - 17.13
   * - slow_hot_fast_passives
     - -10.02
     - 4.78
     - 9.77
     - 1, 1, 1
     - 0.844
     - 18.11
     - 21.46
   * - fast_cold_slow_passives
     - -9.62
     - 3.34
     - 10.87
     - 1, 1, 1
     - 0.926
     - 18.91
     - 15.38

Sleep current at fast_hot_low is 1.52 uA. At the cold crossings the mixer now settles after READY, at 0.941 us (slow_cold_high) and 0.926 us (fast_cold_slow_passives) for the later ENABLE phase, where it settled before READY in the earlier release. The bias core's mirror was widened to W/L 128 in between for the headroom of its cascodes, and the cause of the slower settling was not isolated further. Both stay under the 1 us stretch.

Headroom
--------

Drain-source voltage above saturation at the operating point, from the rows of signoff/ortal_crossings.toml in a ``signoff run`` of the same sources (schematic). Each is the least over tt and the four crossings.

.. list-table::
   :header-rows: 1

   * - Branch
     - Least margin (V)
     - Where
   * - LNA common-gate device M1
     - 0.192
     - slow_hot_fast_passives
   * - LNA M2
     - 0.289
     - slow_hot_fast_passives
   * - LNA M3
     - 0.278
     - slow_hot_fast_passives
   * - Mixer transconductor
     - 0.068
     - slow_hot_fast_passives
   * - LO buffer tail
     - 0.057
     - slow_hot_fast_passives
   * - Bias M11
     - 0.148
     - slow_hot_fast_passives
   * - Bias M14
     - 0.036
     - fast_cold_slow_passives
   * - Bias unit devices
     - 0.030
     - fast_cold_slow_passives
   * - Bias cascode M12
     - 0.013
     - fast_hot_low
   * - Bias cascode M32
     - 0.018
     - slow_hot_fast_passives

M1's margin fell from 0.287 V when R_ret grew from 220 to 320 ohm for noise. Bias M12 and M32 were out of saturation at tt and at three crossings before the bias core was resized, and the LO buffer's input feed at six of nine corners before it became a resistor (see the failure notes).
