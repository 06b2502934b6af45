umbra_drive datasheet
=====================

umbra_drive is a SKY130 hard macro that drives the two 1 pF sampling capacitors of a SAR ADC from a differential sensor signal. It is a fully differential, inverter-based amplifier with a closed-loop gain of four: two Nauta transconductor stages with cross-coupled neutralization capacitors and res_high_po feedback, the first with cascoded signal nfets. The amplifier runs from a 1.4 V rail that its own capless LDO makes from the shared 1.8 V supply, so a ripple on that supply reaches the outputs only through the LDO's rejection and the mismatch of the two halves. Between conversions the macro sleeps with both outputs clamped to vmid, and a small sequencer on the 1.8 V supply wakes it when en rises and raises ready once the outputs are valid.

The figures below come from simulation only. umbra_core is simulated from its layout, extracted with capacitance only, umbra_trip, umbra_rnet, umbra_pd and umbra_ldo from their schematics, and the sequencer from its routed netlist with the wiring capacitance of each net between the cells. No silicon has been measured.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - LDO input and sequencer supply, shared with the chip's logic
   * - vss
     - ground
     - 0 V
     - substrate and return
   * - vref
     - input
     - 0.9 V
     - LDO reference, gate load only
   * - vmid
     - input
     - 0.7 V
     - clamp level of the outputs in power-down, and the common mode of the source
   * - inp, inn
     - input
     - vmid +- 0.1 V
     - signal, each through 1 kohm of source resistance
   * - outp, outn
     - output
     - vmid +- 0.2 V
     - to the ADC sampling capacitors, 1 pF each
   * - clk
     - input
     - 1.8 V logic
     - 10 MHz
   * - en
     - input
     - 1.8 V logic, asynchronous
     - high wakes the macro, low puts it to sleep
   * - rst_n
     - input
     - 1.8 V logic, asynchronous
     - low forces the power-down state, and must be low from power-up until vdd is within its range
   * - ready
     - output
     - 1.8 V logic
     - high once the outputs are valid

The differential gain is positive, so outp - outn follows inp - inn. Each input sees 2 kohm of res_high_po at tt (Rin, two units of umbra_rnet) to the virtual ground at the stage-1 input, and the gain is set by Rf / (Rs + Rin) with Rs the 1 kohm of the source. The source is a third of Rs + Rin, so a source of another impedance changes the gain, by about a third of its own deviation (doc/umbra_rnet.rst).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - vref
     -
     - 0.9
     -
     - V
   * - vmid, and the common mode of the source
     -
     - 0.7
     -
     - V
   * - Current that vmid must source or sink while the outputs are clamped
     -
     -
     - 1
     - mA
   * - Differential input at the source, full scale
     - -0.1
     -
     - 0.1
     - V
   * - Source resistance, each side
     -
     - 1
     -
     - kohm
   * - Load, each output (cap_mim_m3_1)
     -
     - 1
     -
     - pF
   * - Clock clk
     -
     - 10
     -
     - MHz

Every figure of the tables below is simulated at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - slow
     - ss
     - 1.62
     - -40
     - high
   * - fast
     - ff
     - 1.98
     - 85
     - low

The short benches also run over the whole of these ranges (the five process corners tt, ss, ff, sf and fs, each at 1.62 and 1.98 V and at -40 and 85 C). doc/crossings.rst lists every point, and the Known limits below give the worst. The long benches (wake, typ and psrr) were run at the skewed corners sf and fs, where an inverter's trip point lies furthest from vmid, at 1.62 V and at -40 and 85 C with no mismatch draw, at commit ff02758, whose circuits and benches are those of commit 2cabb58, the present core. The upper end of the supply was not run.

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

The rows are those of the specification and of the sign-off configuration signoff/umbra_drive.toml, and their limits are the specification's. signoff labels every row "met on the schematic", because umbra_trip, umbra_rnet, umbra_pd, umbra_ldo and the sequencer stay schematic. The typical open-loop gain, latch margin and supply rejection are the means of the draws at tt, because the run made those benches with draws only. Without mismatch the supply rejection would mean little, because the two halves then cancel the ripple. The active current is bounded at tt alone, and its other corners are in the next table.

Further characteristics
-----------------------

