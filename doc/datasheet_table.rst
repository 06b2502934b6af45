This table was written by scripts/datasheet_table.tcl from the figures of ``signoff run signoff/umbra_drive.toml`` in the run of .ci/run on a clean clone of commit 2cabb58, read from its spec/values.csv and spec/table.md. Min and max are the least and greatest figure over the corners and draws, with the place of each in parentheses. Typ is the figure at tt with no mismatch, or the mean of the draws at tt where the row has draws only. Where a bench simulated umbra_core from its layout (extracted with capacitance only), the netlist says so, and the other blocks of that bench are schematics. A row that the run left open says so in place of its figures, with the reason from signoff/pending.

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
     - 47.498 (fast, draw 15)
     - 51.668 (mean)
     - 55.377 (slow, draw 14)
     - dB
     - at least 40
     - tt, slow, fast, 30 draws each
     - ac_ol, umbra_core extracted
     - met on the schematic
   * - pm
     - Differential loop-gain phase margin at a closed-loop gain of four, extracted core
     - 52.564 (tt)
     - 52.564
     - 61.116 (slow)
     - deg
     - at least 45
     - tt, slow, fast
     - stb, umbra_core extracted
     - met on the schematic
   * - bw
     - Closed-loop -3 dB bandwidth, 1 kohm source, 1 pF MIM load per output, extracted core
     - 13.003 (slow)
     - 24.609
     - 27.106 (fast)
     - MHz
     - at least 10
     - tt, slow, fast
     - ac_cl, umbra_core extracted
     - met on the schematic
   * - cm_loop
     - Largest magnitude over frequency of the positive common-mode loop gain through the feedback resistors
     - 0.19067 (slow)
     - 0.19985
     - 0.2017 (fast)
     - V/V
     - at most 1
     - tt, slow, fast
     - stb, umbra_core extracted
     - met on the schematic
   * - latch_margin
     - Smallest differential output conductance of either Nauta stage with its inputs held, every corner and mismatch
     - 11.657 (slow, draw 14)
     - 33.948 (mean)
     - 52.214 (fast, draw 15)
     - uS
     - at least 0
     - tt, slow, fast, 30 draws each
     - latch, umbra_core extracted
     - met on the schematic
   * - psrr
     - Input-referred rejection of a 1 MHz ripple on the 1.8 V pin while logic switches on it, with the LDO, every corner and mismatch
     - 58.004 (slow, draw 14)
     - 76.647 (mean)
     - 105.34 (fast, draw 2)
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
     - 2.067
     - -
     - mA
     - at most 2.5
     - tt
     - wake, umbra_core extracted
     - met on the schematic
   * - idd_sleep
     - Power-down current, I(vdd) plus the magnitudes of I(vmid) and I(vref), over whole periods of the running clock at the end of a sleep of at least 10 us
     - 0.21307 (slow)
     - 0.27044
     - 0.55138 (fast)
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
     - 64.762 (fast)
     - 85.658
     - 97.393 (slow)
     - deg
     - at least 45
     - tt, slow, fast
     - ldo_stb, umbra_core extracted
     - met on the schematic
   * - gain_typ
     - Whole macro woken by its sequencer, 100 kHz differential sine through 1 kohm per side, typical
     - -
     - 3.9976
     - -
     - V/V
     - at least 3.9, at most 4.1
     - tt
     - typ, umbra_core extracted
     - met on the schematic
   * - gain
     - Whole macro woken by its sequencer, 100 kHz differential sine through 1 kohm per side, every corner
     - 3.8036 (fast)
     - 3.9976
     - 4.1214 (slow)
     - V/V
     - at least 3.7, at most 4.3
     - tt, slow, fast
     - typ, umbra_core extracted
     - met on the schematic
   * - thd
     - THD at 0.8 Vpp differential output, 100 kHz, transistors
     - -61.212 (tt)
     - -61.212
     - -49.941 (slow)
     - dBc
     - at most -50, stretch
     - tt, slow, fast
     - typ, umbra_core extracted
     - missed on the schematic (stretch)
   * - noise
     - Input-referred noise at 1 MHz at the source, input resistors included, estimated from .noise
     - 15.802 (tt)
     - 15.802
     - 17.211 (fast)
     - nV/rtHz
     - at most 20, stretch
     - tt, slow, fast
     - noise, umbra_core extracted
     - met on the schematic (stretch)
   * - model_bw_error
     - Closed-loop bandwidth of the fitted real-number model against the transistors at the same corner
     - 0.10621 (slow)
     - 0.30522
     - 0.30522 (tt)
     - %
     - at most 15
     - tt, slow, fast
     - model, real-number model fitted to umbra_core extracted
     - met on the schematic
   * - model_bw
     - The bandwidth row, on the fitted real-number model
     - 13.017 (slow)
     - 24.684
     - 27.181 (fast)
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
     - 0.56371 (slow)
     - 0.66034
     - 0.93528 (fast)
     - mA
     - at most 1
     - tt, slow, fast
     - wake, umbra_core extracted
     - met on the schematic
