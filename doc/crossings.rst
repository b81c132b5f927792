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

These come from ``make crossings`` on commit b423f1e (2026-12-25), every cell on the schematic, since the headroom and noise-share benches read devices by their schematic names. The drawn LNA's extraction raises S11 by about 0.6 dB and the noise figure by about 0.1 dB against these, as at tt in the chain (-10.39 dB on the schematic against -9.83 dB extracted). Every bench gave its figures at every crossing, and every figure meets its row's limit.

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
     - -10.39
     - 4.33
     - 10.28
     - 1, 1, 1
     - 0.844
     - 18.54
     - 18.36
   * - slow_cold_high
     - -10.42
     - 3.68
     - 10.51
     - 1, 1, 1
     - 0.844
     - 18.63
     - 14.03
   * - fast_hot_low
     - -10.14
     - 4.86
     - 10.21
     - 1, 1, 1
     - 0.844
     - 18.79
     - 17.81
   * - slow_hot_fast_passives
     - -10.77
     - 5.20
     - 9.34
     - 1, 1, 1
     - 0.844
     - 17.65
     - 21.39
   * - fast_cold_slow_passives
     - -10.24
     - 3.63
     - 10.56
     - 1, 1, 1
     - 0.844
     - 18.56
     - 14.98

Sleep current at fast_hot_low is 1.63 uA. At slow_hot_fast_passives the block currents are highest (LNA 12.8 mA, LO buffer 3.8 mA) and the mixer settles 0.62 us after ENABLE, so the margin to ready grows there.

Headroom
--------

Drain-source voltage above saturation at the operating point, from the rows of signoff/ortal_crossings.toml in the same commit (schematic). Each is the least over tt and the four crossings.

.. list-table::
   :header-rows: 1

   * - Branch
     - Least margin (V)
     - Where
   * - LNA common-gate device M1
     - 0.287
     - fast_hot_low
   * - LNA M2
     - 0.293
     - slow_hot_fast_passives
   * - LNA M3
     - 0.281
     - slow_hot_fast_passives
   * - Mixer transconductor
     - 0.070
     - slow_hot_fast_passives
   * - LO buffer tail
     - 0.041
     - slow_hot_fast_passives
   * - Bias M11
     - 0.039
     - slow_hot_fast_passives
   * - Bias M14
     - 0.068
     - slow_cold_high
   * - Bias unit devices
     - 0.050
     - slow_cold_high

Before the repairs of this release the LO tail had -3 mV and bias M14 -30 mV at slow_hot_fast_passives, and the bias units -7 mV at ss_cold (see the failure notes).
