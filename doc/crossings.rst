Crossings
=========

The rows that short benches judge are run over the whole range of process, supply and temperature, beyond the three corners of the sign-off. The corners and most rows are those of the locked signoff/umbra_crossings.limits.toml, and signoff/umbra_crossings.toml adds the project's own rows. Every row runs at each corner below at supplies of 1.62 and 1.98 V and at -40 and 85 C, 20 points in all, unless the table of rows names fewer. Each row sets the supply and temperature itself, so the corners' own are not used.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resistors
     - Capacitors
     - vref (V)
     - vmid (V)
   * - tt
     - typical
     - typical
     - 0.9
     - 0.7
   * - ss
     - high
     - high
     - 0.9
     - 0.7
   * - ff
     - low
     - low
     - 0.9
     - 0.7
   * - sf
     - typical
     - typical
     - 0.9
     - 0.7
   * - fs
     - typical
     - typical
     - 0.9
     - 0.7

The benches simulated umbra_core from its layout, extracted by Magic with capacitances only, and umbra_trip, umbra_rnet, umbra_pd and umbra_ldo from their schematics. A row with mismatch runs its draws with fixed seeds at every point, and the worst draw stands for the point.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Corners
     - Temperature (C)
     - Supply (V)
     - Draws
   * - ol_gain
     - ac_ol.ol_gain_db
     - all
     - -40, 85
     - 1.62, 1.98
     - 10
   * - gain
     - ac_cl.gain_db
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - pm
     - stb.pm_deg
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - cm_loop
     - stb.cm_loop_gain
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - bw
     - ac_cl.bw_mhz
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - latch_margin
     - latch.gdm_us
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - ldo_dropout
     - ldo.dropout_mv
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - ldo_pm
     - ldo_stb.pm_deg
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - out_cm_quiet
     - quiet.out_cm_mv
     - all
     - -40, 85
     - 1.62, 1.98
     - 30
   * - out_cm_signal
     - cm.out_cm_max_mv
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - trip_pm
     - trip_stb.pm_deg
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - trip_error
     - quiet.vm_error_mv
     - tt
     - -40, 85
     - 1.62, 1.98
     - 30
   * - trip_drop
     - trip_stb.drop_mv
     - ss
     - -40
     - 1.62, 1.98
     - none
   * - trip_current
     - trip_stb.trip_ua
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - trip_start
     - trip_stb.trip_start_ns
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - thd
     - thd.thd_dbc
     - all
     - -40, 85
     - 1.62, 1.98
     - none
   * - noise
     - noise.noise_nv
     - all
     - -40, 85
     - 1.62, 1.98
     - none

Results
-------

scripts/crossings_table.tcl wrote this page from the spec/values.csv of ``signoff run -j 4 signoff/umbra_crossings.toml`` in the run of .ci/run on a clean clone of commit 2cabb58. That run ended SIGNOFF OPEN. A row's worst figure is the one nearest its limit, or furthest beyond it, over every point and draw, and the row holds where that figure is within the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Corner
     - Temperature (C)
     - Supply (V)
     - Holds
   * - ol_gain
     - at least 40
     - 46.85
     - dB
     - fs (draw 9)
     - 85
     - 1.62
     - yes
   * - gain
     - at least 11.364, at most 12.669
     - 11.54
     - dB
     - ff
     - -40
     - 1.98
     - yes
   * - pm
     - at least 45
     - 49.38
     - deg
     - ff
     - -40
     - 1.98
     - yes
   * - cm_loop
     - at most 1
     - 0.2138
     - V/V
     - ff
     - -40
     - 1.62
     - yes
   * - bw
     - at least 10
     - 13
     - MHz
     - ss
     - -40
     - 1.62
     - yes
   * - latch_margin
     - at least 0
     - 17.32
     - uS
     - ss
     - -40
     - 1.62
     - yes
   * - ldo_dropout
     - at most 200
     - 163.8
     - mV
     - sf
     - -40
     - 1.62
     - yes
   * - ldo_pm
     - at least 45
     - 64.76
     - deg
     - ff
     - 85
     - 1.98
     - yes
   * - out_cm_quiet
     - at least -15, at most 15
     - -11.08
     - mV
     - sf (draw 15)
     - -40
     - 1.62
     - yes
   * - out_cm_signal
     - at most 15
     - 39.3
     - mV
     - sf
     - -40
     - 1.62
     - no, recorded as out of reach
   * - trip_pm
     - at least 45
     - 50
     - deg
     - fs
     - 85
     - 1.98
     - yes
   * - trip_error
     - at least -10, at most 10
     - -5.719
     - mV
     - tt (draw 1)
     - 85
     - 1.62
     - yes
   * - trip_drop
     - at most 5
     - 2.341
     - mV
     - ss
     - -40
     - 1.62
     - yes
   * - trip_current
     - at most 50
     - 30.22
     - uA
     - ff
     - 85
     - 1.98
     - yes
   * - trip_start
     - at most 800
     - 769.7
     - ns
     - ss
     - 85
     - 1.62
     - yes
   * - thd
     - at most -50 (stretch)
     - -45.87
     - dBc
     - fs
     - 85
     - 1.62
     - no
   * - noise
     - at most 20 (stretch)
     - 18.42
     - nV/rtHz
     - ss
     - 85
     - 1.62
     - yes

