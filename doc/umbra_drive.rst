umbra_drive
===========

umbra_drive buffers a differential sensor signal into the two 1 pF sampling capacitors of an on-chip SAR ADC. The signal enters through 1 kohm of source resistance per side and on-chip input resistors, and the amplifier drives both outputs with a closed-loop gain of four. The amplifier runs from its own 1.4 V rail, made by a capless LDO from the shared 1.8 V supply, so that a ripple on that supply reaches the output only through the LDO's rejection and the mismatch of the two halves. Between conversions the macro sleeps with its outputs clamped to vmid, and the sequencer wakes it on en.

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

The differential gain is positive: outp - outn follows inp - inn.

Operation
---------

In operation ldo_en and core_en are high, the core is supplied from vcore and grounded through the footer, and the clamps are open. umbra_trip makes vcore from vdda through a PMOS header. Its error amplifier compares vm, the output of a replica inverter among the core's with its input tied to its output, with vmid, and lowers vcore until the inverters' trip point equals vmid. Where the trip point lies below vmid even with vcore at vdda (tt and ss at -40 C, sf), the amplifier sits at its low rail and the header is fully on (doc/umbra_trip.rst). The gain is set by the resistor ratio of umbra_rnet, Rf / (Rs + Rin) with Rs the 1 kohm source, centred for the amplifier's finite loop gain.

The sequencer samples en on the falling edge of clk through two flops. On a rising en it raises ldo_en and core_en with the clamps still on and the stage-1 outputs shorted, waits 8 clock periods for the LDO and the trip-point regulator to start, releases the clamps and the short, waits 3 more periods for the outputs to settle and raises ready. en to ready is 12.5 to 13.5 clock periods, by the phase of en against clk. In the wake bench the output settles before ready rises. With the core of the previous sizing, on its schematic, the last exit from the 0.5 % band came 0.84 us after en at fast and 0.90 us at slow, read from the waveforms of a copy of the wake deck that saves them. On the extracted core with the routed sequencer, in the run of `.ci/run` on a clean clone of commit 2cabb58, wake_us is 1.2965 us at tt and slow and 1.2955 us at fast, the time of ready's rise, so the output has settled by then. On a falling en it raises clamp and lowers ready and ldo_en, and one period later lowers core_en. The footer stays on for that period, so the charge left on vdda drains through the core to vss and not through the clamps into vmid (see the design notes). rst_n low gives the power-down state at once. rst_n must be held low while vdd ramps up. A power-up with rst_n held high is failing: the sequencer can rest with its outputs disagreeing with its state (the footer on and the LDO off while asleep, or the clamps held and ready low while en is high) until en next changes. An integrated clock gate from the PDK stops the clock of the counter and the state register in both resting states, so that in power-down only the synchroniser and the gate see the clock.

The sequencer that the wake and typ benches simulate is the routed one. `make seq` takes the synthesised netlist through the stock OpenROAD flow and writes the final database as SPICE against the PDK's cells, with the wiring capacitance of each net from the flow's extraction lumped to ground (doc/umbra_seq.rst). The clock tree is built for the gated clock only, so clk reaches the clock gate and the two synchroniser flops with no buffer, and nothing ahead of the gate switches through the sleep but the wire. core_en and clamp are driven by buf_1 cells that the flow may not resize, because a stronger driver's edges coupled current into vmid through the clamps (see the design notes).

In power-down the LDO's pass device is off and vdda floats, the footer is open, and the clamps hold both outputs at vmid. The leakage of the pass device flows through the floating rail and the core's pfets into vmid, so the sleep current counts the magnitude of the vmid and vref currents beside the vdd current.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - View
     - Content
   * - umbra_core
     - xschem, written by scripts/umbra_core_sch.tcl
     - two Nauta stages, Cx1, Cx2, Cd1, the stage-1 short and the trip-point replica (doc/umbra_core.rst)
   * - umbra_trip
     - xschem
     - PMOS header from vdda to vcore, error amplifier and its compensation, driven by the core's replica (doc/umbra_trip.rst)
   * - umbra_rnet
     - xschem
     - Rin and Rf in res_high_po units (doc/umbra_rnet.rst)
   * - umbra_pd
     - xschem
     - footer switch and output clamps (doc/umbra_pd.rst)
   * - umbra_ldo
     - xschem
     - capless LDO with a sense port for the loop probe (doc/umbra_ldo.rst)
   * - umbra_seq
     - SystemVerilog, synthesised to sky130_fd_sc_hd and routed by the OpenROAD flow
     - the sequencer, simulated as the PDK's transistors from its routed netlist (doc/umbra_seq.rst)
   * - umbra_drive_model
     - real-number SystemVerilog
     - the model of umbra_analog, fitted at each corner (doc/umbra_drive_model.rst)
   * - umbra_drive
     - hand-written SPICE
     - the top level, with umbra_analog (every analog block) beneath it

