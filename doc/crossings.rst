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

Results
-------

scripts/crossings_table.tcl wrote this page from the spec/values.csv of ``signoff run signoff/umbra_crossings.toml`` in .ci/run on a clean clone of commit 91abca4. That run ended SIGNOFF OPEN. A row's worst figure is the one nearest its limit, or furthest beyond it, over every point and draw, and the row holds where that figure is within the limit.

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
     - 41.68
     - dB
     - fs (draw 8)
     - 85
     - 1.62
     - yes
   * - gain
     - at least 11.364, at most 12.669
     - 12.34
     - dB
     - ss
     - 85
     - 1.62
     - yes
   * - pm
     - at least 45
     - 51.45
     - deg
     - sf
     - 85
     - 1.62
     - yes
   * - cm_loop
     - at most 1
     - 0.2265
     - V/V
     - sf
     - -40
     - 1.98
     - yes
   * - bw
     - at least 10
     - 11.93
     - MHz
     - ss
     - -40
     - 1.62
     - yes
   * - latch_margin
     - at least 0
     - 17.59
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
     - 67.55
     - deg
     - ff
     - 85
     - 1.98
     - yes
   * - out_cm_quiet
     - at least -15, at most 15
     - -13.07
     - mV
     - fs (draw 25)
     - -40
     - 1.62
     - yes
   * - out_cm_signal
     - at most 15
     - 38.2
     - mV
     - sf
     - 85
     - 1.98
     - no, recorded as out of reach
   * - trip_pm
     - at least 45
     - 53.72
     - deg
     - ff
     - 85
     - 1.98
     - yes
   * - trip_error
     - at least -10, at most 10
     - 7.505
     - mV
     - tt (draw 3)
     - 85
     - 1.98
     - yes
   * - trip_drop
     - at most 5
     - 1.92
     - mV
     - ss
     - -40
     - 1.62
     - yes
   * - trip_current
     - at most 50
     - 31.39
     - uA
     - ff
     - 85
     - 1.98
     - yes
   * - trip_start
     - at most 800
     - 708.6
     - ns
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
     - 47.94
     - 47.93
     - 46.52
     - 46.52
   * - ss
     - 47.77
     - 47.78
     - 47.78
     - 47.78
   * - ff
     - 47.64
     - 47.64
     - 44.25
     - 44.25
   * - sf
     - 48.63
     - 48.63
     - 48.31
     - 48.28
   * - fs
     - 46.49
     - 46.49
     - 41.68
     - 41.68

Closed-loop gain at 10 kHz, the every-corner gain row's 3.7 to 4.3 V/V in dB.

.. list-table:: gain (dB)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 12.08
     - 12.08
     - 12.12
     - 12.12
   * - ss
     - 12.29
     - 12.29
     - 12.34
     - 12.34
   * - ff
     - 11.8
     - 11.8
     - 11.8
     - 11.8
   * - sf
     - 12.09
     - 12.09
     - 12.15
     - 12.15
   * - fs
     - 12.06
     - 12.06
     - 11.97
     - 11.97

Differential loop-gain phase margin at a closed-loop gain of four.

.. list-table:: pm (deg)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 54.8
     - 54.73
     - 55.54
     - 55.53
   * - ss
     - 59.56
     - 59.37
     - 55.8
     - 55.79
   * - ff
     - 51.81
     - 51.8
     - 56.61
     - 56.61
   * - sf
     - 58.56
     - 58.35
     - 51.45
     - 51.45
   * - fs
     - 58.3
     - 58.29
     - 63.86
     - 63.86

Largest magnitude over frequency of the positive common-mode loop gain through the feedback resistors.

.. list-table:: cm_loop (V/V)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 0.2032
     - 0.2028
     - 0.1858
     - 0.1858
   * - ss
     - 0.2234
     - 0.2228
     - 0.1877
     - 0.1877
   * - ff
     - 0.1987
     - 0.1987
     - 0.1841
     - 0.1841
   * - sf
     - 0.2249
     - 0.2265
     - 0.1889
     - 0.1887
   * - fs
     - 0.2043
     - 0.2043
     - 0.182
     - 0.182