Figures at every point
----------------------

Each table gives one row at every point that it runs, with its description from the configuration.

Open-loop differential DC gain, loaded, every process corner at both ends of supply and temperature, with mismatch.

.. list-table:: ol_gain (dB), worst of 10 draws
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 52.16
     - 52.15
     - 50.08
     - 50.09
   * - ss
     - 51.65
     - 51.66
     - 51.15
     - 51.15
   * - ff
     - 51.69
     - 51.69
     - 48.16
     - 48.18
   * - sf
     - 51.84
     - 51.93
     - 51.74
     - 51.72
   * - fs
     - 50.75
     - 50.76
     - 46.85
     - 46.87

Closed-loop gain at 10 kHz, the every-corner gain row's 3.7 to 4.3 V/V in dB.

.. list-table:: gain (dB)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 12
     - 12
     - 12.1
     - 12.1
   * - ss
     - 12.33
     - 12.33
     - 12.44
     - 12.44
   * - ff
     - 11.54
     - 11.54
     - 11.63
     - 11.63
   * - sf
     - 12
     - 12
     - 12.12
     - 12.12
   * - fs
     - 11.98
     - 11.98
     - 12.04
     - 12.04

Differential loop-gain phase margin at a closed-loop gain of four.

.. list-table:: pm (deg)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 54.25
     - 54.09
     - 53.86
     - 53.84
   * - ss
     - 61.12
     - 60.88
     - 54.74
     - 54.72
   * - ff
     - 49.44
     - 49.38
     - 53.77
     - 53.73
   * - sf
     - 59.88
     - 59.66
     - 51.17
     - 51.11
   * - fs
     - 56.43
     - 56.41
     - 59.3
     - 59.26

Largest magnitude over frequency of the positive common-mode loop gain through the feedback resistors.

.. list-table:: cm_loop (V/V)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 0.2021
     - 0.2021
     - 0.1956
     - 0.1956
   * - ss
     - 0.1907
     - 0.1906
     - 0.1897
     - 0.1897
   * - ff
     - 0.2138
     - 0.2138
     - 0.2017
     - 0.2017
   * - sf
     - 0.2013
     - 0.2013
     - 0.1946
     - 0.1947
   * - fs
     - 0.2021
     - 0.2021
     - 0.1925
     - 0.1926

Closed-loop -3 dB bandwidth, 1 kohm source, 1 pF MIM load per output.

.. list-table:: bw (MHz)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 23.08
     - 23.36
     - 22.76
     - 22.8
   * - ss
     - 13
     - 13.21
     - 18.8
     - 18.83
   * - ff
     - 33.78
     - 33.91
     - 27.06
     - 27.11
   * - sf
     - 17.49
     - 17.68
     - 24.59
     - 24.78
   * - fs
     - 20.21
     - 20.24
     - 18.18
     - 18.22

Smallest differential output conductance of either Nauta stage with its inputs held.

.. list-table:: latch_margin (uS)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 27.5
     - 27.93
     - 37.14
     - 37.17
   * - ss
     - 17.32
     - 17.6
     - 30.27
     - 30.31
   * - ff
     - 39.43
     - 39.65
     - 48.33
     - 48.3
   * - sf
     - 20.31
     - 20.47
     - 33.57
     - 33.93
   * - fs
     - 27.95
     - 27.97
     - 41.89
     - 41.86

