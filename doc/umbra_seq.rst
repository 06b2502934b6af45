umbra_seq
=========

umbra_seq wakes the analog part of umbra_drive and puts it back to sleep. It samples en on the falling edge of clk through two flops, runs a five-state machine with a down-counter on the rising edge of a gated clock, and registers ldo_en, core_en, clamp and ready in flops. The PDK's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), instantiated in the RTL, shuts the gated clock in OFF and ACTIVE, so that in power-down only the synchroniser and the gate see the 10 MHz clock. rst_n low gives the power-down state at once. rst_n must be held low while vdd ramps up. A power-up with rst_n held high is failing: the sequencer can rest with its outputs disagreeing with its state (the footer on and the LDO off while asleep, or the clamps held and ready low while en is high) until en next changes. The order of the enables and its reasons are described in the macro's reference manual (umbra_drive, Operation).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Load in the macro
   * - clk
     - input
     - 10 MHz free-running clock
     -
   * - en
     - input
     - Wake request, asynchronous
     -
   * - rst_n
     - input
     - Asynchronous reset, low active, which must be low from power-up until vdd is within its range
     -
   * - ldo_en
     - output
     - High enables umbra_ldo
     - 0.02 pF
   * - core_en
     - output
     - High turns the footer of umbra_pd on
     - 1.5 pF
   * - clamp
     - output
     - High clamps the outputs to vmid and shorts the stage-1 outputs
     - 0.6 pF
   * - ready
     - output
     - High once the outputs are valid
     - 0.02 pF
   * - vdd, vss
     - inout
     - Supply and ground, VDD and VSS on met5 in the layout
     -

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Periods
     - ldo_en
     - core_en
     - clamp
     - ready
     - Next
   * - OFF
     -
     - 0
     - 0
     - 1
     - 0
     - CLAMPED when en is high
   * - CLAMPED
     - 8
     - 1
     - 1
     - 1
     - 0
     - SETTLING, or DRAINING when en falls
   * - SETTLING
     - 3
     - 1
     - 1
     - 0
     - 0
     - ACTIVE, or DRAINING when en falls
   * - ACTIVE
     -
     - 1
     - 1
     - 0
     - 1
     - DRAINING when en is low
   * - DRAINING
     - 1
     - 0
     - 1
     - 1
     - 0
     - OFF

The gate is open while the state has somewhere to go: in CLAMPED, SETTLING and DRAINING, in OFF once the synchronised en is high, and in ACTIVE once it is low.

Implementation
--------------

scripts/synth_seq.tcl maps the RTL to sky130_fd_sc_hd with Yosys and slang (build/seq/umbra_seq.v). `make flow` takes that netlist through the stock OpenROAD flow (ORFS under $FLOW_HOME) with flow/config.mk and flow/constraint.sdc, so that the cells that are placed and routed are the ones that the RTL benches check at gate level. ORFS's own synthesis step only copies the netlist in. The flow writes everything under build/flow, and it starts from an empty folder whenever an input changes, because ORFS does not track its own configuration. `make seq`, and with it `make all`, runs the flow and then scripts/seq_cdl.tcl, which writes the routed netlist that the wake and typ benches simulate.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_NETLIST_FILES
     - build/seq/umbra_seq.v
     - one synthesis for the flow and the gate-level benches
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow: ss_n40C_1v60, fast: ff_n40C_1v95
     - the flow repairs and reports both; ss at -40 C is slower than at 100 C, and ff at -40 C is the faster of the two 1.95 V libraries at light load, which binds hold
   * - clock
     - clk, 100 ns, uncertainty 0.2 ns setup and 0.05 ns hold
     - 10 MHz bench clock
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
     - 5 % on every path
   * - en, rst_n
     - set_max_delay 5 ns, no hold check
     - asynchronous inputs, kept short
   * - outputs
     - set_output_delay 20 ns, set_load as in the port table
     - the analog blocks have no clock, so the delay is only a bound
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with some margin
   * - DIE_AREA, CORE_AREA
     - 40.48 x 40.80 um, core (2.76, 2.72) to (37.72, 38.08)
     - 13 rows, on the 0.46 x 2.72 um site grid
   * - PRE_GLOBAL_PLACE_TCL
     - flow/output_drivers.tcl
     - core_en and clamp are driven by buf_1, which the flow may not resize or buffer (see below)
   * - BUFFER_PORTS_ARGS
     - -buffer_cell sky130_fd_sc_hd__buf_1
     - the other ports; the default picked clkdlybuf4s15_1, a delay cell
   * - CTS_ARGS
     - -clk_nets gated_clk, clkbuf_2 for the root and the tree, no dummy load
     - no buffer ahead of the clock gate (see below)
   * - PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL
     - flow/tie_padding.tcl
     - one site of padding on either side of conb_1 before each legalisation, because conb_1 beside some cells breaks npc.2
   * - NUM_CORES
     - 2, unless given
     - the flow takes about a minute on two threads

