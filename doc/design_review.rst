Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a concrete case that the plan failed, computed by hand from figures read in the PDK's model files, Liberty and electrical tables. No simulation was run for the review. Every finding was accepted and the plan changed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Cx1 of 1 to 2.5 pF shows the stage-1 inputs a negative conductance of about 100 uS per pF above the stage-1 pole, against 250 uS from the resistors. Margin falls to 30 degrees at 2 pF and a right-half-plane pole appears from 2.5 pF.
     - blocks pm, bw
     - Cx1 and Cx2 stay near their gate-drain capacitance (Cx1 - Cgd1 at most 0.5 pF). The dominant pole is set by Cd1, a MIM capacitor across the stage-1 outputs.
     - stb at every corner, with a closed-loop step beside the Tian margin, and the sweep of Cx1 and Cx2 on the extracted core in doc/cx_sweep.rst.
   * - DR2
     - At L = 0.35 um the lvt inverter's gm/gds is near 19, and a cross-pair ratio of 0.85 caps a stage at 21.8 dB, so two stages reach about 38 dB.
     - blocks ol_gain
     - Cross-pair ratio 0.90 to 0.96, L = 1 um in stage 1 (gm/gds near 70) and 0.5 um in stage 2, stage gains budgeted as a pair with the common-mode gain.
     - ac_ol with 30 draws at every corner, printing both stage gains.
   * - DR3
     - The source pins the input common mode at vmid while the trip point moves by up to 80 mV. A stage common-mode gain product of 3.5 drives the output to a rail at the slow corner.
     - blocks gain, ol_gain
     - Diode and cross pairs together as strong as the signal inverter, so that the common-mode gain product stays between 0.8 and 1.25.
     - ac_ol and typ print the output common mode at every corner.
   * - DR4
     - At ss and -40 C the lvt thresholds nearly use up the 1.38 V of core headroom. Sized at typical, the bandwidth at the slow corner lands near 8 MHz.
     - blocks latch_margin, bw, idd_active
     - Gain, latch margin and bandwidth are sized at the slow corner first. The dropout load is taken from the fast corner (4.5 mA).
     - doc/inverter_table.rst, latch at every corner with 30 draws, and the short benches at the crossings of the ranges in doc/crossings.rst.
   * - DR5
     - An LDO with no compensation element has about 13 degrees of margin.
     - blocks ldo_pm
     - A capacitor from the pass gate to vdd sets the dominant pole, about 10 pF sits on vdda, and the output pole stays at least twice the crossover at the lightest load.
     - ldo_stb at every corner, at the lightest and heaviest load.
   * - DR6
     - In power-down the pass device's leakage flows through the floating vdda and the core PMOS into vmid, and a signed sum of pin currents cancels it.
     - blocks idd_sleep or hides it
     - The pass device is chosen for its off-current at ff and 85 C. The sleep current is I(vdd) + abs(I(vmid)) + abs(I(vref)) over whole clock periods at the end of a sleep of at least 10 us.
     - wake at the fast corner.
   * - DR7
     - Without a reset the flops start in an unknown state, and three measures can pass on a macro that never woke (final value read while clamped, last crossing at the sleep edge, first entry at zero).
     - masks wake, gain
     - rst_n low for three clock periods with the power-down state checked, en raised 5 ns after a clock edge, final value averaged over the 0.5 us before en falls, the run failed unless ready rose and the final value lies between 0.37 and 0.43 V, wake taken as the last exit from the band.
     - wake and typ at every corner, the known-answer cases wake_ready_early, wake_ready_never, wake_final_outside and typ_ready_low, and the planted sequencer fault supply_off_with_clamp.
   * - DR8
     - A latch bench can converge onto a latched operating point, where the measured conductance is large and positive.
     - masks latch_margin
     - The differential output is forced to zero by the measuring source with the common mode free, and the unforced differential output is printed and fails above 50 mV.
     - latch, its known-answer cases of a latched stage, and the planted fault cross_pair_short_length, a stage-1 cross pair drawn at stage 2's length.
   * - DR9
     - During the clamped wait the powered core drives about 1.8 mA into each clamp, and an nfet clamp at vmid has little drive at the slow corner.
     - costs margin
     - A switch shorts the stage-1 outputs while clamped, so the clamps carry only common-mode current. The clamps are lvt devices sized at ss and -40 C.
     - wake prints the peak vmid current at every corner.
   * - DR10
     - The supply-rejection row needs long transients, with 60 draws in CI.
     - costs the CI time
     - One psrr and one wake run are timed and the seconds recorded, and the psrr deck holds the sequencer's outputs with kit tie cells.
     - The run times in doc/umbra_drive.rst, and CI's wall time.
   * - DR11
     - The resistors alone give 14.6 nV/rtHz at 85 C, so the core must keep gm1 at or above 0.4 mS at the fast corner.
     - stretch row
     - gm1 is about 0.8 mS at typical and Cd1 is sized for the pole from it.
     - noise at every corner.

