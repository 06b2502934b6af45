This table was written by scripts/datasheet_table.tcl from the figures of the run of ``signoff run -j 2 signoff/umbra_datasheet.toml`` in .ci/run on a clean clone of commit 2cabb58, read from its spec/values.csv and spec/table.md. Min and max are the least and greatest figure over the corners and draws, with the place of each in parentheses. Typ is the figure at tt with no mismatch, or the mean of the draws at tt where the row has draws only. Where a bench simulated umbra_core from its layout (extracted with capacitance only), the netlist says so, and the other blocks of that bench are schematics. A row that the run left open says so in place of its figures, with the reason from signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Corners
     - Netlist
     - Sign-off
   * - settle
     - Settling to 0.05 % after the 1 pF loads are reconnected from the opposite full scale
     - 62.1 (tt)
     - 62.1
     - 189.9 (slow)
     - ns
     - at most 300, stretch
     - tt, slow, fast
     - settle, umbra_core extracted
     - met on the schematic (stretch)
   * - out_cm_signal
     - Largest output common mode less vmid over a full-scale DC differential input
     - 12.682 (slow)
     - 23.2
     - 23.2 (tt)
     - mV
     - at most 25
     - tt, slow, fast
     - cm, umbra_core extracted
     - met on the schematic
   * - idd_low_supply
     - Active current at a supply of 1.62 V, input 100 mV DC differential
     - -
     - 2.0597
     - -
     - mA
     - at most 2.5, stretch
     - tt
     - idd, umbra_core extracted
     - met on the schematic (stretch)
   * - idd_mid_supply
     - Active current at a supply of 1.8 V, input 100 mV DC differential
     - -
     - 2.0666
     - -
     - mA
     - at most 2.5, stretch
     - tt
     - idd, umbra_core extracted
     - met on the schematic (stretch)
   * - idd_high_supply
     - Active current at a supply of 1.98 V, input 100 mV DC differential
     - -
     - 2.0718
     - -
     - mA
     - at most 2.5, stretch
     - tt
     - idd, umbra_core extracted
     - met on the schematic (stretch)
   * - psrr_small_signal
     - Input-referred supply rejection at 1 MHz, small signal, two fixed-seed mismatch draws
     - 63.643 (slow, draw 1)
     - 82.272 (mean)
     - 105.33 (fast, draw 2)
     - dB
     - at least 40, stretch
     - tt, slow, fast, 2 draws each
     - psrr_ac, umbra_core extracted
     - met on the schematic (stretch)
   * - peaking
     - Closed-loop gain peaking above the 10 kHz gain
     - 0.19409 (slow)
     - 1.179
     - 1.179 (tt)
     - dB
     - at most 2.3, stretch
     - tt, slow, fast
     - ac_cl, umbra_core extracted
     - met on the schematic (stretch)
   * - step_overshoot
     - Overshoot of the closed-loop response to a 10 mV differential step
     - 7.6195 (slow)
     - 15.94
     - 15.94 (tt)
     - %
     - at most 23, stretch
     - tt, slow, fast
     - stb, umbra_core extracted
     - met on the schematic (stretch)