The LDO has a sense port beside vdda, the top of its feedback divider, which the top level joins to vdda. It lets the stability bench open the loop at one point. The core has a vss port beside its ground vssa, because the body of its nfets is the substrate, and a vdda port, which carries the n-well of every inverter pfet and no current in operation (doc/umbra_core.rst).

Benches
-------

Every figure comes from a plain ngspice deck in ``benches/`` that includes ``spice/umbra_drive.spice`` and runs the macro's blocks as transistors, the kit's resistors and capacitors, and the PDK's standard cells. The sign-off command supplies the models, the corner and the mismatch draw. Signals enter through 1 kohm per side, the supply through a package of 1 nH and 0.5 ohm, and each output carries 1 pF of MIM. Where the sequencer plays no part, kit tie cells hold its outputs in the active state.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - ac_ol
     - .ac in the closed loop, source common mode at vmid
     - open-loop gain as the differential output over the stage-1 input difference, both stage gains, output common mode
   * - stb
     - .ac with a Tian probe at each stage-1 input, then a 10 mV step
     - differential phase margin at the worse of the first and last 0 dB crossing, loop gain magnitude at 100 kHz (loop_100k) and return difference \|1 + T\| at 300 kHz (return_300k), peak common-mode loop gain, step overshoot
   * - ac_cl
     - .ac
     - closed-loop -3 dB bandwidth and peaking
   * - latch
     - .op and .ac with each stage's inputs held at the closed-loop point
     - differential output conductance of each stage with its outputs forced together, and the unforced output
   * - psrr
     - .ac, then .tran with 10 mV at 1 MHz on the bench supply and kit inverters switching 2 pF at 10 MHz on the same pin
     - 1 MHz component of the output over three whole periods after 1 us, referred to the input by the gain at 1 MHz
   * - wake
     - .tran of 16.5 us, reset for three periods, two wakes of 2.5 us with 10 us of sleep between
     - wake time as the later of ready's rise and the last exit from the 0.5 % band (failed if the output leaves the band while ready is high), output common mode, active and sleep current from integrated pin charge, peak vmid current
   * - typ
     - .tran of 23 us, 100 kHz sine of 0.2 Vpp differential, woken by the sequencer
     - gain and THD over two whole periods, output common mode
   * - noise
     - .noise
     - input-referred noise at 1 MHz, source and input resistors included
   * - ldo
     - .dc sweep of the supply with 4.5 mA on vdda
     - dropout where vdda has fallen 1 % below its value at 1.98 V
   * - ldo_stb
     - .ac with a Tian probe between vdda and sense, the amplifier as the load
     - LDO phase margin, LDO rejection at 1 MHz
   * - model
     - command: three short ngspice decks of umbra_analog, the Tcl fit and the model in Icarus
     - closed-loop bandwidth of the model and its error against the transistors at the same corner
   * - logic
     - command, no corner: the RTL sequencer around the model in Icarus, and the reset test on the RTL and the synthesised netlist
     - failures of the sequencer bench, unknown outputs after reset
   * - flow
     - command, no corner: the reports of the OpenROAD flow that make seq ran
     - worst setup and hold slack over the slow and fast libraries with a 5 % derate, violations left by the detailed router

The short benches also run over the whole range of process, supply and temperature in signoff/umbra_crossings.toml, with benches of its own (doc/crossings.rst): cm, the output common mode against a DC differential input of up to 100 mV; quiet, the operating point alone, whose 30 draws a point give the output common mode and the replica's trip point less vmid; trip_stb, the regulator's operating point, loop margin by Tian probe, a 100 uA step on vcore and its start-up from power-down (doc/umbra_trip.rst); and thd, the distortion of the analog part without the sequencer (below). The long benches run at the skewed corners through ``make long-crossings``.

The datasheet's own benches (settle, cm, idd and psrr_ac, with ac_cl and stb again for their curves) are judged in signoff/umbra_datasheet.toml, which CI runs beside the others at low priority. They give the settling to 0.05 % after the loads are reconnected from the opposite full scale, the output common mode against a DC differential input, the active current against the supply, and the small-signal rejection against frequency (doc/datasheet.rst). ac_cl, stb and wake write their curves with wrdata for the datasheet's plots.

The measurements of every deck are tested against circuits of ideal elements with known answers (doc/measure_tests.rst).

The wake and typ decks set ngspice's truncation-error tolerance to 1. At the default of 7 the flops of the PDK's cells flip falsely on clock edges, because their internal nodes carry no junction capacitance (doc/design_notes.rst). The wake, typ and psrr decks use the KLU solver. At tt it gave the figures of the default solver to five digits or more (psrr on its first draw, wake and typ with no draw) and took a fifth less time.

Distortion without the sequencer
--------------------------------