The benches of signoff/umbra_datasheet.toml measure what an ADC designer needs beyond the specification's rows. CI runs them beside the sign-off of the macro, and ``make datasheet`` runs them on their own. The specification sets no limit for most of them, so their rows are stretch rows with a bound of this document's own, which gates nothing. The common-mode row keeps the 25 mV of the first plan (umbra_drive architecture, Budgets) at the three corners and is judged. The revised plan's 15 mV over the whole range of process, supply and temperature is judged by out_cm_signal in signoff/umbra_crossings.toml, where it is open (39.3 mV at sf, -40 C, 1.62 V), and the figure at tt, 23.2 mV, exceeds it too. The supply-current rows are judged at tt, against the 2.5 mA that the specification sets there. The wake bench gives the active current at the other corners (1.10 mA at slow and 2.44 mA at fast in the run of the table of electrical characteristics). The bounds of 2.3 dB of peaking and 23 % of overshoot are what a two-pole loop with the 45 degrees of the pm row would show.

.. include:: datasheet_benches.rst

The figures in the rest of this section come from the same run as the table. The benches, in the order of the table:

.. list-table::
   :header-rows: 1

   * - Bench
     - Setup
     - Figure
   * - settle
     - 100 mV DC differential at the source, so 0.4 V differential at the output. Each 1 pF load starts at the opposite full scale (-0.4 V differential) and is connected to its output at 50 ns through a kit transmission gate (nfet_01v8_lvt 8 / 0.15 um, pfet_01v8_lvt 16 / 0.35 um) driven by kit inverters
     - last exit of the capacitor voltage from 0.05 % of its final value, from the switch's edge. Replicas of the switch print its on-resistance at 0.9 and 0.5 V (1449 and 161 ohm at slow, 270 and 135 ohm at tt, in the run of the table)
   * - cm
     - .dc sweep of the source from -0.12 to 0.12 V differential, symmetric about vmid
     - largest output common mode less vmid within full scale, and its values at -0.1, 0 and 0.1 V
   * - idd
     - .dc sweep of the supply from 1.62 to 1.98 V, 100 mV DC differential at the source, sequencer outputs held active by kit tie cells
     - I(vdd) plus the magnitudes of I(vmid) and I(vref)
   * - psrr_ac
     - the circuit of the psrr bench with an .ac source on the bench supply, then on the signal
     - the output's ripple referred to the input by the gain at each frequency, over the ripple at the vdd pin
   * - ac_cl
     - the closed-loop bandwidth bench
     - peak of the closed-loop response above its 10 kHz value
   * - stb
     - the loop-gain bench, with its 10 mV differential step
     - overshoot of the step

The settling includes the charge that the capacitors share with the output at the switch's edge and the slew that follows, so it is a large-signal figure. In the waveform data of a slow run read when the switch was sized (doc/design_notes.rst, Sampling switch of the settling bench at slow), the capacitor voltage followed the output within 0.2 mV from 20 ns after the edge, so the figure is set by the amplifier and not by the switch. The output overshoots by up to 11 % before it settles (peak_v 0.444 V at tt against 0.400 V final). The bound of 300 ns is the settling share of the wake budget in the plan (umbra_drive architecture, Budgets).

The common mode moves with the signal because the stage-2 loads see the whole output swing (doc/design_notes.rst, Output common mode at the corners). From no input to either end of full scale it moves from 4.8 to 23.2 mV at tt, from -0.4 to -12.6 mV at slow and from 4.2 to 16.9 mV at fast, and at slow its magnitude peaks at 12.7 mV within full scale. The two ends agree within 0.01 mV at every corner. Over the whole range of process, supply and temperature it reaches 39.3 mV at sf, -40 C and 1.62 V (doc/crossings.rst).

The supply current changes little with the supply, because the core runs from the LDO's fixed rail. Between 1.62 and 1.98 V it rises by 0.012 mA at tt. The .dc figure of 2.067 mA at 1.8 V matches the 2.067 mA that the wake bench integrates from its transient, in which the sequencer also runs. This bench runs at tt only, and the wake bench gives 1.10 mA at slow and 2.44 mA at fast.

