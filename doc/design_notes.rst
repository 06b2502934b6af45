Design notes
============

Each note records a failure met while the macro was designed, with its cause and its fix.

Inverted macro from crossed input strings
-----------------------------------------

The first wiring of umbra_rnet landed the input string from srcp on in1n. Because the core does not invert from in1p to outp, the feedback runs from outn to in1p, and an input on in1n then meets outp's own feedback, so outp followed inn and the macro showed a gain of -4. The fix lands srcp on in1p, the node that outn feeds back to. A closed-loop operating point with 100 mV at the input shows the sign.

Gain just under the typical row
-------------------------------

With Rf of 20 units the finite loop gain (about 42 at 100 kHz) brought the closed-loop gain to 3.90 at tt, on the lower edge of the typical row (3.9 to 4.1). A whole unit more gives 4.08. Two units in parallel now add half a unit to each Rf, which centres the gain at 4.00 at tt (`signoff sim signoff/umbra_drive.toml ac_cl --corner tt`).

False wake sequence in the transistor-level sequencer
-----------------------------------------------------

In the first wake bench the sequencer released the clamps after four clocks instead of six, fell back to sleep for one clock and woke again, although en was steady. The second wake of the same run was clean. The flops of the kit cells flip falsely on a clock edge when ngspice runs with its default truncation-error tolerance (trtol = 7), because their internal nodes carry no junction capacitance. The wake and typ decks now set trtol = 1, which gives the same timing as a 0.1 ns step.

Measurements that ngspice parsed as redirections
------------------------------------------------

The first wake and latch decks compared vectors with `>` and `<` inside the .control section, which ngspice reads as output redirection, and used `max`, `min` and `sum`, which its vector language does not have. The comparisons are now written `gt` and `lt`, and the reductions `vecmax`, `vecmin` and `mean`. Values that one analysis makes and a later one needs are kept in control variables, because a vector belongs to the plot of the analysis that made it.

Deck measurements that the known-answer tests caught
----------------------------------------------------

Five cases of the measurement tests failed on the first decks. The 1 MHz and 100 kHz averages of psrr and typ ran over linearized points that held both ends of the window, so a DC level leaked into the cosine term (a 20 mV output offset read 59.44 dB instead of 60 dB). The last point is now left out. The psrr deck did not check that the ripple was there at all, and now prints 0 dB when the ripple at the pin is under 5 mV. stb and ldo_stb read the phase margin at the first falling 0 dB crossing only, and now take the worse of the first and the last crossing, on a grid of 100 points a decade in stb. The wake deck accepted a ready that was high before en rose, and now requires ready low in the 50 ns before en rises and high before en falls. The sleep and active currents are now integrated by `meas ... integ` on the simulator's own time points. The clock's current spikes are shorter than the 1 ns grid of the linearized data, and the average over that grid read 0.76 uA of sleep current at tt where the integrated charge of an identical run gives 0.31 uA (an earlier run at the default truncation-error tolerance even read -0.37 uA).

Core bench biased by a direct output-to-input path
--------------------------------------------------

The first core_ol deck tied outn to in1p and outp to in1n through inductors alone. The common-mode loop then has the gain of both stages in series, which is near one, so only small differences between the stages' trip points held the inputs. At fast they settled at 0.44 V and the gain read 17.6 dB on the schematic (`signoff sim signoff/umbra_core.toml core_ol --schematic`). The inductors now come from the 1:4 divider of the feedback network between vmid and the opposite output, which puts the inputs within 10 mV of 0.7 V at every corner.

Contact arrays of unequal fingers in one diffusion
--------------------------------------------------

The first layout let every unit of a row share its source strip with the next. Where the finger width changed between two pairs, the two generated cells drew their contact arrays on different grids in the shared strip, and the overlapping cuts gave 126 licon.2, 252 ct.1_b and 118 ct.2 errors in the KLayout deck, with 236 mcon.2, 126 licon.2 and 46 poly.4 errors in Magic's rules. The diffusion is now broken wherever the finger width changes, with 0.69 um between the two strips.

Gate stubs from two rows in one channel
---------------------------------------

The first pairing of the rows of each stage gave them one shared gate channel. The units of the nfet and pfet rows do not line up, so stubs coming down from one row met stubs going up from the other. LVS found in1p shorted to in1n, and the decks found 4 (KLayout) and 32 (Magic) metal 1 spacing errors. The same run drew the stage 1 short in both rows, because the script placed it wherever the clamp bus ran. Each row now has its own gate channel, and the short is placed in the nfet row only.

Cd1 top plates left open
------------------------

After the rows were paired, LVS reported o1p and o1n unmatched, each with one top plate missing. The loop that runs the buses to the trunks reused the variable that held the half-width of the Cd1 cell, so the metal 4 straps of the top plates were drawn among the trunks and never reached the plates. The loop has its own variable now.

Unequal input-to-output coupling
--------------------------------