The thd bench judges the stretch THD row over the grid, where typ, which wakes the macro through its sequencer, would take too long. It runs umbra_analog with the sequencer's outputs tied active by kit cells, as psrr and ac_ol do, so the transient starts from the operating point of the awake macro. The source, loads and package are those of typ: 0.2 Vpp differential at 100 kHz through 1 kohm per side, for 0.8 Vpp differential at the outputs, 1 pF of MIM on each output and the package on the supply. The transient runs to 12 us with steps of at most 10 ns, and the Fourier terms are taken over the one period from 2 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain
     - fundamental of the differential output over that of the source, negative where the output is out of phase
   * - thd_dbc
     - harmonics 2 to 5 of the differential output against its fundamental, with a floor of -120 dBc
   * - out_cm_mv
     - mean output common mode less vmid over the period, under signal

A gain outside 3.5 to 4.5 marks a macro that is not awake or does not amplify, and thd_dbc then reads 0 dBc, which fails the row.

In a copy of the deck that ran 40 us and wrote vdda, vcore, vm and both outputs, at every corner at both supplies and temperatures but tt, and at tt, 85 C and 1.62 V, the rails and the loop had taken up the sine within 1 us. The one-period means of vdda, vcore and vm from 2 us on equal those from 30 us to within 10 uV, and the THD of the period from 1 us equals that of the period from 30 us to 0.001 dB. Against steps of 2 ns, steps of 10 ns move thd_dbc by 0.001 dB and the fundamental by at most 3 ppm (fs at 85 C and ss at -40 C, both at 1.62 V).

thd agrees with typ at the slow and fast corners of the sign-off. The figures come from the run of `.ci/run` on a clean clone of commit 2cabb58, with the cascoded core extracted: typ from ``signoff run signoff/umbra_drive.toml``, and thd from the points ss at -40 C and 1.62 V and ff at 85 C and 1.98 V of ``signoff run signoff/umbra_crossings.toml``, whose ss and ff corners take the resistors and capacitors of slow and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain, typ
     - gain, thd
     - thd_dbc, typ
     - thd_dbc, thd
     - out_cm_mv, typ
     - out_cm_mv, thd
   * - slow
     - 4.1214
     - 4.1214
     - -49.941
     - -49.941
     - -9.058
     - -9.057
   * - fast
     - 3.8036
     - 3.8036
     - -54.017
     - -54.018
     - 11.267
     - 11.267

The grid holds no point at tt. There the comparison was made on the core before stage 1 was cascoded, with the commit that added the thd bench (8788fa8), and typ (``signoff sim signoff/umbra_drive.toml typ --samples 0 -j 2``) and thd (``signoff sim signoff/umbra_crossings.toml thd --corner tt --at temp=27 --at vdd=1.8 --samples 0``) gave a gain of 4.0205 and a thd_dbc of -57.633 each, and an out_cm_mv of 11.616 and 11.615. It has not been repeated on the cascoded core, on which the typ run at tt in the run above gives a gain of 3.9976, a thd_dbc of -61.212 and an out_cm_mv of 14.596.

Run times
---------

In the run of `.ci/run` on a clean clone of commit 2cabb58, with the cascoded core extracted, one psrr run took 24 to 67 s, one wake run 25.7 to 27.1 minutes and one typ run 11 to 13 minutes, while signoff/umbra_core.toml, signoff/umbra_crossings.toml and signoff/umbra_datasheet.toml ran beside them at low priority on 2, 4 and 2 jobs. The time of a run is read from its folder, from the writing of its command file to the last write of its log. The .ac benches take seconds each, a run of the model bench 35 to 46 s and the logic and flow benches a second. signoff runs a configuration's benches in the order of its rows, which the locked limits file sets, so the wake runs start after the open-loop, latch and supply-rejection draws, 6.7 minutes in. The wake and typ runs have a time-out of 30 minutes, and the slowest wake run (tt) ended 2.9 minutes short of it. The spec checks of `signoff run signoff/umbra_drive.toml` took 2033 s and its planted faults 218 s, and the whole of `.ci/run` 39 minutes 39 s, beyond the 30 minutes that CI aims at. The grid ended 37 minutes in. Every run beside a wake run slows it (doc/design_notes.rst, CI over its half hour with the grid). In the run of commit 91abca4, before stage 1 was cascoded, a wake run took 14 to 15.5 minutes, a typ run 6 to 8 minutes and the whole of `.ci/run` 22 minutes 56 s. The wake deck was 19.5 us long before, with 4 us awake in each wake, and ran with the default solver, and a wake run then took 25 minutes.

On the core before stage 1 was cascoded, a run of the thd deck took 4 to 6 s in ngspice at tt, with 4 to 5 other simulations on the 8 cores, and 7.5 to 9 s with signoff's preparation, and the 20 points of the grid took 48 to 54 s on 2 jobs (``signoff sim signoff/umbra_crossings.toml thd --samples 0 -j 2``). In the run of `.ci/run` above, a thd run on the cascoded core took 7 to 12 s with signoff's preparation, and the 20 points 55 s, on 4 jobs beside the other configurations.
