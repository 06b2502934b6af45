Measurement tests
=================

Every bench deck ends in a ``.control`` block that measures its figures and prints them as ``name = value``. These blocks are tested against small circuits of ideal elements whose answers are known by hand. Each case circuit drives the nodes and sources that its bench's control block reads, under the same names (``xdut.xcore.o1p`` is written directly in a flat netlist), and uses no kit models. The control block itself is never copied into the tests. The harness takes it from ``benches/<bench>.sp`` at run time, so a change to a bench's measurement is tested as written.

Running the tests
-----------------

From the project root::

   tclsh tests/run_measure_tests.tcl

For each ``tests/cases/<case>.sp`` the harness writes ``build/measure_tests/<case>/run.sp`` from a title line, the parameters ``vdd = 1.8``, ``vref = 0.9`` and ``vmid = 0.7``, the case circuit, the bench's control block and ``.end``. The ``.spiceinit`` beside it sets ``num_threads=1``, ``ngbehavior=hsa`` and ``numdgt=10`` as the sign-off runs do. ngspice runs in batch mode with a time limit of 120 s, and its output goes to ``run.log`` in the same folder. The whole set runs in a few seconds. The last line printed is ``N passed, N failed``, and the exit status is non-zero when any case failed.

Case files
----------

A case begins with comment lines that name the bench and the expected figures.

.. list-table::
   :header-rows: 1

   * - Header line
     - Meaning
   * - ``* bench: psrr``
     - The bench whose control block is tested, exactly one per case
   * - ``* expect: psrr_db = 60 +- 0.1``
     - A known answer and its tolerance, in the unit that the deck prints
   * - ``* expect: fails``
     - The case feeds a missing or garbled input, and the measurement must fail
   * - ``* expect: wake_us = 1000``
     - In a failing case, a figure and the deck's own failing number
   * - ``* expect: bw_mhz``
     - In a failing case, a figure that has no failing number

Every ``name = value`` line of the log is read, including the trailing ``at=``, ``from=`` and ``to=`` fields of ``meas``. A line that starts with a name and an equals sign but does not parse fails the case.

A known-answer case passes when every expected figure is printed as a finite number within its tolerance and ngspice reports no error. A figure that is printed more than once (``wake_us`` once per wake) is matched to its ``expect`` lines in order, and a single ``expect`` line applies to every printed value.

A failing case passes when ngspice reports an error in the control block, or when every value printed under each named figure is missing, not a number or equal to the failing number that the case gives. A failing case that names no figure needs an ngspice error.