The first order of the gate channels put in1n beside o1n in both stage 1 channels and in1p beside no output. The extraction gave 18.3 fF from in1n to o1n against 12.4 fF from in1p to o1p, and 11.1 fF from o1n to outn against 17.0 fF from o1p to outp, beside 3.6 fF for Cx1 and 7.2 fF for Cx2. Each gate channel now keeps its inputs between shields on the row's source net and reads the same mirrored with p and n exchanged, and signal trunks alternate with supply trunks. The pairs now differ by at most 0.7 fF, and the core grew from 4495 to 5160 um2.

Output common mode at the corners
---------------------------------

The first sizing put stage 1 at L = 1 um with a pfet 3.5 times its nfet and stage 2 at L = 0.5 um with a ratio of 2. The trip points of the two lengths move differently over the corners, and each stage has a common-mode gain near -1, so the output common mode took up twice their difference. With no input, ac_ol printed out_cm_mv = 7.9 at tt, 21.5 at slow and -32.0 at fast. A full-scale input (100 mV DC differential at the source, 0.4 V at the output) pulled it lower still, to -23.7, -41.7 and -54.5 mV. These full-scale figures, like those of the first two attempts below, come from .op runs of a copy of the ac_ol deck with the two sources set to vmid + 50 mV and vmid - 50 mV, and are not a project bench.

The shift under signal comes from the stage-2 loads. Their diode and cross inverters see the whole output swing, and at slow they sit about 80 mV from their own trip point, where the nfet and pfet transconductances differ, so the curvature of their current turns the swing into a common-mode shift.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes (W in um, L = 1 um unless given)
     - out_cm_mv, no input (tt, slow, fast)
     - out_cm_mv, full scale (tt, slow, fast)
     - Other figures
   * - 1
     - Stage 2 at L = 1 um with a ratio of 3.5 as in stage 1, signal nfet 30, 45 or 60, other stage-2 devices scaled with it
     - -3.3, -4.6, 2.3 (nfet 30). Width moves these by less than 0.5 mV
     - -7.6, -47.7, 3.5
     - ol_gain_db 49.7, 49.1, 46.9 (nfet 30)
   * - 2
     - As attempt 1 with the same ratio in every inverter of both stages, 4 to 6, stage-2 signal nfet 30
     - Within 7.3 mV of vmid at every ratio
     - Ratio 4: -0.6, -40.3, 8.9. Ratio 5.5: 16.1, -22.6, 21.5. Ratio 6: 20.7, -17.7, 24.9
     - At ratio 5.5 with the stage-2 cross pair 4 % weaker than its diode pair, pm_deg 22.1, 33.8, 24.0 (stb), because the stage-2 loads at L = 1 um put about four times the gate area of the first sizing on each output
   * - 3
     - Stage 1: signal 8 / 52, diode 4.04 / 18.18, cross 3.96 / 17.82. Stage 2: signal 35 / 192.5, diode 18.38 / 101.09, cross 16.62 / 91.41. Cd1 48 x 48 per half, Cx2 2.6 x 2.6
     - -5.6, 9.1, -10.9
     - 14.1, -15.3, 5.4
     - Adopted, then rebalanced once the schematic was netlisted finger by finger (next note)

Matching the lengths removes the drift of the no-input figure, and raising the ratio of every inverter moves the trip points at slow towards vmid, which shrinks the shift there while it grows at fast. The stage-1 signal pfet at 6.5 times its nfet against 4.5 in the stage-1 loads lowers the slow figure and raises the fast one, which centres the six figures. The stage-2 cross pair is 10 % weaker than its diode pair, so that the larger output capacitance of the L = 1 um loads keeps its pole above the crossover, and Cd1 grows from 35 x 35 to 48 x 48 to bring the crossover down. The stage-1 cross pair at 2 % below its diode pair gives back the stage-1 gain that the wider pfets cost at fast.

These sizes gave ol_gain_db 50.5, 50.5 and 43.6 and pm_deg 49.4, 61.7 and 52.5 at tt, slow and fast on the schematic as it was then netlisted, with every device drawn as one finger.

Schematic and layout in different model bins
--------------------------------------------

The first extraction of the rebalanced core read quite differently from its schematic. ac_ol printed out_cm_mv = -39.0, -19.5 and -38.4 at tt, slow and fast against -5.6, 9.1 and -10.9, and ol_gain_db = 37.4 at fast against 43.6. The schematic drew every device as one wide finger, while the layout splits it into fingers of 1 to 5 um, and the kit's models are binned by finger width with a different threshold in each bin. The stage-1 nfet loads were worse still: the diode fingers came out at 1.01 um and the cross fingers at 0.99 um, on either side of the 1.0 um bin edge, so the two halves of a pair whose strengths must differ by 2 % ran on different models.

The device table now gives each device its finger count, the layout draws exactly that count, and the schematic netlists one finger multiplied by the count, so both simulate the same bins. The counts keep the diode and cross fingers of a pair inside one bin (0.51 and 0.50 um for the stage-1 nfet loads). After that change the schematic and the extraction agree within 0.2 mV in out_cm_mv and 0.1 dB in ol_gain_db, but the new bins moved the output common mode to -29.2, -9.6 and -21.5 mV and the gain at fast to 39.4 dB.