The other traps that `signoff help closing` lists do not arise here. The ports are asynchronous or drive analog blocks that have no clock, so no port budget follows the clock tree, and the flow's timing repair after clock-tree synthesis is kept. There is no generated clock, macro, SRAM or scan chain. report_checks finishes in about a second, so the metrics are kept. The netlist holds no conb_1 at present, and the padding is there for a change of the RTL that brings one.

Floorplan and area
------------------

The die is 40.48 x 40.80 um (1652 um2) and the core 34.96 x 35.36 um (1236 um2). The platform's power grid is used unchanged: met1 rails, met4 and met5 straps, and the supply pins VDD and VSS on met5. The flow places the signal pins on met2 and met3. The 53 cells and 15 tap cells take 553 um2, or 44.7 % of the core, and 122 filler cells fill the rest.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
   * - flops (9 dfrtp_1, 1 dfstp_1, 2 dfrtn_1)
     - 12
   * - clock gate (dlclkp_1)
     - 1
   * - logic
     - 29
   * - port buffers and output drivers (buf_1)
     - 6
   * - repair buffers (buf_4, on the reset fanout and one logic net)
     - 2
   * - clock buffers (clkbuf_2)
     - 3
   * - tap cells
     - 15

Clock tree
----------

The clk pin drives the clock gate and the two synchroniser flops directly, over 4.8 fF of wire, with no buffer. Only the gated clock gets a tree: a clkbuf_2 at the gate's output drives two clkbuf_2, which drive five and six flops. The tree switches only while the gate is open, so in power-down and in ACTIVE it is still. With the flow's default clock-tree settings, nine clkbuf_8 switched ahead of the gate and the sequencer alone drew 4.4 uA in power-down (doc/design_notes.rst).

Output drivers
--------------

core_en and clamp drive the gates of the footer (1.5 pF) and of the clamps (0.6 pF). Their edges set the charge that the clamp gates couple into vmid, which may carry at most 1 mA while clamped. flow/output_drivers.tcl therefore inserts a buf_1 on each port before global placement and marks it and its net, so that the flow may neither resize nor buffer them. The loads lie beyond the 0.06 pF that buf_1 is characterised for, so the timing reports list these two pins with slew and capacitance violations, and the delays to the two ports are extrapolated from the tables. The edges are judged at transistor level instead. In the scratch run of the sequencer below, core_en rises in 29 ns and clamp falls in 5.4 ns (10 to 90 %, tt), close to the 23 and 3.9 ns of the synthesised netlist, whose flops drove the pins directly. When the flow was free to size them it chose buf_8, and vmid carried 2.07 mA at tt (doc/design_notes.rst).

Timing and routing
------------------

