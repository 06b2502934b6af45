This table was written by scripts/datasheet_table.tcl from the figures of the run of .ci/run on a clean clone of commit 91abca4 (22 minutes 56 s on 8 cores), read from its spec/values.csv and spec/table.md. Min and max are the least and greatest figure over the corners and draws, with the place of each in parentheses. Typ is the figure at tt with no mismatch, or the mean of the draws at tt where the row has draws only. Where a bench simulated umbra_core from its layout (extracted with capacitance only), the netlist says so, and the other blocks of that bench are schematics. A row that the run left open says so in place of its figures, with the reason from signoff/pending.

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
   * - ol_gain
     - Open-loop differential DC gain, loaded, extracted core, every corner and mismatch
     - 43.811 (fast, draw 19)
     - 49.127 (mean)
     - 56.232 (slow, draw 30)
     - dB
     - at least 40
     - tt, slow, fast, 30 draws each
     - ac_ol, umbra_core extracted
     - met on the schematic
   * - pm
     - Differential loop-gain phase margin at a closed-loop gain of four, extracted core
     - 54.267 (tt)
     - 54.267
     - 59.561 (slow)
     - deg
     - at least 45
     - tt, slow, fast
     - stb, umbra_core extracted
     - met on the schematic
   * - bw
     - Closed-loop -3 dB bandwidth, 1 kohm source, 1 pF MIM load per output, extracted core
     - 11.934 (slow)
     - 20.451
     - 22.343 (fast)
     - MHz
     - at least 10
     - tt, slow, fast
     - ac_cl, umbra_core extracted
     - met on the schematic
   * - cm_loop
     - Largest magnitude over frequency of the positive common-mode loop gain through the feedback resistors
     - 0.18409 (fast)
     - 0.1913
     - 0.2234 (slow)
     - V/V
     - at most 1
     - tt, slow, fast
     - stb, umbra_core extracted
     - met on the schematic
   * - latch_margin
     - Smallest differential output conductance of either Nauta stage with its inputs held, every corner and mismatch
     - 8.6372 (slow, draw 30)
     - 32.552 (mean)
     - 55.33 (fast, draw 19)
     - uS
     - at least 0
     - tt, slow, fast, 30 draws each
     - latch, umbra_core extracted
     - met on the schematic
   * - psrr
     - Input-referred rejection of a 1 MHz ripple on the 1.8 V pin while logic switches on it, with the LDO, every corner and mismatch
     - 52.883 (slow, draw 3)
     - 85.183 (mean)
     - 116.96 (fast, draw 14)
     - dB
     - at least 40
     - tt, slow, fast, 20 draws each
     - psrr, umbra_core extracted
     - met on the schematic
   * - wake
     - Enable to within 0.5 % of the final differential output, 100 mV DC differential input, with the sequencer
     - 1.2955 (fast)
     - 1.2965
     - 1.2965 (slow)
     - us
     - at most 2
     - tt, slow, fast
     - wake, umbra_core extracted
     - met on the schematic
   * - idd_active
     - Active current of the whole macro, typical
     - -
     - 1.6942
     - -
     - mA
     - at most 2.5
     - tt
     - wake, umbra_core extracted
     - met on the schematic
   * - idd_sleep
     - Power-down current, I(vdd) plus the magnitudes of I(vmid) and I(vref), over whole periods of the running clock at the end of a sleep of at least 10 us
     - 0.21309 (slow)
     - 0.26685
     - 0.54989 (fast)
     - uA
     - at most 5
     - tt, slow, fast
     - wake, umbra_core extracted
     - met on the schematic
   * - ldo_dropout
     - LDO dropout at the largest load current over corners
     - 75.933 (tt)
     - 75.933
     - 121.27 (fast)
     - mV
     - at most 200
     - tt, slow, fast
     - ldo, schematic
     - met on the schematic
   * - ldo_pm
     - LDO loop phase margin with the amplifier as its load
     - 67.548 (fast)
     - 75.595
     - 95.555 (slow)
     - deg
     - at least 45
     - tt, slow, fast
     - ldo_stb, umbra_core extracted
     - met on the schematic
   * - gain_typ
     - Whole macro woken by its sequencer, 100 kHz differential sine through 1 kohm per side, typical
     - -
     - 4.0205
     - -
     - V/V
     - at least 3.9, at most 4.1
     - tt
     - typ, umbra_core extracted
     - met on the schematic
   * - gain
     - Whole macro woken by its sequencer, 100 kHz differential sine through 1 kohm per side, every corner
     - 3.8581 (fast)
     - 4.0205
     - 4.0955 (slow)
     - V/V
     - at least 3.7, at most 4.3
     - tt, slow, fast
     - typ, umbra_core extracted
     - met on the schematic
   * - thd
     - THD at 0.8 Vpp differential output, 100 kHz, transistors
     - -57.633 (tt)
     - -57.633
     - -47.975 (fast)
     - dBc
     - at most -50, stretch
     - tt, slow, fast
     - typ, umbra_core extracted
     - missed on the schematic (stretch)
   * - noise
     - Input-referred noise at 1 MHz at the source, input resistors included, estimated from .noise
     - 19.466 (slow)
     - 19.837
     - 21.309 (fast)
     - nV/rtHz
     - at most 20, stretch
     - tt, slow, fast
     - noise, umbra_core extracted
     - missed on the schematic (stretch)
   * - model_bw_error
     - Closed-loop bandwidth of the fitted real-number model against the transistors at the same corner
     - 0.11958 (slow)
     - 0.28077
     - 0.28077 (tt)
     - %
     - at most 15
     - tt, slow, fast
     - model, real-number model fitted to umbra_core extracted
     - met on the schematic
   * - model_bw
     - The bandwidth row, on the fitted real-number model
     - 11.948 (slow)
     - 20.508
     - 22.392 (fast)
     - MHz
     - at least 10
     - tt, slow, fast
     - model, real-number model fitted to umbra_core extracted
     - met on the schematic
   * - logic_bench
     - Failures of the self-checking sequencer bench around the model
     - -
     - 0
     - -
     - 
     - at most 0
     - tt
     - logic, RTL and synthesised sequencer in Icarus
     - met
   * - reset_test
     - Outputs unknown after reset in the Icarus reset test
     - -
     - 0
     - -
     - 
     - at most 0
     - tt
     - logic, RTL and synthesised sequencer in Icarus
     - met
   * - setup_slack
     - Worst setup slack of the routed sequencer, slow and fast libraries, 5 % derate
     - -
     - 4.38
     - -
     - ns
     - at least 0
     - tt
     - flow, routed sequencer, the flow's reports
     - met
   * - hold_slack
     - Worst hold slack of the routed sequencer, slow and fast libraries, 5 % derate
     - -
     - 0.12
     - -
     - ns
     - at least 0
     - tt
     - flow, routed sequencer, the flow's reports
     - met
   * - route_violations
     - Violations left by the detailed router in the sequencer
     - -
     - 0
     - -
     - 
     - at most 0
     - tt
     - flow, routed sequencer, the flow's reports
     - met
   * - vmid_clamp_current
     - Peak current that vmid sources or sinks through the clamps in wake and power-down, every corner
     - 0.52864 (slow)
     - 0.56134
     - 0.81321 (fast)
     - mA
     - at most 1
     - tt, slow, fast
     - wake, umbra_core extracted
     - met on the schematic