A fourth attempt scaled the stage-1 signal pfet, the stage-1 load pfets, the stage-2 signal pfet and the stage-2 load pfets over a grid of 120 points (0.7 to 0.9, 0.8 to 0.95, 0.95 to 1 and 0.95 to 1.05 of the third attempt), in scratch copies of the project run with ac_ol and a full-scale operating point at the three corners. A lower stage-1 trip point gives the stage-1 pfets more headroom at fast and raises the gain there, while it raises the full-scale common mode at fast. The chosen point (0.85, 0.8, 1 and 0.95) is the one of highest gain at fast whose six common-mode figures lie within 18 mV of vmid. It gives the sizes of the present table, with the following figures on the extracted core from `signoff sim signoff/umbra_drive.toml ac_ol stb ac_cl latch --samples 0`.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - out_cm_mv, ac_ol (no input)
     - -7.0
     - 8.9
     - 5.5
   * - ol_gain_db, ac_ol
     - 50.1
     - 50.4
     - 41.7
   * - pm_deg, stb
     - 50.9
     - 64.7
     - 54.9
   * - bw_mhz, ac_cl
     - 24.0
     - 10.8
     - 29.7
   * - gdm_us, latch
     - 33.8
     - 15.7
     - 92.9

The gain at fast and the bandwidth at slow are now the thinnest rows. A stage-2 cross pair 7 % rather than 10 % weaker than its diode pair raised the gain at fast to 42.9 dB, but took the margin at tt to 45.1 degrees, and a capacitor of 50 fF across each Rf, added to a scratch copy of the top level, cut the bandwidth at slow to 10.4 MHz in ac_cl, so neither was kept.

Clamp current into vmid at power-down
-------------------------------------

The wake bench printed vmid_peak_ma = 1.23 at the fast corner, above the 1 mA that vmid may source or sink while clamped. The waveforms of a copy of the wake deck that saves them place the peak 0.1 us after clamp rose, on the edge where ldo_en and core_en fell together (5.31 us and 19.31 us). With the LDO off and the footer open, the charge on vdda left through the stage-2 pfets into the clamped outputs and through the clamps into vmid. Two smaller currents came from the clamped wait of the wake. While the LDO started, vmid fed the core through the clamps and the output pfets (0.98 mA at fast), and afterwards the clamps held the outputs against the core's own common mode, which lay below vmid at fast (0.30 mA).

The sequencer now lowers ldo_en as clamp rises and core_en one period later, so that the footer drains vdda to vss while the outputs are held. The balanced common mode lowers the current of the clamped wait. The wake bench then printed vmid_peak_ma = 0.52 at slow, 0.59 at tt and 0.79 at fast (`signoff sim signoff/umbra_drive.toml wake --corner X --samples 0`). The clamps are unchanged. At fast the saved waveforms show three peaks of about 0.79 mA, all with vmid sourcing: as the footer turns on in the wake, as the LDO turns off, and as the footer turns off one period later.

Model fit that missed the rail at slow and the bandwidth everywhere
-------------------------------------------------------------------

The first model bench took the sleeping level of vdda from the operating point that starts the wake run. With the LDO off the rail floats, and at slow the leakage left it at 0.905 V, so the rail seemed to rise by 0.486 V only and the fit stopped. After a drain the rail sleeps at 0.705 V at slow, and the level is now taken after the drain at the end of the run.

A closed-loop fit with two poles and no zero put the bandwidth 7.4 % low at tt, 5.8 % at slow and 8.5 % at fast, with errors of up to 17 % in the response near the bandwidth, because the higher poles of both stages add phase there. A zero, which the fit places in the right half-plane near 100 MHz, brings the bandwidth within 0.7 % and the response within 3 %. The LDO's transfer from vdd to vdda peaks near 6 MHz at slow (0.50 V/V against 0.08 at 1 MHz), and a fit with one pole up to 10 MHz missed it by 150 %. It is now fitted from 10 kHz to 3 MHz with one zero and two poles, within 0.5 % at every corner.

Model parameter file read too kindly
------------------------------------

The test of a garbled parameter file first passed: ``$sscanf`` with ``%f`` read 4.0x3 as 4.0 and stopped there. The model now reads each value as a word and rejects any character after the number. Icarus also refused to bind a string-typed parameter passed from a testbench to the model, so the model's PARAMS parameter is untyped.

Logic bench with no reset edge
------------------------------

The first logic bench declared rst_n with its initial value low. No falling edge then reached the sequencer's asynchronous reset, and its outputs were still unknown at 30 ns, where the bench checks the reset state. rst_n is now driven low from the bench's initial block, as in the other sequencer benches.

Sampling switch of the settling bench at slow
---------------------------------------------

The first settle deck reconnected the loads through transmission gates of nfet_01v8 (4 / 0.15 um) and pfet_01v8 (8 / 0.15 um). At slow it printed settle_ns = 1000, the failing number, while tt and fast read 86 and 68 ns. The waveform data showed the amplifier's output settled by 300 ns, and the capacitor voltage still approaching it with a time constant of about 160 ns at the end of the run. At 1.62 V and -40 C the switch on the 0.9 V side (outp) leaves the nfet about 0.7 V of gate drive and the pfet about 0.9 V, both close to their thresholds at ss. The gates are now nfet_01v8_lvt (8 / 0.15 um) and pfet_01v8_lvt (16 / 0.35 um), whose replicas in the same deck print 1448 ohm at 0.9 V and 161 ohm at 0.5 V at slow, and the capacitor voltage follows the output within 0.2 mV from 20 ns after the edge.