LDO dropout at the largest load current over the range.

.. list-table:: ldo_dropout (mV)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 91.51
     - 91.51
     - 71.19
     - 71.19
   * - ss
     - 113.4
     - 113.4
     - 75
     - 75
   * - ff
     - 153.6
     - 153.6
     - 121.3
     - 121.3
   * - sf
     - 163.8
     - 163.8
     - 99.28
     - 99.28
   * - fs
     - 52.17
     - 52.17
     - 56.25
     - 56.25

LDO loop phase margin with the amplifier as its load.

.. list-table:: ldo_pm (deg)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 100.2
     - 101.6
     - 71.59
     - 69.47
   * - ss
     - 97.39
     - 97.59
     - 78.43
     - 79.55
   * - ff
     - 95.91
     - 96.37
     - 70.83
     - 64.76
   * - sf
     - 90.1
     - 86.5
     - 99.1
     - 100.6
   * - fs
     - 69.81
     - 67.24
     - 72.27
     - 66.35

Output common mode less vmid with no input, every process corner at both ends of supply and temperature, with mismatch.

.. list-table:: out_cm_quiet (mV), worst of 30 draws
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 6.258
     - 6.376
     - 7.636
     - 7.647
   * - ss
     - -4.979
     - -4.763
     - 8.845
     - 8.855
   * - ff
     - 8.259
     - 8.302
     - 6.487
     - 6.497
   * - sf
     - -11.08
     - -10.85
     - 6.93
     - 7.042
   * - fs
     - 6.145
     - 6.156
     - 7.064
     - 7.078

Largest output common mode less vmid over a full-scale DC differential input of 100 mV.

.. list-table:: out_cm_signal (mV)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 8.986
     - 9.919
     - 24.66
     - 24.77
   * - ss
     - 12.68
     - 11.44
     - 31.03
     - 31.14
   * - ff
     - 15.47
     - 15.82
     - 16.8
     - 16.94
   * - sf
     - 39.3
     - 37.41
     - 28.45
     - 28.9
   * - fs
     - 7.445
     - 7.556
     - 9.189
     - 9.299

Phase margin of the trip-point regulator's loop by Tian probe where the header regulates; 180 where the amplifier sits at its low rail and the loop has no crossover.

.. list-table:: trip_pm (deg)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 180
     - 180
     - 58.28
     - 55.88
   * - ss
     - 180
     - 180
     - 67.85
     - 67.08
   * - ff
     - 121.5
     - 99.94
     - 54.31
     - 50.48
   * - sf
     - 180
     - 180
     - 180
     - 180
   * - fs
     - 53.66
     - 51.98
     - 52.43
     - 50

Replica trip point vm less vmid where the header regulates, less its value at full vdda where the header is fully on, with mismatch.

.. list-table:: trip_error (mV), worst of 30 draws
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - -2.139
     - -2.19
     - -5.719
     - -5.688

Header and footer drop together with the header fully on, at the slow corner and -40 C, where the closed-loop bandwidth is least.

.. list-table:: trip_drop (mV)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
   * - ss
     - 2.341
     - 2.298

Current of the trip-point regulator's bias and error amplifier.

.. list-table:: trip_current (uA)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 24.65
     - 24.79
     - 26.37
     - 26.51
   * - ss
     - 21.55
     - 21.66
     - 23.53
     - 23.63
   * - ff
     - 28.44
     - 28.61
     - 30.04
     - 30.22
   * - sf
     - 25.1
     - 25.28
     - 27.47
     - 27.62
   * - fs
     - 23.58
     - 23.69
     - 25.3
     - 25.43

From ldo_en and core_en rising together to vm within 10 mV of its operating point for good, against the sequencer's clamped wait of 8 periods at 10 MHz.

.. list-table:: trip_start (ns)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 482.9
     - 413.1
     - 544.3
     - 479.6
   * - ss
     - 589.6
     - 510.5
     - 769.7
     - 681.9
   * - ff
     - 421.4
     - 356.8
     - 433.1
     - 382.6
   * - sf
     - 450.9
     - 379.6
     - 469.5
     - 412.3
   * - fs
     - 539.7
     - 477.5
     - 482.2
     - 444.2

THD from the second to the fifth harmonic at 0.8 Vpp differential output, 100 kHz, the analog part awake from its operating point.