The figures are those of the run of `make seq` in `.ci/run` on a clean clone of commit 91abca4 (OpenROAD 26Q2, 38 s of flow steps by the flow's own log), the same as in the first runs of the flow, as `tclsh scripts/flow_figures.tcl` reads them from the flow's reports. The flow bench of signoff/umbra_drive.toml prints them and the rows setup_slack, hold_slack and route_violations judge them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Path or source
     - Corner
   * - setup_slack_ns
     - 4.38
     - en to the first synchroniser flop, against the 5 ns bound
     - slow
   * - worst clocked setup slack
     - 47.08 ns
     - en_sync (falling edge) to the state register (rising edge), half a period
     - slow
   * - hold_slack_ns
     - 0.12
     - en_meta to en_sync
     - fast
   * - drc_violations
     - 0
     - the detailed router's last count, after four iterations (12, 11 and 7 in the earlier ones)
     -
   * - slew and capacitance violations
     - 2 and 2
     - the buf_1 on core_en and clamp, on purpose (37.7 and 15.1 ns against 1.49 ns of slew)
     - slow

setup_slack_ns is `worst slack max` of 6_finish.rpt, checked against the worst path under report_checks -path_delay max, and hold_slack_ns the worst slack under report_checks -path_delay min. Both are the worst over the slow and fast libraries, which the final report times together with the SPEF from OpenRCX. The script fails when a report is missing, when a line cannot be read, when the final report did not read both libraries, when 6_final.sdc lacks the 5 % derates, or when the router's last count and its DRC report disagree.

Netlist for simulation
----------------------

scripts/seq_cdl.tcl reads 6_final.odb, renames the supply nets and pins VDD and VSS to vdd and vss, and writes the netlist with `write_cdl` against the kit's CDL. It then puts the header in the macro's pin order (clk en rst_n ldo_en core_en clamp ready vdd vss) and checks that every instance is a kit cell on vdd and vss and that every port reaches a cell. The tap cells stay, empty as the kit's netlists give them. The filler cells are left out, because they hold no devices, and the flow places no decap cells. Each net then gets one capacitor to vss of its total capacitance in 6_final.spef, coupling included. Lumping the coupling to ground gives a switching net its whole wire as load, and in power-down only clk switches, so the error is small. The 56 nets carry 123.9 fF in all.

The routed gate-level netlist (6_final.v) is the third view of tests/run_seq_tests.tcl, beside the RTL and the synthesised netlist, and passes both benches.

Power-down current
------------------

A plain ngspice deck that is not part of the project ran the sequencer netlist alone with the PDK's models, 10 MHz on clk through 1 kohm, reset, one wake and one sleep, and the port loads of the table above. It read the same sequence from the routed and the synthesised netlists, with ldo_en and core_en rising 1.2 us in, clamp falling 6 periods later (the clamped wait of the sequencer of that time) and ready 3 periods after that. The sleep current is the charge from vdd over the 20 whole periods from 4 to 6 us.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt, 1.8 V, 27 C
     - ff, 1.98 V, 85 C
   * - routed, clock tree and wiring
     - 0.282 uA
     - 0.597 uA
   * - synthesised, no tree and no wiring
     - 0.289 uA
     - 0.608 uA
   * - routed with the flow's default clock tree
     - 4.38 uA
     -

With the clock held low the routed netlist draws 0.75 nA at tt, so the sleep current is the charge of the clock pins and the internal clock nodes of the gate and the two synchroniser flops. The kit's cells are simulated from their schematic netlists, which leave out the wiring inside each cell, so these figures understate the power-down current. The figures compare the netlists in one deck. The routed netlist draws slightly less than the synthesised one, and both lie about 5 % above the sleep current of the whole macro below (0.278 uA for the routed netlist over 13 to 15 us, the window of the wake deck of that time, which was 19.5 us long). Neither difference was traced. The wire of clk is charged by the clock's driver outside the macro, not from vdd. The figure with the flow's default clock tree comes from the first constraint file and from 10 fF on each output in the deck, and neither bears on the clock's charge.

In the whole macro the wake bench at tt gave the following with the routed netlist (`signoff sim signoff/umbra_drive.toml wake --corner tt`, extracted core). The synthesised netlist's figures are those of the README's results, and its peak vmid current is that of the design notes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Synthesised netlist
     - Routed netlist
   * - idd_sleep_ua
     - 0.26
     - 0.264
   * - wake_us
     - 1.096
     - 1.0965
   * - idd_active_ma
     - 1.70
     - 1.704
   * - out_cm_mv
     - 6.4
     - 6.43
   * - vmid_peak_ma
     - 0.59
     - 0.553

The run took 20 minutes of one core while other jobs loaded the machine, on the wake deck of that time. In the run of `.ci/run` on a clean clone of commit 2cabb58, on the present wake deck, with the clamped wait of 8 periods, umbra_trip in the macro and the cascoded core extracted, the routed netlist gave idd_sleep_ua = 0.270, 0.213 and 0.551, wake_us = 1.2965, 1.2965 and 1.2955 and vmid_peak_ma = 0.660, 0.564 and 0.935 at tt, slow and fast. The peak at fast lies 65 uA below the 1 mA that vmid may carry. Before the run of commit 91abca4, a scratch copy of the wake deck cut to the first wake and sleep gave a peak vmid current of 0.76 mA at fast, against 0.79 mA in the wake bench with the synthesised netlist, with a corner header written after the PDK's ff section, low resistors and capacitors, 1.98 V and 85 C.
