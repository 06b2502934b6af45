umbra_trip
==========

umbra_trip holds the core at its trip point. The core's inverters run from a local rail, vcore, which a PMOS header takes from vdda. A replica of one stage-1 half, cascoded like the stage and drawn among the core's devices with every input tied to its output, gives vm, the trip point of the core's inverters at the present vcore. The error amplifier compares vm with vmid and drives the header's gate, so that vm equals vmid wherever the header can lower vcore. Where vm lies below vmid even at full vdda (the cold corners and sf), the amplifier runs to its low rail and the header is fully on. The regulator can only lower vcore, never raise it above vdda.

The replica belongs to umbra_core (doc/umbra_core.rst), so that its fingers sit among the core's and share their model bins. This leaf holds the header, the error amplifier, its bias and the gate's compensation.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdda
     - inout
     - 1.4 V rail from umbra_ldo
   * - vcore
     - inout
     - Supply of the core's inverters and its replica, 1.17 to 1.39 V
   * - vm
     - input
     - Trip point of the replica in umbra_core
   * - vmid
     - input
     - Target for vm, 0.7 V
   * - en
     - input
     - core_en, 1.8 V logic. High runs the regulator
   * - vss
     - inout
     - Ground and substrate

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers x multiplier
     - Function
   * - Mheader
     - pfet_01v8
     - 2000 / 0.15
     - 200
     - Header from vdda to vcore
   * - Ccomp
     - cap_mim_m3_1
     - 25 x 25
     - 1
     - 1.25 pF from the header's gate to vdda
   * - Mpair_vm, Mpair_ref
     - nfet_01v8_lvt
     - 8 / 2
     - 1 x 2
     - Input pair, vm and vmid, its area set by the trip error over mismatch
   * - Mload_vm, Mload_ref
     - pfet_01v8_lvt
     - 4 / 2
     - 1
     - Diode loads of the pair
   * - Mout_p, Mfold_p
     - pfet_01v8_lvt
     - 4 / 2
     - 1 x 3
     - Mirrors of the loads, three times their current
   * - Mfold_n, Mout_n
     - nfet_01v8
     - 2 / 2
     - 1 x 3
     - Mirror of the vmid side into the gate
   * - Mtail
     - nfet_01v8
     - 2 / 2
     - 1 x 2
     - Tail, twice the bias current
   * - Mbias
     - nfet_01v8
     - 2 / 2
     - 1
     - Diode of the tail mirror
   * - Rbias1 to Rbias5
     - res_high_po_0p35
     - 0.35 / 40
     - 1 each, in series
     - Bias resistor from vdda, about 190 kohm
   * - Mbias_sw
     - pfet_01v8
     - 1 / 0.5
     - 1
     - Opens the bias branch when en is low
   * - Mbias_off
     - nfet_01v8
     - 0.42 / 0.5
     - 1
     - Holds the tail off when en is low
   * - Mgate_off
     - nfet_01v8
     - 1 / 0.15
     - 1
     - Holds the header's gate at vss when en is low
   * - Minv_p, Minv_n
     - pfet_01v8, nfet_01v8
     - 0.84 / 0.5, 0.42 / 0.5
     - 1
     - Inverter of en

The schematic carries an estimated wire load of 20 fF on the header's gate.

Error amplifier
---------------

The amplifier is a symmetrical OTA. An nfet pair takes vm and vmid, because a pfet pair on a 1.4 V rail with its inputs at 0.7 V leaves its tail no headroom at ss and -40 C. Each pair device works into a pfet diode, which is mirrored three times: the vm side sources into the gate, and the vmid side is folded through an nfet mirror that sinks from it. The output therefore swings from near vss to near vdda, which the header needs to be fully on at the cold corners, and its single high-impedance node is the header's gate. A rising vm raises the gate, turns the header down and lowers vcore, which lowers vm.

The pfet loads are lvt at L = 2 um. At standard threshold they needed 1.2 V of gate drive at -40 C, which left the pair in triode. The length halves the error that the amplifier's finite gain leaves at vm when the gate sits away from its balance point (3.2 to 1.7 mV at ff and -40 C, where the gate is at 0.44 V).

The bias is a resistor from vdda into an nfet diode, about 3.3 uA at typical, and the tail takes twice that. The resistor is five res_high_po units, because ngspice's model of res_xhigh_po, which it was first, let the operating point put the bias node at tens of volts (doc/design_notes.rst). The input pair is 16 / 2 um in all, four times the area of its first sizing, because the trip error over mismatch is the pair's offset, and it reached 9.2 mV of its 10 mV with the cascoded replica at ff and -40 C. The whole leaf draws 22 to 30 uA over the grid, within its budget of 50 uA.

Header and compensation
-----------------------

The header must carry the whole core current with little drop where it is fully on. At ss and -40 C the core runs its four stage devices only 12 to 23 mV above threshold, and every millivolt of supply costs bandwidth, so the header and the footer together may drop at most 5 mV there. A 1000 um header dropped 6.4 ohm at ss and -40 C with its gate at vss, which sets the width at 2000 um. L is 0.15 um for the least gate capacitance per siemens. The amplifier holds the gate within 6 to 90 mV of vss where vm at full vdda lies below vmid.