Figures printed twice by the datasheet decks
--------------------------------------------

The first idd and psrr_ac decks measured their figures with ``meas`` under the names that they print, then overwrote them with the failing number when the macro was not awake or the ripple was missing. ``meas`` prints its own line, so the log held the measured value beside the failing one, and the known-answer cases idd_asleep and psrr_ac_no_ripple failed because a valid number was printed. ``meas`` now writes to a name of its own, and the figure is a ``let`` of it.

Clock buffers ahead of the clock gate
-------------------------------------

With the flow's default clock-tree settings, the first routed sequencer had nine clkbuf_8 that switch at 10 MHz through the whole power-down. The tree builder split clk into a net for the clock gate and one for the two synchroniser flops, gave each a root and branch buffers, and added three delay buffers to balance the two, besides three clkbuf_8 and a dummy load behind the gate. The sequencer alone then drew 4.38 uA from vdd in power-down at tt in a scratch transient (0.289 uA for the synthesised netlist), against the 5 uA of the whole macro. The tree is now built for the gated clock only, from clkbuf_2 and with no dummy load, so clk reaches the gate and the synchroniser with no buffer, and the routed sequencer draws 0.282 uA (doc/umbra_seq.rst).

Clamp edges from port buffers sized for the load
------------------------------------------------

The first constraint file gave every output a load of 20 fF, and the flow put buf_2 port buffers on core_en and clamp, which drive 1.5 pF (the footer) and 0.6 pF (the clamps) in the macro. Once the constraint file gave each output its real load, the flow sized both buffers up to buf_8. The wake bench at tt then printed vmid_peak_ma = 2.07 (`signoff sim signoff/umbra_drive.toml wake --corner tt`), against 0.59 with the synthesised netlist and the 1 mA that vmid may carry. A scratch copy of that run, cut to the first wake and sleep, put the peaks on the edges of clamp: 1.72 mA as the clamps opened and 2.16 mA as they closed, with clamp switching in 0.3 and 0.9 ns. The charge of the clamp gates couples through their channels into vmid. With buf_2 in place of the buf_8 the same copy gave 0.58 and 0.76 mA. The flow now drives core_en and clamp with buf_1, which it inserts before global placement and may not resize or buffer, although the loads lie beyond the range that buf_1 is characterised for. The wake bench at tt then printed vmid_peak_ma = 0.553, and the cut copy gave 0.76 mA at fast. The flow's timing reports list two slew and two capacitance violations, on these two pins alone.

Supply names in the routed netlist
----------------------------------

The first netlist written from the routed database kept the supply names VDD and VSS in the header and on every cell, although the script had renamed the two nets to vdd and vss. write_cdl names a net that reaches a pin by the pin's name, and the power grid gives each supply a pin. The script now renames the pins as well, and its header check fails on any other name.

Output common mode over the grid
--------------------------------

Over the five process corners at both ends of supply and temperature, the quiet output common mode is about twice the difference between the stage-2 and stage-1 trip points plus what is left of VM less vmid, (1 - A1cm A2cm)(VM - vmid). The trip-point regulator removes the second term where the header regulates. The first term wants each stage's diode and cross loads at the nfet-to-pfet ratio of its own signal inverter, so that both trip points move together over process. The shift under signal comes from the curvature of the stage-2 loads' current, which wants loads with equal nfet and pfet transconductance factors, near a ratio of 3.6. The two aims pull the stage-2 loads in opposite directions. Three sizings were run on the schematics over the 20 points with ``signoff sim signoff/umbra_crossings.toml cm --schematic --samples 0``; the first two with an ideal regulator of gain 100 in place of umbra_trip.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes
     - No input (mV)
     - 100 mV input, largest (mV)
   * - 1
     - Stage-1 loads at 5.5 times their nfet, stage-2 loads 101.09 and 91.41 / 24 um
     - -18 to -37
     - 50 (sf, -40 C)
   * - 2
     - As 1, every stage-2 pfet 15 % wider
     - -26 to +0.2
     - 35.5 (sf, -40 C)
   * - 3
     - Each stage's loads at its signal inverter's ratio, stage-2 nfets in stage 1's model bins, stage 2 1.15 times and every pfet 1.21 times wider (the present table), umbra_trip drawn
     - -9.8 to +7.3
     - 38.5 (sf, 85 C, 1.98 V)

The third sizing meets out_cm_quiet and is kept. out_cm_signal, at most 15 mV, stays unmet and stands in signoff/pending with these three records. A sizing that gives both stages the same mixed loads (ratio near 3.6, signal inverter higher) has not been tried.

Trip-point error amplifier with standard-threshold loads
--------------------------------------------------------