The small-signal rejection runs on two fixed-seed draws a corner, with the netlist of the psrr bench, so each draw is the same mismatch as the psrr bench's draw of the same number. On draw 1 it reads 71.31, 63.64 and 87.67 dB at 1 MHz at tt, slow and fast, against 71.30, 63.64 and 87.65 dB from the psrr bench's transient with the logic aggressor switching, and on draw 2 93.24, 76.85 and 105.33 dB against 93.23, 76.85 and 105.34 dB. Two draws are no substitute for the 20 of the psrr row.

Curves
------

.. figure:: datasheet_ac_cl.png

   Closed-loop differential gain from the source, 1 pF per output, at the three corners. ac_cl, from the run named in the table of further characteristics.

.. figure:: datasheet_stb.png

   Differential loop gain and phase at the stage-1 inputs, from the Tian probe of the stb bench, at the three corners. The phase margin is 180 degrees plus the phase where the gain crosses 0 dB. From the run named in the table of further characteristics.

.. figure:: datasheet_psrr.png

   Input-referred rejection of a ripple on the vdd pin, small signal, on mismatch draw 1 at each corner (psrr_ac, from the run named in the table of further characteristics). The dots are the 1 MHz figures of the psrr bench's transient on the same draw, from the run named in the table of electrical characteristics.

Above 1 MHz the rejection of some draws falls below 40 dB. At slow it falls below 40 dB from 50 MHz on draw 2 and from 71 MHz on draw 1, to 34.3 and 36.0 dB at 100 MHz, and on draw 1 at tt it reads 38.5 dB at 100 MHz. The specification bounds the rejection at 1 MHz only.

Sequence and timing
-------------------

The sequencer samples en on the falling edge of clk through two flops, so en may change at any time. Its state register, counter and outputs run on the rising edge of a gated copy of clk, which is stopped in the two resting states.

.. list-table::
   :header-rows: 1

   * - State
     - ldo_en
     - core_en
     - clamp
     - ready
     - Next
   * - OFF
     - 0
     - 0
     - 1
     - 0
     - CLAMPED when the synchronised en is high
   * - CLAMPED
     - 1
     - 1
     - 1
     - 0
     - SETTLING after CLAMP_CYCLES = 8 periods, DRAINING if en falls
   * - SETTLING
     - 1
     - 1
     - 0
     - 0
     - ACTIVE after READY_CYCLES = 3 periods, DRAINING if en falls
   * - ACTIVE
     - 1
     - 1
     - 0
     - 1
     - DRAINING when the synchronised en is low
   * - DRAINING
     - 0
     - 1
     - 1
     - 0
     - OFF on the next period

While clamp is high the clamps hold both outputs at vmid and a switch in umbra_core shorts the stage-1 outputs, so that the clamps carry only common-mode current. rst_n low gives the OFF state at once, whatever the clock. rst_n must be held low while vdd ramps up. A power-up with rst_n held high is failing: the sequencer can rest with its outputs disagreeing with its state (the footer on and the LDO off while asleep, or the clamps held and ready low while en is high) until en next changes.

A wake takes the following steps at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Step
     - Periods
     - Time
   * - en to the second flop of the synchroniser
     - 1 to 2 falling edges
     - 0.1 to 0.2 us
   * - to the next rising edge, where ldo_en and core_en rise with the clamps on
     - half a period
     - 0.05 us
   * - clamped wait, in which the LDO starts and the trip-point regulator sets vcore
     - 8
     - 0.8 us
   * - clamps released, the outputs settle
     - 3
     - 0.3 us
   * - en to ready
     - 12.5 to 13.5
     - 1.25 to 1.35 us

The counts are fixed in the RTL for a clock of 10 MHz. A slower clock lengthens every step, while a faster one shortens the LDO's start below what the wake bench has covered. Over the whole range of process, supply and temperature the LDO and the trip-point regulator bring vm within 10 mV of its operating point for good 357 to 770 ns after ldo_en and core_en rise, the latest at ss, 85 C and 1.62 V, within the clamped wait of 800 ns (trip_start, doc/crossings.rst).

.. figure:: datasheet_wake.png

   The first wake of the wake bench at tt, with 100 mV DC differential at the source. en rises at 1.005 us, 5 ns after a rising clock edge. ldo_en rises at 1.2 us, the clamps open at 2.0 us and ready rises at 2.3 us. From ``signoff run signoff/umbra_drive.toml`` in the run of .ci/run on a clean clone of commit 2cabb58.