Second review
-------------

A second reading of the plan, again with nothing simulated, found three more cases. The first and the third were then run on the design with the shortest bench that shows them, and the second once the sequencer was routed. The two that held for the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The wake bench times the analog output alone and asks only that ready rose by the end of the wake. A ready that rises before the output settles (the ADC converts a wrong value) passes, and so does one that rises long after the output settled.
     - masks wake
     - wake_us is the later of ready's rise and the last exit of the output from its 0.5 % band, and is 1000 when the output leaves the band between ready's rise and en's fall, on both wakes.
     - wake at every corner, and the known-answer cases of ready before a settled output and ready long after it, in each wake.
   * - DR13
     - The sleep current is simulated on the synthesised sequencer, which has no clock tree. The buffers and wiring that clock-tree synthesis adds toggle at 10 MHz through the sleep, and 0.1 pF at 1.98 V draws 2 uA, so a routed macro can draw more than the 5 uA that idd_sleep allows while the row passes near 3 uA.
     - masks idd_sleep
     - The wake and typ benches take the sequencer as routed, written by write_cdl from the final database with its clock tree and wiring, and the clock buffers ahead of the gate are kept small or left out.
     - wake and typ at every corner, on build/seq/umbra_seq.spice, which scripts/seq_cdl.tcl writes with write_cdl from the routed database with its clock tree and wire loads. The flow and the sequencer's power-down current are in doc/umbra_seq.rst.

The third case held that the crossover spreads with gm over the corners while the pole at the stage-1 inputs (about 4 kohm and 0.5 pF) stays fixed near 80 MHz, so that a crossover of 40 MHz at fast would leave about 31 degrees of phase margin. For the design as built it did not hold. The crossover is 13.7 MHz at tt, 6.5 MHz at slow and 16.5 MHz at fast on the extracted core, and the phase margin, with the input pole in the loop, is 50.9, 64.7 and 54.9 degrees (stb), and 51.4 degrees at the worst point of the grid of process, supply and temperature (sf, 85 C, 1.62 V, doc/crossings.rst). The sweep of Cx1 in doc/cx_sweep.rst adds up to about 70 fF to each stage-1 input and costs 1.5 degrees at fast. The conflict that the case names is nevertheless where the margins are thinnest, with the bandwidth at slow (10.8 MHz against 10) and the phase margin at tt and at ff and -40 C. A capacitor across each Rf, as the case suggests, lowered the bandwidth at slow in ac_cl (doc/design_notes.rst), so none was added.


Review of the revision for the whole range
------------------------------------------