The dominant pole of the loop is at the header's gate, 1.7 pF of header plus Ccomp's 1.25 pF. Ccomp goes to vdda, not vss, so that a step on vdda moves the gate with it and leaves the header's drive unchanged. vcore has no capacitor of its own, because where the header is fully on anything on vcore sits on vdda and lowers the LDO's phase margin at sf and -40 C.

Power-down and start-up
-----------------------

With en low, Mbias_sw opens the bias branch, Mbias_off holds the tail off and Mgate_off pulls the gate to vss. The header is therefore fully on in power-down, while the LDO is off and vdda floats. The sequencer raises ldo_en and core_en together, and vcore rises with vdda as the LDO starts, so the core's start-up current is drawn from the LDO as it ramps. The amplifier then raises the gate from vss to its operating point. Holding the header off in power-down and releasing it after vdda was up was tried first; the core's start-up current then reached the LDO as one step and pulled vdda from 1.4 to 1.04 V at ss and 85 C (doc/design_notes.rst).

The sequencer waits 8 clock periods, 0.8 us at 10 MHz, with the clamps closed. Over the grid the LDO and the regulator bring vm within 10 mV of its operating point for good 357 to 770 ns after the enables rise, the latest at ss, 85 C and 1.62 V, where the LDO's own start takes most of it. With the 6 periods of the first sequencer, that point and ss, 85 C and 1.98 V missed the wait.

Testbenches
-----------

trip_stb runs the LDO, the regulator, the core, the resistor network and the power-down switches as they sit in the macro, with quiet inputs and 1 pF on each output. Meters in vdda and vcore give the leaf's own current. It prints, in this order:

* vm with the header shorted by a 1 mohm switch, the most that the regulator can give (vm_full_v), and from it whether the header regulates (vm_full_v above vmid).
* The operating point: header and footer drop, current, gate voltage, vcore, and vm less its target (vmid, or vm_full_v where the header is fully on).
* The loop gain by Tian probe, a voltage and a current injection at the amplifier's vm input. Where the loop crosses 0 dB it prints the margin at the worse of the first and last crossing. Where it does not and the header is fully on, it prints the state, the gate voltage, the peak loop gain and the drop against 5 mV, and the margin as 180. A loop with no crossover while the header regulates or with the gate more than 0.3 V above vss, and a loop whose phase at 1 kHz lies more than 90 degrees from 0, which feeds back positively, print a margin of 0. The known-answer cases trip_stb_two_pole, trip_stb_fully_on, trip_stb_header_held_off and trip_stb_positive_feedback hold these readings, and the planted fault trip_inputs_swapped, the amplifier's inputs swapped, must fail trip_pm.
* A 100 uA step on vcore with 10 ns edges: the peak deviation and the settling to 2 mV. The two transients take steps of at most 2 ns.
* A start-up from power-down, ldo_en and core_en rising together at 100 ns with the clamps closed: the last time vm lies more than 10 mV from its operating point (trip_start_ns), and vm at the clamps' release.

quiet runs the same circuit at its operating point alone, and prints vm less its target and the output common mode. It is the deck that the mismatch draws use.

Results
-------

The figures come from the trip_stb and quiet runs of ``signoff run signoff/umbra_crossings.toml`` in the run of .ci/run on a clean clone of commit 2cabb58, with the cascoded core extracted and the other blocks from their schematics, over the five process corners at 1.62 and 1.98 V and at -40 and 85 C. The rows are judged at every point, except trip_error, which takes 30 draws at tt at each supply and temperature, and trip_drop, which is judged at ss and -40 C only, where the bandwidth is least.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - trip_pm
     - at least 45 deg
     - 50.0 deg
     - fs, 85 C, 1.98 V. 180 at the 8 points where the header is fully on (tt and ss at -40 C, sf at both temperatures)
   * - trip_error
     - within 10 mV
     - -5.7 mV
     - tt, 85 C, 1.62 V, one of 30 draws. +5.0 mV the other way
   * - trip_drop
     - at most 5 mV
     - 2.3 mV
     - ss, -40 C, both supplies
   * - trip_current
     - at most 50 uA
     - 30.2 uA
     - ff, 85 C, 1.98 V. 21.5 uA at ss, -40 C
   * - trip_start
     - at most 800 ns
     - 770 ns
     - ss, 85 C, 1.62 V

trip_stb itself runs with no draw, so the same run gives its other figures at every point. vcore runs from 1.17 V (fs, 85 C) to 1.394 V where the header is fully on. The crossover of the loop lies between 0.15 MHz (ff, -40 C, 1.62 V, where vm at full vdda lies only 1.5 mV above vmid and the header is near triode) and 6.2 MHz (fs, -40 C, 1.98 V), and its phase at 1 kHz lies within 1.5 degrees of 0 at every point. Fully on, the header and footer drop 2.3 mV at ss and -40 C, 3.4 to 3.9 mV at tt and sf at -40 C, and 7.3 to 7.4 mV at sf and 85 C, where the footer carries more current and the gate stays 0.09 V above vss. The loop gain peaks at -38 to -48 dB where the header is fully on. The vcore step peaks at 7.5 to 19.7 mV and settles within 2 mV in at most 123 ns (ss, -40 C, 1.62 V).

The quiet runs also take 30 draws at every other corner, for the output common mode, and give vm less its target there too. The largest error is -8.2 mV at ff, -40 C and 1.62 V, the boundary of regulation, where the amplifier has little loop gain. No row judges those draws.