The first error amplifier of umbra_trip had pfet_01v8 diode loads of 2 / 1 um. At -40 C they needed 1.22 V of gate drive at 2 uA, which left the pair's drains at 0.17 V, the pair in triode, and the amplifier with about 20 dB of gain. vm then settled 7.7 mV below vmid at ff, -40 C and 1.98 V, where the gate must sit at 0.46 V. The loads are now pfet_01v8_lvt 4 / 2 um, and the error at that point is -1.8 mV (trip_stb, ``signoff sim signoff/umbra_crossings.toml trip_stb --schematic --samples 0 --corner ff --at temp=-40 --at vdd=1.98``).

Header released after vdda was up
---------------------------------

The first umbra_trip held the header's gate at vdda in power-down, so that the header was off. The core then drew nothing until the LDO was up and the amplifier had pulled the gate down, and its start-up current reached the LDO as one step. At ss, 85 C and 1.62 V vdda fell from 1.4 to 1.04 V and vm came within 10 mV of its operating point for good 843 ns after ldo_en and core_en rose (trip_stb, trip_start_ns), against the clamped wait of 600 ns. Mgate_off now pulls the gate to vss, so the header is fully on in power-down and vcore rises with vdda as the LDO starts. The same point then gives 713 ns, of which the LDO's own start takes about 450 ns.

Power-down operating point with vdda below vss
----------------------------------------------

With the header on in power-down, one build of the macro started its wake run at tt from an operating point with vdda at -1.05 V and vcore at -0.22 V, and vmid then sourced 1.6 mA through the whole sleep (idd_sleep 1612 uA, ``signoff sim signoff/umbra_drive.toml wake --samples 0``). The rails float while the LDO is off, and the kit's transistor models hold no n-well diode that would clamp them above vss, so the solver found a state that silicon cannot reach. The same netlist with a start of 0.7 V on vdda and vcore finds the physical point, vdda at 0.70 V and 61 pA from vmid. The wake and typ decks and the model's wake deck now give that start with .nodeset.

Trip-point margin printed for a loop that fed back positively
-------------------------------------------------------------

The planted fault trip_inputs_swapped, the error amplifier's inputs swapped, left trip_pm met. At ss, 85 C and 1.62 V the operating point balanced on the unstable point of the positive loop, with vm 0.04 mV from vmid, and the Tian probe crossed 0 dB with a phase of +61 degrees, which the deck read as a margin of 241 degrees. At ss and sf at -40 C the gate ran to vdda and held the header off, and the deck, seeing no crossover with vm at full vdda below vmid, printed 180 as for a header that is fully on (trip_stb, ``signoff sim signoff/umbra_crossings.toml trip_stb --corner ss,sf --at temp=-40,85 --at vdd=1.62 --samples 0`` on a patched copy). The deck now prints a margin of 0 where the loop's phase at 1 kHz lies more than 90 degrees from 0, and where there is no crossover with the gate more than 0.3 V above vss. The known-answer cases trip_stb_positive_feedback and trip_stb_header_held_off hold both, trip_stb_two_pole and trip_stb_fully_on the margins that must stand, and the planted fault is now aimed at trip_pm.

CI over its half hour with the grid
-----------------------------------

