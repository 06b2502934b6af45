Crossings
=========

The short benches run at the crossings of the specification's ranges of process, supply, temperature and passives, beyond the three corners of the sign-off. The table was written by scripts/crossings_table.tcl from the figures of ``signoff run signoff/umbra_crossings.toml`` (``make crossings``), simulated on the schematic netlist. Each row's limit is that of the row of the same name in signoff/umbra_drive.toml, and must hold at every crossing.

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
     - 43.62
     - 46.41
     - 46.5
     - 44.8
     - 43.78
   * - pm
     - at least 45
     - deg
     - 59.03
     - 57.28
     - 55.29
     - 67.32
     - 59.96
   * - cm_loop
     - at most 1
     - V/V
     - 0.1939
     - 0.1732
     - 0.1709
     - 0.1415
     - 0.186
   * - bw
     - at least 10
     - MHz
     - 53.78
     - 32.24
     - 54.13
     - 22.31
     - 42.56
   * - latch_margin
     - at least 0
     - uS
     - 62.09
     - 36.91
     - 46.51
     - 23.25
     - 62.66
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
     - 89.36
     - 86.99
     - 85.38
     - 67.85
     - 87.98