Run over the kit's five process corners at both ends of supply and temperature, the first design failed ol_gain, the closed-loop gain and ldo_pm at fs and sf, and its output common mode left 25 mV at -40 C. The revised plan added the trip-point regulator (doc/umbra_trip.rst), fixed the LDO at light load and judged every short row over the grid (doc/crossings.rst). A third reading, of that revision and again with nothing simulated, found five cases, each accepted and the plan changed. The runs named below are ``signoff run signoff/umbra_crossings.toml`` in the run of .ci/run on a clean clone of commit 91abca4, with the core extracted and the other blocks from their schematics, unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - At ss and -40 C the header is fully on. 15 mV of drop there takes about 40 % of the current of four devices that run 12 to 23 mV above threshold, and the bandwidth falls from 10.8 to about 9.7 MHz.
     - blocks bw
     - Header and footer drop together at most 5 mV at ss and -40 C, with a 2000 um header whose gate the amplifier pulls to within 31 mV of vss there, and the slow bandwidth raised first by the wider stage 2.
     - Row trip_drop: 1.9 mV at ss, -40 C. ac_cl over the grid: 11.9 MHz at ss, -40 C, 1.62 V, against the limit of 10 MHz (12.6 MHz on the schematics, so the 12 MHz that the plan asked of the core before the header is not reached after extraction).
   * - DR15
     - At sf and ss, -40 C, 1.98 V the header is fully on, so a capacitor on vcore adds to the LDO's output capacitance and takes its margin from 37.5 to about 30 degrees.
     - blocks ldo_pm
     - No capacitor on vcore. The regulator is compensated at the header's gate, and the LDO takes a zero resistor in series with its gate capacitor (doc/umbra_ldo.rst).
     - ldo_stb over the grid with umbra_trip: 67.5 degrees or more. psrr at slow and idd_active at tt in ``signoff run signoff/umbra_drive.toml``.
   * - DR16
     - The regulator can only lower VM, so where VM lies below vmid at full vdda (8 of the 20 points) the output common mode keeps its error, +30 to +43 mV at sf and -40 C.
     - blocks the output common mode within 15 mV
     - Each stage's loads at the ratio of its signal inverter, so that both trip points move together, and the stage-2 nfets in stage 1's model bins (doc/design_notes.rst, "Output common mode over the grid").
     - Row out_cm_quiet: -13.1 to +11.8 mV over 30 draws at every point. Row out_cm_signal: 38.2 mV at sf, 85 C, 1.98 V against 15 mV, unmet after three recorded sizings (doc/attempts) and listed in signoff/pending.
   * - DR17
     - Where the amplifier sits at its rail the loop gain stays below 0 dB, there is no crossover, and a phase margin that cannot be measured prints as a failure.
     - masks or fails the regulator's stability
     - trip_stb takes the Tian-probe margin where vm at full vdda lies above vmid. Where it lies below, it prints the state, the gate voltage, the peak loop gain and the drop, and the margin as 180. A loop with no crossover while the header regulates or with the gate more than 0.3 V above vss, and a loop whose phase at 1 kHz lies more than 90 degrees from 0, print 0. A 100 uA step on vcore runs at every point.
     - Row trip_pm in the run of .ci/run on a clean clone of commit 91abca4: 53.7 degrees or more where the header regulates, 180 at the 8 points where it is fully on. The step settles within 2 mV in 87 to 97 ns at tt, -40 C and 61 to 71 ns at ff, -40 C, the boundary points. The known-answer cases trip_stb_fully_on, trip_stb_header_held_off, trip_stb_positive_feedback and trip_stb_two_pole, and the planted fault trip_inputs_swapped, which trip_pm catches (doc/design_notes.rst, "Trip-point margin printed for a loop that fed back positively").
   * - DR18
     - At ff, 85 C, 1.98 V vcore ends near 1.2 V, gm1 falls about a quarter and the noise rises from 19.9 to about 21.3 nV/rtHz against 20.
     - stretch row
     - The current that the header saves at hot corners goes back into the stage-1 signal inverter, or the stretch row is recorded as missed.
     - The stretch row is missed: noise 21.3 nV/rtHz at fast (``signoff sim signoff/umbra_drive.toml noise --corner tt,slow,fast --samples 0``, 19.8 at tt and 19.5 at slow). The wider stage-1 inverter has not been tried, and the miss stands in signoff/pending.


Review of the revision for headroom and loop gain
-------------------------------------------------