.. list-table:: thd (dBc)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - -58.67
     - -58.93
     - -56.02
     - -56.08
   * - ss
     - -49.94
     - -50.16
     - -56.86
     - -56.92
   * - ff
     - -65.79
     - -65.92
     - -53.94
     - -54.02
   * - sf
     - -55.26
     - -55.36
     - -60.76
     - -61.01
   * - fs
     - -55.67
     - -55.71
     - -45.87
     - -45.93

Input-referred noise at 1 MHz at the source, input resistors included, estimated from .noise, every process corner at both ends of supply and temperature.

.. list-table:: noise (nV/rtHz)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 14.07
     - 14.03
     - 17.75
     - 17.75
   * - ss
     - 15.86
     - 15.82
     - 18.42
     - 18.41
   * - ff
     - 13
     - 12.99
     - 17.22
     - 17.21
   * - sf
     - 15.49
     - 15.45
     - 17.87
     - 17.82
   * - fs
     - 14.27
     - 14.26
     - 18.42
     - 18.41

Long benches at the skewed corners
----------------------------------

The long benches (wake, typ and psrr) take too long for the whole grid, so they run at fs and sf alone, at supplies of 1.62 V and at -40 and 85 C, without mismatch. Without --schematic, signoff sim simulates a cell from its extracted layout where it has one, as signoff run does. The benches simulated umbra_core from its layout, extracted by Magic with capacitances only, and umbra_trip, umbra_rnet, umbra_pd and umbra_ldo from their schematics. scripts/crossings_table.tcl -long added this section from the run logs of ``signoff sim signoff/umbra_crossings.toml wake typ psrr --corner fs,sf --at temp=-40,85 --at vdd=1.62 --samples 0 -j 6 --out build/signoff/umbra_long`` by ``make long-crossings`` at commit ff02758. Each figure is judged against the row of signoff/umbra_drive.limits.toml that takes it, and rows held at the typical corner alone are left out. The sign-off draws mismatch for psrr (20 draws), and these runs draw none, so those figures are of a perfectly matched circuit.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Unit
     - Corner
     - Temperature (C)
     - Supply (V)
     - Holds
   * - psrr
     - psrr.psrr_db
     - at least 40
     - 117.6
     - dB
     - sf
     - 85
     - 1.62
     - yes
   * - wake
     - wake.wake_us
     - at most 2
     - 1.296
     - us
     - fs
     - -40
     - 1.62
     - yes
   * - idd_sleep
     - wake.idd_sleep_ua
     - at most 5
     - 0.2799
     - uA
     - fs
     - 85
     - 1.62
     - yes
   * - gain
     - typ.gain
     - at least 3.7, at most 4.3
     - 3.962
     - V/V
     - fs
     - -40
     - 1.62
     - yes
   * - thd
     - typ.thd_dbc
     - at most -50 (stretch)
     - -45.87
     - dBc
     - fs
     - 85
     - 1.62
     - no

Input-referred rejection of a 1 MHz ripple on the 1.8 V pin while logic switches on it, with the LDO, every corner and mismatch.

.. list-table:: psrr (dB)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - 85 C, 1.62 V
   * - fs
     - 126.6
     - 124.2
   * - sf
     - 117.6
     - 117.6

Enable to within 0.5 % of the final differential output, 100 mV DC differential input, with the sequencer.

.. list-table:: wake (us)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - 85 C, 1.62 V
   * - fs
     - 1.296
     - 1.296
   * - sf
     - 1.296
     - 1.296

Power-down current, I(vdd) plus the magnitudes of I(vmid) and I(vref), over whole periods of the running clock at the end of a sleep of at least 10 us.

.. list-table:: idd_sleep (uA)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - 85 C, 1.62 V
   * - fs
     - 0.2227
     - 0.2799
   * - sf
     - 0.2179
     - 0.2507

Whole macro woken by its sequencer, 100 kHz differential sine through 1 kohm per side, every corner.

.. list-table:: gain (V/V)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - 85 C, 1.62 V
   * - fs
     - 3.962
     - 3.965
   * - sf
     - 3.974
     - 4.034

THD at 0.8 Vpp differential output, 100 kHz, transistors.

.. list-table:: thd (dBc)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - 85 C, 1.62 V
   * - fs
     - -55.67
     - -45.87
   * - sf
     - -55.26
     - -60.76
