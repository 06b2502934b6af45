Crossings
=========

The short benches run at the crossings of the specification's ranges of process, supply, temperature and passives, beyond the three corners of the sign-off. The table was written by scripts/crossings_table.tcl from the figures of ``signoff run signoff/umbra_crossings.toml`` (``make crossings``), with umbra_core simulated from its extracted layout and the other blocks from their schematics. Each row's limit is that of the row of the same name in signoff/umbra_drive.toml, and must hold at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - fast_low_hot
     - ff
     - 1.62
     - 85
     - low
   * - slow_low_hot
     - ss
     - 1.62
     - 85
     - high
   * - fast_high_cold
     - ff
     - 1.98
     - -40
     - low
   * - slow_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - fast_passives_high
     - ff
     - 1.98
     - 85
     - high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - fast_low_hot
     - slow_low_hot
     - fast_high_cold
     - slow_passives_low
     - fast_passives_high
   * - ol_gain
     - at least 40
     - dB
     - 41.88
     - 49.37
     - 50.98
     - 49.93
     - 41.95
   * - pm
     - at least 45
     - deg
     - 54.79
     - 55.02
     - 47.17
     - 63.99
     - 56.74
   * - cm_loop
     - at most 1
     - V/V
     - 0.2064
     - 0.2386
     - 0.2381
     - 0.331
     - 0.1971
   * - bw
     - at least 10
     - MHz
     - 29.52
     - 18.32
     - 31.53
     - 13.21
     - 24.26
   * - latch_margin
     - at least 0
     - uS
     - 90.51
     - 30.7
     - 36.64
     - 15.68
     - 92.34
   * - ldo_dropout
     - at most 200
     - mV
     - 121.3
     - 75
     - 153.6
     - 113.2
     - 118
   * - ldo_pm
     - at least 45
     - deg
     - 89.65
     - 88.44
     - 86.31
     - 52.3
     - 88.39