With the grid and the regulator added, the first run of `.ci/run` on a clean clone (commit 9d97310) took 31 minutes 27 s on 8 cores, against the 30 that CI aims at. The wake runs of signoff/umbra_drive.toml are the longest chain. signoff starts them only after the open-loop, latch and supply-rejection draws, 6.5 minutes in, and with the grid, the drawn core and the datasheet's benches running beside them at low priority, each took 22 minutes. The psrr deck now measures three ripple periods after 1 us with steps of at most 2 ns, and the stb, trip_stb and cm decks take coarser steps. With the other three configurations on 2, 3 and 2 jobs, the run of commit e36a93c took 29 minutes 39 s, and its wake runs still took 21 minutes. The wake deck's steps were bounded by its 1 ns print step between the clock edges, where the truncation-error tolerance does not need them, and it now takes steps of at most 2 ns there, and the typ deck of at most 4 ns. Each change was checked against the old deck (see the decks' comments). The run of commit 91abca4, with the grid on 4 jobs, took 22 minutes 56 s, with wake runs of 14 to 15.5 minutes.

Gear's rule with the default truncation-error tolerance ran a wake run in about two thirds of the time of the trapezoidal rule at trtol = 1, and gave the same typ figures to five digits at the three corners. At fast it moved the first wake's ready 50 ns, half a clock period, earlier (wake_us 1.2455 against 1.2955 us), so the sequencer's flops switched differently, and the wake and typ decks keep the trapezoidal rule at trtol = 1. The trapezoidal rule at the default tolerance read 1.6955 us for the second wake at tt, the false wake sequence of the note above.

Distortion at the hot corners and at slow
-----------------------------------------

Over the grid the stretch THD row misses at 6 of its 20 points, at fs and ff at 85 C and at ss at -40 C, by up to 10.6 dB at fs, 85 C and 1.62 V. The third harmonic sets the figure at every point, and the supply barely moves it. At fs and ff at 85 C the regulator has lowered vcore to 1.10 and 1.21 V, and at ss and -40 C the header is fully on with the inverters near threshold (vcore from a copy of the thd deck that wrote the rails). The loop removes the harmonic by the return difference at 300 kHz, which is 21 at fs and 85 C, 25 at ss and -40 C and 30 at ff and 85 C. The thd_dbc figures come from ``signoff sim signoff/umbra_crossings.toml thd --samples 0 -j 2``, and the loop figures from ``signoff sim signoff/umbra_crossings.toml stb --samples 0 -j 2``, both with the core extracted.

.. list-table::
   :header-rows: 1

   * - Point
     - thd_dbc (dBc)
     - loop_100k
     - return_300k
   * - tt, -40 C, 1.62 V
     - -56.66
     - 59.5
     - 38.1
   * - tt, -40 C, 1.98 V
     - -56.94
     - 59.5
     - 38.3
   * - tt, 85 C, 1.62 V
     - -51.62
     - 45.0
     - 32.2
   * - tt, 85 C, 1.98 V
     - -51.63
     - 45.0
     - 32.2
   * - ss, -40 C, 1.62 V
     - -48.28
     - 51.7
     - 25.2
   * - ss, -40 C, 1.98 V
     - -48.49
     - 52.1
     - 25.5
   * - ss, 85 C, 1.62 V
     - -53.90
     - 49.9
     - 30.2
   * - ss, 85 C, 1.98 V
     - -53.93
     - 49.9
     - 30.2
   * - ff, -40 C, 1.62 V
     - -61.59
     - 58.1
     - 44.6
   * - ff, -40 C, 1.98 V
     - -61.61
     - 58.1
     - 44.6
   * - ff, 85 C, 1.62 V
     - -47.96
     - 35.6
     - 30.0
   * - ff, 85 C, 1.98 V
     - -47.97
     - 35.5
     - 30.0
   * - sf, -40 C, 1.62 V
     - -53.94
     - 58.0
     - 32.9
   * - sf, -40 C, 1.98 V
     - -53.99
     - 58.3
     - 33.2
   * - sf, 85 C, 1.62 V
     - -59.06
     - 56.4
     - 39.4
   * - sf, 85 C, 1.98 V
     - -59.30
     - 56.2
     - 39.4
   * - fs, -40 C, 1.62 V
     - -51.09
     - 49.7
     - 30.1
   * - fs, -40 C, 1.98 V
     - -51.11
     - 49.7
     - 30.2
   * - fs, 85 C, 1.62 V
     - -39.37
     - 25.6
     - 20.6
   * - fs, 85 C, 1.98 V
     - -39.38
     - 25.6
     - 20.6

The row stands in signoff/pending until the cascoded first stage and a more linear stage 2 are built. Its key is the project's own (thd_stretch), because signoff reports a stretch row as a note and not as an item, so a pending row under umbra_crossings:spec:thd covers nothing and fails the run with "nothing fails under the pending row".

Cascoded pfet with no headroom at fs and 85 C
---------------------------------------------

On the uncascoded core the stage-1 output conductance at fs, 85 C and 1.62 V was 38.8 uS per side, 29.8 uS of it in the three pfets, and the signal pfet ran at a gm/gds of 21 with 0.39 V across it. A pfet cascode as wide as the signal pfet, at L 0.5 and with its gate from a bias column on vm, left the signal pfet 0.165 V, pushed it into triode (gds 145 uS) and gave 27.0 dB of stage-1 gain. With four times the column current the cascode kept 0.115 V, at a gds of 306 uS against a gm of about 380 uS, and a cascode four times wider at L 1 with its well on its own source kept 0.096 V at 332 uS against 418 uS. These figures come from scratch copies of the core and of the ac_ol deck that printed each device's operating point (``signoff sim ... --schematic --corner fs --at temp=85 --at vdd=1.62``).

The cause is the bias of a Nauta stage. Its input and output both sit at the trip point, so every device's drain-source voltage equals its gate-source voltage, and its saturation margin is its own threshold. The lvt pfet's threshold at fs and 85 C is 0.15 V, which one device can use and two stacked devices cannot share. Only the signal nfet is cascoded, because its threshold there is 0.47 V. The pfets' n-wells went to vdda instead of vcore, which raises their threshold where the header regulates and adds 45 mV to the signal pfet's drain voltage at fs and 85 C, at no cost where the header is fully on. A signal pfet at L 2 halved its gds, but added about 1.1 pF to each stage-1 input, and the phase margin over the grid fell from 54 to 43.8 degrees, so it stays at L 1.

Stage-1 loads at L 4 and the output common mode
-----------------------------------------------

The first cascoded core ran the stage-1 loads at L 4 with 16 times the area, for the latch margin. With the stage 2 of the uncascoded core the quiet output common mode lay between 47.6 and 65.9 mV over the grid. Every stage-2 sizing that centred it widened the range: a coordinate search over 27 sizings (stage-2 nfet width, stage-2 pfet finger width, stage-1 load pfet width and stage-1 signal nfet width) ended at -27.3 to +19.4 mV, against the 15 mV of out_cm_quiet (quiet bench over the grid on scratch netlists, ``--schematic --samples 0``). An inverter of L 4 trips 35 to 53 mV below one of L 1 with the same ratio, from sf and -40 C to fs and 85 C at 1.25 V, and each stage's common-mode gain near -1 doubles any difference between the trip points of the two stages. The stage-1 loads now run at L 2 with four times the area. With the stage-2 nfets 1.15 times wider the quiet output common mode lies within 6.4 mV of vmid nominally and within -10.2 to +9.3 mV over 30 draws at every point (``signoff sim ... quiet --schematic --samples 30 --corner tt,ss,ff,sf,fs --at temp=-40,85 --at vdd=1.62,1.98``).

Trip-point bias at 44 V
-----------------------

With the cascoded core, one trip_stb run at fs, 85 C and 1.62 V printed trip_ua = 2135, where the regulator draws about 25 uA. Its operating point had the bias node of umbra_trip at 43.6 V and the inner node of its res_xhigh_po bias resistor at -795 V, a state that the resistor's ngspice model allows and silicon does not. The same netlist with a Cx2 of another size converged to the right point, so the false point depended on the solver's path alone. The bias resistor is now five res_high_po_0p35 units of L 40 in series (about 190 kohm, 3.3 uA at typical), and the operating point has been right at every point of the grid since.

Trip error at the boundary of regulation
----------------------------------------

At ff, -40 C and 1.62 V the cascoded replica trips 1.6 mV above vmid at full vdda, so the header regulates with little loop gain, and over 30 draws vm lay 9.2 mV below vmid in the worst draw, against the 10 mV of trip_error. The spread is that of the error amplifier's input pair (nfet_01v8_lvt, 8 / 1 um in all). The pair is now 16 / 2 um in all, four times the area, and the worst draw at that point is 6.4 mV (quiet, 30 draws at ff, tt and fs at both temperatures and 1.62 V, schematics). With the core extracted it is 8.2 mV, in the 30 draws that the out_cm_quiet row runs at every point in the run of .ci/run on a clean clone of commit 2cabb58. The trip_error row judges its draws at tt only, where the worst is 5.7 mV.

Folded pfets and deep drain channels far from a tap
---------------------------------------------------

The first drawing of the cascoded core put the two folds of the stage 1 pfets back to back with no tap between them, and Magic found 131 LU.3 violations (p-diffusion more than 15 um from an n-well tap) in the first fold (`signoff run signoff/umbra_core.toml --only drc,lvs,pex`). An n-well tap now lies between the folds. Once the stage 1 nfet drain channel held ten buses, the same run found 67 LU.2 violations on the gate side of the stage 1 nfets, and a substrate tap now lies between the stage 1 gate channels. The first fold then had an n-well tap on its drain side only, and a scratch copy of the device table with stage 1 pfet diode loads of 9 um fingers gave 83 LU.3 violations there. An n-well tap now lies beside that substrate tap, so both stage 1 rows have a tap on either side. It also evened out the couplings of the inputs to vdda (11.5 and 12.6 fF before, 19.0 and 18.7 fF after), at the cost of a difference of 1.1 fF in their couplings to vss, and it added 507 um2.

Unequal couplings in the first cascoded core
--------------------------------------------

The first drawing of the cascoded core kept the gate channels of the drawing before it, in which the nfet and pfet channels of each stage balanced each other, and gave the two pfet folds a pair of mirrored channels. That left the stage 1 nfet channel without a partner. The extraction of the run above gave 13.46 fF from in1p to o1p against 12.06 fF from in1n to o1n (couplings read from its netlist). vbn, the one new gate net, ran beside o1n nearest the stage 1 nfets and coupled 36.7 fF to o1n against 24.8 fF to o1p. The Cd1 top-plate straps ran over the stage 1 gate channels, each over the input buses of one side only. The stage 2 drain channels faced o1p across the substrate tap, and o1p coupled 33.1 fF to outn against 27.9 fF from o1n to outp.

Each gate channel now holds its stage's outputs on one side of its inputs, so that it balances itself, and vbn runs between the two outputs. The Cd1 straps run over a tap, and every drain channel holds its outputs between two source buses. With the outputs nearest the row, the two sides of stage 1 differed by 0.15 and 0.22 fF and those of stage 2 by 1.2 and 1.3 fF. With the outputs farthest from the row they differed by 0.13 and 0.54 fF in stage 1 and by 0.09 and 0.18 fF in stage 2, so each stage keeps its better order. In the drawing as committed the sides differ by at most 0.36 fF in stage 1 and 0.25 fF in stage 2, and vbn couples 33.9 fF to o1n and 33.5 fF to o1p (`signoff run signoff/umbra_core.toml -v -j 2`).

Power-down operating point with the regulator's bias branch at hundreds of volts
--------------------------------------------------------------------------------

With the network of 2 and 12.25 units, the typ run at fast stopped at 3.5 ns with a timestep too small (``signoff sim signoff/umbra_drive.toml typ --corner tt,slow,fast --samples 0 -j 2``). Its power-down operating point had vdda at -0.76 V, vcore at -0.12 V, the bias node of umbra_trip at 19.9 V and the node rtop above its res_xhigh_po bias resistor at -1304 V, although the deck started vdda and vcore from 0.7 V. That resistor's model has a false solution of hundreds of volts, and the floating rails leave the solver free to reach it. The former network, with the same deck, found the physical point at vdda 0.70 V, so the fault depended on the path of the solver and not on the circuit. Starting rtop and bias from 0 V in the typ and wake decks and in the model's wake deck let those runs find the physical point, and the typ run at fast then completed with a gain of 3.775 (``signoff sim signoff/umbra_drive.toml typ --corner fast --samples 0``). The same false solution appeared in trip_stb with the cascoded core ("Trip-point bias at 44 V" above), and the bias resistor was replaced by res_high_po units. The starting values were then taken out again: a copy of the typ deck cut to its operating point found vdda between 0.70 and 0.97 V and rtop at 0 V at all 20 points of the grid without them (``signoff sim`` of the copy over the grid, core extracted).

Rail fit without a stable pole pair on the cascoded core
--------------------------------------------------------

On the cascoded core, with every pfet n-well on vdda, the larger Cd1 and the regulator's bias on res_high_po, the model bench stopped at slow with "the fitted poles are not a stable pair (a1 0.317, a2 -0.00088)", and at tt its fit of vdda over vdd missed the data by 14.6 % (``signoff sim signoff/umbra_drive.toml model --schematic --corner tt,slow,fast -j 2``). The LDO's transfer no longer peaks near 6 MHz. It rises from a zero between 100 and 160 kHz towards about 0.2 V/V, and its poles lie near or above the top of the 3 MHz window. At slow a second pole and a second zero lie close together near 10 MHz, so the fit of one zero and a pair put one pole in the right half-plane. At tt a second zero near 1.3 MHz lies inside the window. A copy of the model_ac deck with the supply swept to 1 GHz, fitted with one zero and a pair over windows from 10 kHz up to 1.5, 2, 3, 5 and 10 MHz, missed by at least 3.5 %, against 0.1 to 1 % for two zeros and a pair up to 1.5 to 3 MHz. The rail fit had no bound on its error, so the 14.6 % at tt had passed unnoticed.

The fit now tries one zero and one pole, one zero and a pair, then two zeros and a pair, and keeps the first that is stable, has real zeros and follows every point within 2 %. The model's rail transfer has a second zero (ldo_zero2_hz), and a pole or zero that the data do not need is cancelled or placed 1000 times above the window. The same run now keeps two zeros and a pair at tt (0.99 %), one zero and one pole at slow (0.34 %) and one zero and a pair at fast (0.84 %), and the model's bandwidth lies within 0.4 % of the transistors' at the three corners.

Unequal couplings on the stage-1 loads at L 2
---------------------------------------------

The drawing of commit 864d646, with the stage-1 loads at L 2 and Cd1 at 51 um a side, passed DRC and LVS, but its extraction no longer balanced the two sides (`signoff run signoff/umbra_core.toml -v -j 2`, couplings read from its netlist). The stage 2 inputs coupled 32.80 and 30.86 fF to their own outputs and 16.19 and 14.41 fF to the opposite ones, because the lower edge of the larger Cd1 lay over the outp bus of the stage 2 nfet gate channel and left the outn bus beside it uncovered. vbn coupled 37.79 fF to o1n against 36.72 fF to o1p, and vm 71.45 fF to o1n against 72.41 fF to o1p.

The halves of Cd1 now move from the centre of the stack to the nearest position where neither edge lies within 1 um of an input or output bus. That moved them 0.85 um up and brought the stage 2 differences to 0.09 and 0.12 fF. A rule that also kept Cx1 and Cx2 clear of those buses moved them 5.8 um down, over both stage 2 gate channels, and left 0.18 and 0.35 fF, so it covers Cd1 alone. The stage 1 drain channels now exchange their outputs from row to row, because the stubs of the outer output cross vm, and the vm difference fell to 0.39 fF. vbn ran between the outputs in the stage 1 nfet gate channel, where the output nearest the row took 1.1 fF more of it, and exchanging that channel's outputs only moved the difference to the other output (1.2 fF). With vbn beside one output only, that output took 10.4 fF more of it (9.3 fF with vbn beside the other). vbn now runs nearest the row with a vssa shield between it and the outputs, which leaves 26.95 and 27.01 fF to o1n and o1p and costs one bus pitch (22879 to 23107 um2). The intermediate figures come from `make layout` and `signoff run signoff/umbra_core.toml --only drc,lvs,pex -j 2` on each version of the script.

CI over its half hour with the cascoded core
--------------------------------------------

The run of .ci/run on a clean clone of commit 2cabb58 took 39 minutes 39 s on 8 cores, and its wake runs took 25.7 to 27.1 minutes each, against 14 to 15.5 minutes for the uncascoded core in the run of commit 91abca4. The time-out of the wake bench is 30 minutes. A copy of the wake deck that printed ngspice's run statistics ran for the whole 16.5 us at tt on both cores side by side, under the same load (``signoff sim`` of the copy, core extracted). Both took 101 thousand time points and 283 thousand iterations, so the cascode nodes force no shorter steps. The cascoded core's run took 1567 s against 1275 s, because its circuit has 6516 equations against 5786 and more devices to evaluate at each iteration. The rest of the difference lies in the load on the machine during the run, which the grid's larger configuration adds to. No change to the wake deck was made, and CI now runs over its aim of 30 minutes.