In that run en to ready is 1.2965 us at tt and slow and 1.2955 us at fast (the wake row). The wake bench fails a wake whose output leaves the 0.5 % band after ready rises, so in that run the output had settled before ready rose, on both wakes at every corner. The wake bench has one phase of en against the clock, so the other end of the range in the table above is computed from the counts and was not simulated.

A falling en reaches the state register after the same synchroniser delay. On that edge clamp rises, ready falls and ldo_en falls, and one period later core_en falls. The footer stays on for that period so that the charge left on vdda drains through the core to vss rather than through the clamps into vmid. The ADC must stop sampling when ready falls.

Power-down
----------

In power-down the LDO's pass device is off and vdda floats, the footer is open, and the clamps hold both outputs at vmid. The clock still runs, and only the synchroniser and the clock gate see it. The power-down current (idd_sleep) counts I(vdd) plus the magnitudes of I(vmid) and I(vref) over whole clock periods at the end of a sleep of 10 us, because the leakage of the pass device flows through the floating rail and the core into vmid.

The routed sequencer is simulated with its clock tree, which is built for the gated clock only, so that no buffer ahead of the clock gate switches through the sleep (doc/umbra_seq.rst). In the run of .ci/run on a clean clone of commit 2cabb58 the power-down current is 0.27 uA at tt, 0.21 uA at slow and 0.55 uA at fast. The kit's cells are simulated from their schematic netlists, which leave out the wiring inside each cell, so these figures understate the power-down current.

vmid carries current at both transitions, against the 1 mA that it may source or sink while the outputs are clamped. The wake bench prints its peak, and the row vmid_clamp_current of the sign-off configuration holds it to 1 mA at every corner. In that run it is 0.66 mA at tt, 0.56 mA at slow and 0.94 mA at fast. In the waveforms read for the design notes (Clamp current into vmid at power-down), on the macro of that time, the peaks at fast came as the footer turned on in a wake, as the LDO turned off and as the footer turned off one period later, all with vmid sourcing. They were not read again on the present macro.

Behavioural model and its agreement
-----------------------------------

The real-number SystemVerilog model (model/umbra_drive_model.sv, doc/umbra_drive_model.rst) has the closed-loop gain with two poles and a zero, the output common mode, the rail's transfer through the LDO to the output, with up to two zeros and a pole pair, and the wake. Its parameters are fitted at each corner by the model bench from short simulations of umbra_analog on the same netlists as the other benches, and the model's closed-loop bandwidth is then measured in Icarus the way ac_cl measures the transistors'. The model of one draw's supply rejection stands for that draw only, and no row judges it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Closed-loop bandwidth of the transistors, umbra_core extracted (MHz)
     - 24.61
     - 13.00
     - 27.11
   * - Closed-loop bandwidth of the model (model_bw, MHz)
     - 24.68
     - 13.02
     - 27.18
   * - Bandwidth error of the model (model_bw_error, %)
     - 0.31
     - 0.11
     - 0.28
   * - Settling into 0.5 % after the clamps open, transistors and model (ns)
     - 63 and 77
     - 224 and 122
     - 23 and 70

The figures are from the model bench of ``signoff run signoff/umbra_drive.toml`` in the run of .ci/run on a clean clone of commit 2cabb58. The model's settling is 45 % shorter than the transistors' at slow and three times as long at fast, and no row judges it. The sequencer's own bench runs the RTL around the model with its committed typical parameters, and the reset test runs on the RTL and the synthesised netlist. Both printed no failure in that run.

The sequencer passes the stock OpenROAD flow with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries of the PDK timed together with a 5 % derate (doc/umbra_seq.rst).

.. list-table::
   :header-rows: 1

   * - Routed sequencer
     - Value
   * - Worst setup slack, slow and fast libraries, 5 % derate (ns)
     - 4.38
   * - Worst hold slack, slow and fast libraries, 5 % derate (ns)
     - 0.12
   * - Violations left by the detailed router
     - 0
   * - Die of the sequencer (um2)
     - 1652

The slack and violations are from the same run, and the die is that of the flow's floorplan.

Layout
------