Closed-loop -3 dB bandwidth, 1 kohm source, 1 pF MIM load per output.

.. list-table:: bw (MHz)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 20.39
     - 20.6
     - 18.98
     - 18.99
   * - ss
     - 11.93
     - 12.1
     - 15.72
     - 15.74
   * - ff
     - 28.21
     - 28.24
     - 22.33
     - 22.34
   * - sf
     - 16.54
     - 16.7
     - 22.12
     - 22.27
   * - fs
     - 15.8
     - 15.81
     - 13.92
     - 13.93

Smallest differential output conductance of either Nauta stage with its inputs held.

.. list-table:: latch_margin (uS)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 28.12
     - 28.46
     - 35.61
     - 35.65
   * - ss
     - 17.59
     - 17.8
     - 27.66
     - 27.69
   * - ff
     - 38.5
     - 38.54
     - 49.19
     - 49.24
   * - sf
     - 22.13
     - 22.27
     - 34.07
     - 34.39
   * - fs
     - 25.03
     - 25.05
     - 45.21
     - 45.26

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
     - 101.7
     - 74.37
     - 70.82
   * - ss
     - 95.56
     - 95.53
     - 72.44
     - 72.16
   * - ff
     - 83.53
     - 84.58
     - 72.65
     - 67.55
   * - sf
     - 84.19
     - 79.34
     - 99.16
     - 100.6
   * - fs
     - 73.53
     - 71.96
     - 74.15
     - 70.01

Output common mode less vmid with no input, every process corner at both ends of supply and temperature, with mismatch.

.. list-table:: out_cm_quiet (mV), worst of 30 draws
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - -5.141
     - -5.04
     - 5.543
     - 5.563
   * - ss
     - -4.277
     - -4.39
     - 5.248
     - 5.268
   * - ff
     - 3.873
     - 3.891
     - 6.37
     - 6.392
   * - sf
     - 10.39
     - 10.34
     - 11.52
     - 11.79
   * - fs
     - -13.07
     - -13.06
     - -6.581
     - -6.564

Largest output common mode less vmid over a full-scale DC differential input of 100 mV.

.. list-table:: out_cm_signal (mV)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 14.29
     - 15.17
     - 23.94
     - 23.99
   * - ss
     - 5.64
     - 4.746
     - 30.92
     - 30.97
   * - ff
     - 16.37
     - 16.45
     - 15.42
     - 15.47
   * - sf
     - 24.69
     - 22.89
     - 37.67
     - 38.2
   * - fs
     - 9.809
     - 9.802
     - 5.38
     - 5.324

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
     - 59.19
     - 56.64
   * - ss
     - 180
     - 180
     - 61.56
     - 60.15
   * - ff
     - 75.54
     - 73.89
     - 56.95
     - 53.72
   * - sf
     - 180
     - 180
     - 180
     - 180
   * - fs
     - 59.31
     - 57.89
     - 58.2
     - 55.98

Replica trip point vm less vmid where the header regulates, less its value at full vdda where the header is fully on, with mismatch.

.. list-table:: trip_error (mV), worst of 30 draws
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - -1.938
     - -2.579
     - 7.479
     - 7.505

Header and footer drop together with the header fully on, at the slow corner and -40 C, where the closed-loop bandwidth is least.

.. list-table:: trip_drop (mV)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
   * - ss
     - 1.92
     - 1.885

Current of the trip-point regulator's bias and error amplifier.

.. list-table:: trip_current (uA)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 23.56
     - 23.7
     - 26.59
     - 26.72
   * - ss
     - 19.69
     - 19.8
     - 22.88
     - 22.97
   * - ff
     - 28
     - 28.18
     - 31.2
     - 31.39
   * - sf
     - 24.03
     - 24.19
     - 27.8
     - 27.96
   * - fs
     - 22.22
     - 22.32
     - 25.36
     - 25.49

From ldo_en and core_en rising together to vm within 10 mV of its operating point for good, against the sequencer's clamped wait of 8 periods at 10 MHz.