Over the grid the design of the first revision met every binding row, but at fs and 85 C, where the regulator takes vcore to 1.10 V, its distortion at 0.8 Vpp was -39.4 dBc and its noise 23.2 nV/rtHz. The plan was revised for loop gain at the hot corners: a cascoded first stage, a more linear stage 2, body bias only where it serves, and the feedback network at a lower impedance. A fifth reading, of that revision against the specification and the core as built, by hand calculation and with nothing simulated, found five cases, each accepted and the plan changed. The runs named below are ``signoff sim`` of the named benches with the core extracted and the other blocks from their schematics, at commit 864d646, unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - More stage-1 gain leaves less differential conductance, while the cascode leaves the loads' mismatch as it was. With 90 % of the output conductance removed the nominal margin falls to about 1.3 sigma, and the worst of 30 draws at ss and sf, -40 C latches.
     - blocks latch_margin
     - The stage-1 load pairs are scaled in W and L by 2 (four times the area), not by the 3 to 4.6 of the plan, because L = 4 um loads moved their trip points away from stage 2's by 35 to 53 mV over the corners and no stage-2 sizing centred the output common mode (doc/design_notes.rst). The replica copies them. Stage 2's loads stay at L = 1 um, where longer loads would take the phase margin.
     - latch over 30 draws at ss and sf, -40 C, at both supplies: stage-1 differential conductance 12.9 to 23.4 uS at ss and 16.2 to 25.0 uS at sf, 17.3 uS nominal at ss (``latch --corner ss,sf --at temp=-40 --at vdd=1.62,1.98 --samples 30``). The row latch_margin over the grid (17.3 uS at ss, -40 C, 1.62 V) and over 30 draws at tt, slow and fast (11.7 uS, slow), in the run of .ci/run on a clean clone of commit 2cabb58.
   * - DR20
     - The revision's loop-gain figures did not add up: with stage 1 at +13 dB the loop gain at 100 kHz is about 88, not 150, and 72 at the worst draw with the lower-impedance network.
     - blocks the loop-gain, gain and THD budgets
     - stb prints the loop gain at 100 kHz and the return difference at 300 kHz. The budget of 70 and 40 at every point is not met at the hot points and at ss and -40 C, and is recorded as missed.
     - stb over the grid: loop gain at 100 kHz 42.2 (fs, 85 C, 1.62 V) to 81.0, return difference at 300 kHz 27.6 (ss, -40 C, 1.62 V) to 58.2. At tt, 27 C and 1.8 V they are 70.5 and 45.6. Stage-1 gain 27.6 to 32.4 dB over the grid against the 35.5 dB of the plan, because the signal pfet is not cascoded (doc/umbra_core.rst).
   * - DR21
     - The third harmonic sees the loop gain at 300 kHz, which the DC gain barely raises, so the cascode alone takes THD at fs and 85 C only to about -45 dBc.
     - stretch row thd
     - The loop gain at 300 kHz is budgeted, Cd1 is set for the crossover that the phase margin allows, and the distortion is judged over the grid by the thd bench. The pfets' wells on vdda raise vcore where the header regulates, which gives the stage-2 pfets more headroom. No separate change to stage 2's linearity was found that kept both stages at one trip point.
     - thd over the grid: -45.9 dBc at fs, 85 C, 1.62 V (-39.4 before), -49.9 dBc at ss, -40 C, 1.62 V, and -50.2 dBc or better at the other 17 points. The misses stand in signoff/pending.
   * - DR22
     - Body bias on some devices splits the trip points, and forward bias on all of them raises the current at tt by 1.45 to 1.65 times.
     - blocks the output common mode or idd_active
     - No forward bias. Every inverter pfet, in both stages, the replica and the bias column, has its n-well on vdda, so all of them take the same reverse bias, vdda less vcore, which is zero where the header is fully on and at most 0.22 V at fs and 85 C. The pfet cascode that the bias was to serve is not built.
     - quiet over the grid: -5.6 to 6.5 mV nominally, -10.2 to 9.3 mV over 30 draws on the schematics (doc/design_notes.rst). cm_loop at most 0.21 over the grid. Active current 2.07 mA at tt (idd_active in the run of .ci/run on a clean clone of commit 2cabb58).
   * - DR23
     - A cascode bias set for fs and 85 C leaves each signal device about 0.2 V at slow, where it loses 9 to 12 % of its current and the bandwidth falls to 10.5 to 11.2 MHz.
     - costs bw at ss, -40 C
     - The cascode gate comes from a bias column on vm at a third of the stage's current density, so the signal nfet keeps its stack less 0.11 V at ss and -40 C. Where the column's pfet runs out of headroom at the hot corners, vbn rises towards vcore.
     - ac_cl over the grid: 13.0 MHz at ss, -40 C, 1.62 V (11.9 MHz before), with 49.4 degrees of phase margin or more at every point (stb). The operating point of each device at tt, slow and fast in doc/umbra_core.rst.

The reviewer also found the phase margin thin at sf and 85 C with a pfet cascode, and the start-up thin with the cascode bias lines. Without the pfet cascode the least margin lies at ff and -40 C, 49.4 degrees. trip_start reads at most 769 ns at ss, 85 C and 1.62 V against the clamped wait of 800 ns (trip_stb over the grid), 60 ns later than before the cascode. The plan's closed-loop gain of 3.9 to 4.1 over the grid cannot hold with the lower-impedance network: the 1 kohm source does not follow the poly resistors and is now a third of Rs + Rin, so the ideal ratio alone runs from 3.92 at fast to 4.21 at slow (doc/umbra_rnet.rst). The gain over the grid is 3.77 to 4.19, within the 3.7 to 4.3 of the gain row.