.. figure:: umbra_core_layout.png

   umbra_core as drawn by scripts/umbra_core_layout.tcl.

umbra_core is drawn in Magic, with the trip-point replica and the cascode bias column among its inverters, vcore as its supply and vdda on the n-wells of its pfets. It was redrawn for the cascoded stage 1, whose pfets are folded into two rows. Its outline is 252.9 by 91.4 um, or 23107 um2, against 249.9 by 60.0 um (14989 um2) before stage 1 was cascoded. In the run of .ci/run on a clean clone of commit 2cabb58, ``signoff run -j 2 signoff/umbra_core.toml`` passed with no DRC violation, and its LVS matched 43 devices and 10 ports. Antenna and density rules were not run. The sequencer is placed and routed alone by the OpenROAD flow on a die of 40.48 by 40.80 um, checked by the detailed router only, with no DRC or LVS of its GDS. umbra_trip, umbra_rnet, umbra_pd and umbra_ldo exist as schematics only, so the macro as a whole has no layout, outline or abstract yet, and its area is not known.

Known limits
------------

* Only umbra_core is simulated from its layout. The other blocks, umbra_trip among them, carry estimated wire loads in their schematics, and the wiring between the blocks is not simulated.
* The sequencer's drivers of core_en and clamp are buf_1 cells, which the flow may not resize. Their loads (1.5 and 0.6 pF) lie beyond the range that buf_1 is characterised for, so the flow's report lists their slew and capacitance, and their edges are judged at transistor level by the wake bench alone. A stronger driver coupled up to 2.2 mA into vmid through the clamps (doc/design_notes.rst).
* Over the whole range of process, supply and temperature the output common mode with the full-scale 100 mV input reaches 39.3 mV at sf, -40 C and 1.62 V, against the 15 mV of the plan (out_cm_signal, doc/crossings.rst). Four sizings of the core did not meet it, and it stays open. At the three corners it is 23.2 mV at tt, -12.6 mV at slow and 16.9 mV at fast, once awake in the wake bench.
* The thinnest margins are the peak vmid current at fast (0.94 mA against 1 mA) and, over the whole range, the regulator's start-up (770 ns against the clamped wait of 800 ns, ss, 85 C, 1.62 V), the phase margin (49.4 degrees against 45, ff, -40 C, 1.98 V), the bandwidth (13.0 MHz against 10, ss, -40 C, 1.62 V) and the replica's trip point (5.7 mV from vmid against 10, in one of 30 draws). The sequencer's hold slack is 0.12 ns (from the first synchroniser flop to the second at the fast library). The design notes record why a larger cross-pair ratio and a capacitor across Rf were not kept.
* The gain is untrimmed and spans 3.80 at fast to 4.12 at slow at 100 kHz. At 10 kHz over the whole range it runs from 3.78 (ff, -40 C, 1.98 V) to 4.19 (ss, 85 C, 1.98 V). The 1 kohm source does not follow the poly resistors and is a third of Rs + Rin, so the gain moves with the resistor corner and with the source resistance (doc/umbra_rnet.rst).
* The closed loop peaks by up to 1.18 dB (tt), and its step overshoots by up to 15.9 % (tt), within the limits of a 45 degree margin but enough that the ADC must sample after the settling time and not at the first crossing of the final value.
* THD is -49.9 dBc at slow against the stretch row's -50 dBc, and -54.0 dBc at fast. Over the whole range it misses at 3 of 20 points, by up to 4.1 dB at fs, 85 C and 1.62 V (-45.9 dBc), where the regulator lowers vcore to 1.17 V (thd, doc/crossings.rst).
* The input-referred noise is at most 17.2 nV/rtHz at the three corners and 18.4 nV/rtHz over the whole range (ss, 85 C, 1.62 V), within the stretch row's 20. It is an estimate from .noise, which ngspice runs on the operating point. The switching of the sequencer and of the ADC is not included.
* The rejection is specified and simulated at 1 MHz. Near 100 MHz it falls below 40 dB on some draws.
* The wake time has been simulated for one phase of en against the clock, and en to ready can vary by one clock period with that phase.
* The model's settling after the clamps open differs from the transistors' by up to 102 ns (slow), and its rail transfer is that of one mismatch draw.