.. list-table:: trip_start (ns)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 462.5
     - 400.3
     - 494.3
     - 435.1
   * - ss
     - 547.1
     - 470.3
     - 708.6
     - 622.6
   * - ff
     - 373.7
     - 316.3
     - 405.1
     - 358.6
   * - sf
     - 412.9
     - 343.2
     - 459.1
     - 404.7
   * - fs
     - 491.7
     - 436.1
     - 431.7
     - 436.7

Long benches at the skewed corners
----------------------------------

The long benches (wake, typ, psrr and noise) take too long for the whole grid, so they run at fs and sf alone, at supplies of 1.62 and 1.98 V and at -40 and 85 C, without mismatch. Without --schematic, signoff sim simulates a cell from its extracted layout where it has one, as signoff run does. The benches simulated umbra_core from its layout, extracted by Magic with capacitances only, and umbra_trip, umbra_rnet, umbra_pd and umbra_ldo from their schematics. scripts/crossings_table.tcl -long added this section from the run logs of ``signoff sim signoff/umbra_crossings.toml wake typ psrr noise --corner fs,sf --at temp=-40,85 --at vdd=1.62,1.98 --samples 0 -j 6 --out build/signoff/umbra_long`` at commit 3b046dc. Each figure is judged against the row of signoff/umbra_drive.limits.toml that takes it, and rows held at the typical corner alone are left out. The sign-off draws mismatch for psrr (20 draws), and these runs draw none, so those figures are of a perfectly matched circuit.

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
     - 104.7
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
     - 0.4248
     - uA
     - fs
     - 85
     - 1.98
     - yes
   * - gain
     - typ.gain
     - at least 3.7, at most 4.3
     - 3.884
     - V/V
     - fs
     - 85
     - 1.62
     - yes
   * - thd
     - typ.thd_dbc
     - at most -50 (stretch)
     - -39.37
     - dBc
     - fs
     - 85
     - 1.62
     - no
   * - noise
     - noise.noise_nv
     - at most 20 (stretch)
     - 23.2
     - nV/rtHz
     - fs
     - 85
     - 1.62
     - no

Input-referred rejection of a 1 MHz ripple on the 1.8 V pin while logic switches on it, with the LDO, every corner and mismatch.

.. list-table:: psrr (dB)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - fs
     - 133.8
     - 136.5
     - 131.6
     - 133.8
   * - sf
     - 105.3
     - 109.1
     - 104.7
     - 108.4

Enable to within 0.5 % of the final differential output, 100 mV DC differential input, with the sequencer.

.. list-table:: wake (us)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - fs
     - 1.296
     - 1.296
     - 1.296
     - 1.296
   * - sf
     - 1.296
     - 1.296
     - 1.296
     - 1.296

Power-down current, I(vdd) plus the magnitudes of I(vmid) and I(vref), over whole periods of the running clock at the end of a sleep of at least 10 us.

.. list-table:: idd_sleep (uA)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - fs
     - 0.2196
     - 0.2887
     - 0.2781
     - 0.4248
   * - sf
     - 0.2177
     - 0.2865
     - 0.246
     - 0.4005

Whole macro woken by its sequencer, 100 kHz differential sine through 1 kohm per side, every corner.

.. list-table:: gain (V/V)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - fs
     - 3.993
     - 3.993
     - 3.884
     - 3.884
   * - sf
     - 4.012
     - 4.012
     - 4.046
     - 4.046

THD at 0.8 Vpp differential output, 100 kHz, transistors.

.. list-table:: thd (dBc)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - fs
     - -51.09
     - -51.11
     - -39.37
     - -39.38
   * - sf
     - -53.94
     - -53.99
     - -59.06
     - -59.3

Input-referred noise at 1 MHz at the source, input resistors included, estimated from .noise.

.. list-table:: noise (nV/rtHz)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - fs
     - 17.95
     - 17.95
     - 23.2
     - 23.19
   * - sf
     - 19.21
     - 19.16
     - 22.07
     - 22.01