A case that cannot run fails, whether it is listed as a miss or not. This covers a missing bench or control block, a header that does not parse, a netlist that ngspice cannot load, a crash and a time-out. ngspice leaves its exit status at zero for errors inside a control block, so any other status is taken as a run that did not happen.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Circuit
     - Known answer
   * - ac_cl_single_pole
     - Differential gain of four with one 10 MHz pole per side
     - bw_mhz = 9.976 (the 3 dB point below the 10 kHz gain), peaking_db = 0
   * - ac_cl_peaking
     - Gain of four, second order with Q = 2, peak at 10 MHz
     - bw_mhz = 15.864, peaking_db = 6.301
   * - ac_cl_no_rolloff
     - Flat response to 1 GHz
     - Fails, bw_mhz missing
   * - ac_ol_stage_gains
     - Stage 1 with a gain of 20, stage 2 with 8, output common mode 10 mV above vmid
     - stage1_db = 26.021, stage2_db = 18.062, ol_gain_db = 44.082, out_cm_mv = 10
   * - ac_ol_input_shorted
     - Stage-1 inputs tied together
     - Fails, ol_gain_db and stage1_db missing
   * - latch_stage2_smaller
     - Linear stages, 200 uS on stage 1 and 90 uS on stage 2
     - gdm1_us = 200, gdm2_us = 90, gdm_us = 90, both unforced outputs 0 mV
   * - latch_stage1_smaller
     - Linear stages, 50 uS on stage 1 and 240 uS on stage 2
     - gdm1_us = 50, gdm2_us = 240, gdm_us = 50
   * - latch_stage2_negative
     - Linear cross pair that makes stage 2 -60 uS, kept stable by the loop
     - gdm2_us = -60, gdm_us = -60
   * - latch_stage1_unforced
     - Saturating cross pair on stage 1, latched at 411 mV when held
     - Fails, gdm_us = -1000
   * - latch_stage2_unforced
     - Saturating cross pair on stage 2, latched at 82 mV when held
     - Fails, gdm_us = -1000
   * - noise_resistors
     - 1 kohm at the source, gain of four, 8 kohm in series with each output
     - noise_nv = 5.758, which is 4kT times 2 kohm at 27 C
   * - psrr_known
     - 10 mV ripple at 1 MHz on vdd, 40 uV at 1 MHz on the output, 10 MHz tones on both, gain of four
     - psrr_db = 60.0, ripple_mv = 10, out_uv = 40, gain_1mhz = 4
   * - psrr_double_output
     - As psrr_known with 80 uV on the output
     - psrr_db = 53.98, out_uv = 80
   * - psrr_no_ac_gain
     - Output ripple in the transient and no response in the ac run
     - Fails, psrr_db not a number
   * - stb_two_pole
     - Differential loop of 40 with poles at 1 and 60 MHz, common-mode loop of -0.15 with a Q = 2 peak at 10 MHz
     - loop_dc_db = 32.041, crossover_mhz = 34.63, pm_deg = 61.66, cm_loop_gain = 0.3098, overshoot_pct = 8.6 (approximate), loop_100k = 39.801, return_300k = 39.270, against 38.31 for the loop gain alone and 37.36 for 1 - T at 300 kHz
   * - stb_open_loop
     - Feedback resistors left out
     - Fails, pm_deg missing
   * - ldo_stb_two_pole
     - Loop of 990 with poles at 1 kHz and 1.73 MHz, 1 mA on the supply, 10 uS from vdd into vdda
     - pm_deg = 63.05, crossover_hz = 882 k, load_ma = 1, psrr_ldo_db = 40.78
   * - ldo_stb_no_crossover
     - Loop gain below 0 dB everywhere
     - Fails, pm_deg missing
   * - ldo_soft_knee
     - 1.4 V that bends into vdd_pin less 150 mV, 10 mV across the package
     - vdda_v = 1.4, dropout_mv = 163.73
   * - ldo_no_dropout
     - Output held at 1.4 V over the whole sweep
     - Fails, dropout_mv missing
   * - typ_harmonics
     - 0.1 V in, 0.4 V out with 10 mV second, 5 mV third and 3 mV fifth harmonic, common mode 10 mV above vmid
     - gain = 4, thd_dbc = -30.77, out_cm_mv = 10
   * - typ_ready_low
     - ready low for 100 ns inside the window
     - Fails, gain = 0
   * - wake_second_slower
     - Last exits from the 0.5 % band at 2.63 and 15.43 us, pin currents of both signs
     - wake_us = 1.624 then 1.924, final_v = 0.4, idd_active_ma = 1.5015, idd_sleep_ua = 3.5, vmid_peak_ma = 0.8
   * - wake_first_slower
     - As above with the two wakes swapped and the vmid and vref currents reversed
     - wake_us = 1.924 then 1.624, same currents
   * - wake_ready_never
     - ready stays low
     - Fails, wake_us = 1000 for both wakes
   * - wake_final_outside
     - Final values of 0.365 and 0.435 V
     - Fails, wake_us = 1000 for both wakes
   * - wake_reset_state
     - clamp low during reset
     - Fails, wake_us = 1000 for both wakes
   * - psrr_output_offset
     - As psrr_known with 20 mV of differential output offset
     - psrr_db = 60.0, out_uv = 40, because the last linearized point is left out of the average
   * - psrr_no_ripple
     - No 1 MHz ripple on the supply, only a 10 MHz tone
     - Fails, psrr_db = 0
   * - stb_two_crossings
     - As stb_two_pole with a band-pass bump near 150 MHz that lifts the loop back over 0 dB, so it crosses at 39, 139 and 154 MHz
     - pm_deg = 7.9 (from the transfer function on a fine grid), read at the last crossing within 2 degrees
   * - typ_low_distortion
     - 0.4 V out with harmonics near -51 dBc, the window ending near a peak of the output
     - thd_dbc = -50.77
   * - thd_harmonics
     - 0.1 V in, 0.4 V out with 4 mV second, 2 mV third, 1 mV fifth and 4 mV sixth harmonic, a 0.3 V step on the output until 1.52 us, common mode 10 mV above vmid
     - gain = 4, thd_dbc = -38.819, out_cm_mv = 10. Counting the sixth harmonic would give -36.36 dBc, and a window from 0 reads a gain of 4.99
   * - thd_clean
     - 0.4 V sine on a 20 mV differential offset
     - gain = 4, thd_dbc = -120 (the deck's floor), out_cm_mv = 0
   * - thd_asleep
     - Both outputs held at vmid
     - Fails, thd_dbc = 0 and gain = 0
   * - thd_inverted
     - 0.4 V out of phase with the input
     - Fails, thd_dbc = 0, because the gain reads -4
   * - thd_no_source
     - No srcp and srcn
     - Fails with an ngspice error
   * - wake_ready_early
     - ready rises before en and never falls
     - Fails, wake_us = 1000 for both wakes
   * - wake_first_ready_early
     - ready rises at 2.0 us, before the last exit from the band at 2.93 us, and at 15.4 us, after the last exit at 15.13 us
     - wake_us = 1000 then 1.8955, out_cm_mv = 0
   * - wake_second_ready_early
     - ready rises at 2.8 us, after the last exit at 2.33 us, and at 14.5 us, before the last exit at 15.43 us, with both outputs 20 mV below vmid
     - wake_us = 1.7955 then 1000, out_cm_mv = -20
   * - wake_glitch_while_ready
     - The output settles at 1.7 us and ready rises at 2.0 us, then the output leaves the band from 2.9 to 2.96 us. The second wake settles at 14.2 us and ready rises at 14.5 us
     - wake_us = 1000 then 0.9955, out_cm_mv = 0
   * - settle_exponential
     - Capacitor voltage from -0.4 to 0.4 V with a time constant of 10 ns from 50 ns, replica switches of 300 and 120 ohm
     - settle_ns = 82.94, which is 10 ns times ln(4000), switch_high_ohm = 300, switch_low_ohm = 120
   * - settle_late_excursion
     - As settle_exponential, then 1 mV out of the band from 300 to 310 ns
     - settle_ns = 260
   * - settle_never_connected
     - Capacitors held at the opposite full scale
     - Fails, settle_ns = 1000
   * - settle_too_slow
     - As settle_exponential with a time constant of 150 ns, still outside the band in the last 0.2 us
     - Fails, settle_ns = 1000
   * - cm_even
     - Gain of four, common mode 10 mV above vmid plus 0.1 V per V squared of input
     - out_cm_zero_mv = 10, out_cm_neg_mv = out_cm_pos_mv = out_cm_max_mv = 11, the 11.44 mV at the ends of the sweep lying outside full scale
   * - cm_odd_negative
     - Common mode 5 mV below vmid plus 0.1 V per V of input
     - out_cm_neg_mv = -15, out_cm_pos_mv = 5, out_cm_max_mv = 15
   * - cm_odd_positive
     - As cm_odd_negative with the slope reversed
     - out_cm_neg_mv = 5, out_cm_pos_mv = -15, out_cm_max_mv = 15
   * - cm_no_gain
     - Outputs held at vmid
     - Fails, out_cm_max_mv = 1000
   * - idd_known
     - 1.8 kohm on the supply, 0.2 mA into vmid, 0.1 mA out of vref
     - idd_low_ma = 1.2, idd_mid_ma = 1.3, idd_high_ma = 1.4
   * - idd_pin_signs
     - As idd_known with the vmid and vref currents reversed
     - The same figures
   * - idd_asleep
     - Outputs at vmid below a supply of 1.8 V
     - Fails, all three figures 1000
   * - psrr_ac_known
     - Three quarters of the bench ripple at the pin, 4 mV per V of it at the output through a 1 MHz pole, gain of four with a 2 MHz pole
     - psrr_1mhz_db = 62.04, against 64.54 if the bench's ripple were taken for the pin's
   * - psrr_ac_no_ripple
     - 1 % of the bench ripple at the pin
     - Fails, psrr_1mhz_db = 0
   * - trip_stb_two_pole
     - Header of 1 mS into 1 kohm with a pole at 1 MHz, vm 0.6 of vcore, error amplifier of 100 with a pole at 10 kHz: a loop of 60
     - regulating = 1, crossover_hz = 530 k, pm_deg = 63.16
   * - trip_stb_positive_feedback
     - As trip_stb_two_pole with the amplifier inverted, balanced on its unstable operating point
     - Fails, pm_deg = 0
   * - trip_stb_fully_on
     - vm 0.45 of vcore, below vmid at full vdda, the gate a logistic of the amplifier's output that sits at vss
     - regulating = 0, gate_v = 0, pm_deg = 180
   * - trip_stb_header_held_off
     - As trip_stb_fully_on with the amplifier inverted, the gate at 1.4 V
     - Fails, gate_v = 1.4, pm_deg = 0

The wake time is the later of ready's rise and the last exit from the band, and is failed when the output is outside the band at or after ready's rise. Each wake case puts an excursion out of the band after the output has first settled, so the last exit and not the first entry is taken, and the three ready cases tell a ready that rises on a settled output from one that rises early. The latch cases hold a 20 mV input offset, so both closed-loop stage outputs sit away from zero (one of them negative) and the unforced outputs are checked against a non-zero reference. The two unforced cases use ``.nodeset`` to start the held operating point in a latched state.

Note that gdm_us is the conductance of each output to the common mode in the half circuit. A resistor R from each output to ground reads 1/R (in uS), which is twice the conductance seen between the two outputs.

The loop-gain cases load the probe's input side with a resistor (20 kohm per side in stb, 100 kohm in ldo_stb, 1 Gohm in trip_stb). With an ideal input the probe current in ldo_stb is exactly zero and the current-injection ratio divides by zero, while a real gate always draws some current.

Listed misses
-------------

Cases whose measurement is known to be wrong are listed in ``tests/measure_misses``, one case name and its reason per line. They are printed as listed misses and do not fail the run. A listed case that passes, or a listed name without a case, fails the run, so the list is cleaned up when a bench is fixed.

wake_first_slower and wake_second_slower are listed. Their ready rises at 2.0 and 14.5 us, before the output's last exit from the band, so the wake deck fails both of their wakes. The cases still expect the last exit alone (1.924 and 1.624 us). The first entries of the list were five cases that showed faults in the decks, which were then mended (see the design notes): psrr_output_offset, psrr_no_ripple, typ_low_distortion, stb_two_crossings and wake_ready_early.

The noise deck has no failing number. With a source that drives nothing, ngspice prints about 1.6e11 nV/rtHz, which fails the noise row by size, so noise has no failing case.
