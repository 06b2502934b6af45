umbra_core
==========

umbra_core is the amplifier: two pseudo-differential Nauta transconductor stages in cascade, each built from lvt inverters on the local rail vcore. Stage 1 turns the inputs in1p and in1n into o1n and o1p, and stage 2 turns o1n and o1p into outp and outn, so outp is in phase with in1p. The feedback resistors of umbra_rnet close the loop at a gain of four.

Each stage has, per side, a signal inverter, a diode-connected inverter on its output and one inverter of a cross-coupled pair. The diode inverters load each output with about 1/gm for common mode and difference alike, so the common-mode gain of a stage stays near -1. The cross pair adds a negative conductance for the difference only. It is sized weaker than the diode pair (2 % in stage 1, 9 % in stage 2), so the net differential conductance at the output is small but positive, and it sets the gain together with the output conductance of the devices. A cross pair stronger than the diode pair latches the stage.

Neutralization capacitors run from each stage output to the opposite stage input (Cx1 from o1p to in1p, Cx2 from outn to o1n) and cancel the gate-drain capacitance of the signal inverter. They start at that capacitance. The dominant pole is set by Cd1, a MIM capacitor across the stage-1 outputs, which loads the difference only and is no Miller capacitor. A large Cx1 is avoided because above the stage-1 pole it shows the inputs a negative conductance. While clamp is high, an lvt switch shorts o1p to o1n, so that the output clamps of umbra_pd carry only common-mode current.

The core also holds a replica of one stage-1 half at half its size, a signal, a diode and a cross inverter with every gate and drain on vm. vm therefore sits at the trip point of the stage-1 inverters at the present vcore. umbra_trip (doc/umbra_trip.rst) compares vm with vmid and drives a PMOS header from vdda to vcore, so that the trip point equals vmid wherever the header can lower vcore. The stage-1 inverters then run at their trip point with their inputs at vmid, and the stage-1 outputs sit at vmid as well. Where vm lies below vmid even with vcore at vdda, as at the slow corner, the header is fully on and vcore equals vdda. The replica draws half the current of a stage-1 half and carries no signal.

The schematic xschem/umbra_core.sch is written by scripts/umbra_core_sch.tcl from the device table in scripts/umbra_core_table.tcl, which the layout script reads too and which also holds the reason for each size. The leaf holds kit devices only and carries no wire loads, because every sign-off configuration simulates the core from its extraction, which carries its own wiring. A simulation of the schematic (``signoff sim ... --schematic``) leaves the wiring out.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in1p, in1n
     - input
     - Summing nodes of the feedback network
   * - outp, outn
     - output
     - Amplifier outputs, 1 pF each
   * - vcore
     - inout
     - Supply of the inverters and the replica, from the header of umbra_trip, 1.1 to 1.4 V
   * - vssa
     - inout
     - Core ground, through the footer of umbra_pd
   * - vss
     - inout
     - Substrate, the body of every nfet
   * - clamp
     - input
     - High shorts the stage-1 outputs
   * - vm
     - output
     - Trip point of the replica, to umbra_trip

The body of the nfets is the substrate, so the core needs the vss port beside its own ground vssa. The footer drop between them is a few millivolts. The pfets have their bodies on vcore.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Group
     - nfet W / L (um), fingers
     - pfet W / L (um), fingers
     - Reason
   * - Stage 1 signal
     - 8 / 1, 4
     - 44.2 / 1, 16
     - L = 1 um for gm/gds near 70, pfet 5.5 times the nfet, gm1 0.84 mS at tt (see Operating point)
   * - Stage 1 diode
     - 4.12 / 1, 4
     - 22.32 / 1, 8
     - nfet 0.515 of the signal nfet, and the two load pfets together equal the signal pfet
   * - Stage 1 cross
     - 4.04 / 1, 4
     - 21.88 / 1, 8
     - 2 % weaker than the diode pair
   * - Stage 2 signal
     - 40.32 / 1, 16
     - 268 / 1, 40
     - nfet fingers in the model bin of stage 1's, pfet 6.6 times the nfet to lift the trip point to stage 1's
   * - Stage 2 diode
     - 21.12 / 1, 16
     - 140.88 / 1, 24
     - the two loads together equal the signal inverter, nfet fingers in the bin of stage 1's loads
   * - Stage 2 cross
     - 19.2 / 1, 16
     - 126.96 / 1, 24
     - 9 % weaker than the diode pair, which keeps the output pole above the crossover
   * - Replica signal
     - 4 / 1, 2
     - 22.1 / 1, 8
     - half of the stage 1 signal inverter
   * - Replica diode
     - 2.06 / 1, 2
     - 11.16 / 1, 4
     - half of the stage 1 diode inverter
   * - Replica cross
     - 2.02 / 1, 2
     - 10.94 / 1, 4
     - half of the stage 1 cross inverter
   * - Stage 1 short
     - 5 / 0.15, 2
     -
     - on only while clamped

Every replica device has its gate and drain on vm and its source on the rail of the device that it copies.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - MIM W x L (um)
     - Value
   * - Cx1, per side
     - 1.2 x 1.2
     - 3.6 fF, against 3.2 fF of Cgd1
   * - Cx2, per side
     - 2.6 x 2.6
     - 15.1 fF, against 13.4 fF of Cgd2
   * - Cd1
     - two of 48 x 48, plates swapped
     - 9.3 pF

Every inverter is drawn at L = 1 um. The trip point of an inverter moves over the corners by an amount that depends on its length (Kit table of the lvt inverter) and on the model bins of its fingers, and each stage has a common-mode gain near -1, so two stages that trip at different levels move the output common mode by about twice the difference. Both stages are therefore sized to trip at one level. In each stage the diode and cross loads together equal the signal inverter, nfet and pfet alike, so the loads keep the ratio of their signal inverter, 5.5 in stage 1 and 6.6 in stage 2. The stage-2 nfets are split into fingers that fall in the model bins of the stage-1 nfets (2.52 um beside 2.00 um for the signal devices, 1.32 and 1.20 um beside 1.03 and 1.01 um for the loads). The stage-2 pfet fingers (5.29 to 6.70 um) lie in the kit's 5 to 7 um bin, which would leave stage 2 tripping below stage 1 at the stage-1 ratio, so its pfets are 6.6 times its nfets instead. The gate-drain capacitances of the capacitor table were measured from an AC current at the trip point at tt on an earlier sizing, with a narrower stage 2.

The kit's models are binned by finger width, and each bin has its own threshold. The finger count of every device is therefore part of its size. The layout draws exactly that count, and the schematic is netlisted as one finger multiplied by it, so that both simulate the same bins. The diode and cross fingers of a pair stay inside one bin, because their strengths differ by only 2 % or 9 %. Each replica device has half the fingers of the device that it copies at the same finger width, so that it falls in the same bin.

Operating point
---------------

The ac_ol bench prints the common mode of the stage-1 outputs (stage1_cm_v), which sits at 0.699 V at tt, 0.612 V at slow and 0.701 V at fast (`signoff sim signoff/umbra_drive.toml ac_ol --samples 0`). At tt and fast the header regulates, so the stage-1 inverters run at their trip point and their outputs sit within 2 mV of vmid. At slow vm reaches only 0.657 V with the header fully on (table below), so the trip points lie 43 mV below the input common mode. Each stage has a common-mode gain near -1, and the stage-1 outputs fall by about twice that amount. The inverters therefore run unbalanced at slow only. The mismatch draws of the same bench (`signoff sim signoff/umbra_drive.toml ac_ol`, 30 draws a corner) spread stage1_cm_v by a sigma of 8.0 mV at tt, 11.8 mV at slow and 7.7 mV at fast.

The operating point of every device was read at the three corners from the schematic netlist, which bins as the layout does, with a copy of the ac_ol deck that prints vdda, vcore and vm and the vgs, vth, vds, vdsat, gm and gds of each device (`signoff sim` of the copy with `--schematic --samples 0`). The copy is not kept, because the extracted netlist renames the devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - vdda (V)
     - 1.394
     - 1.392
     - 1.393
   * - vcore (V)
     - 1.333
     - 1.391
     - 1.209
   * - vm (V)
     - 0.699
     - 0.657
     - 0.701
   * - gm1, signal nfet and pfet (mS)
     - 0.84
     - 0.51
     - 0.89

Every device is in saturation at every corner, the replica included. At tt every overdrive lies between 164 and 209 mV and every vds exceeds vdsat by at least 443 mV. At slow four devices run near threshold, with an overdrive of 12 to 43 mV: the stage-1 signal pfet (8.0 uA against 30.5 uA in its nfet), the stage-1 load nfets, the stage-2 signal nfet and the stage-2 load pfets. The other device of each of those inverters carries the current. At fast the header lowers vcore to 1.209 V, and every pfet keeps only 0.51 V of source-drain voltage. The stage-1 pfets' vds exceeds their vdsat by 246 mV, the least margin of any device at any corner, and their gm/gds falls to 32 against 64 at tt. This limits the open-loop gain at fast to 45.1 dB, against 49.2 dB at tt and 50.6 dB at slow (ac_ol, the run above).

The cost of the unbalanced inverters at slow was measured by moving vmid, and with it the input and output common mode, to 0.64 V, below the trip point at slow. The header then regulates at slow as well. It lowers vcore to 1.352 V and holds vm and the stage-1 outputs at 0.638 V (the copy above with `--corner slow --at vmid=0.64`), so every inverter runs balanced, but every overdrive falls to between 26 and 69 mV.

.. list-table::
   :header-rows: 1

   * - Figure (slow)
     - vmid 0.7 V
     - vmid 0.64 V
     - Run
   * - THD, 0.8 Vpp at 100 kHz
     - -48.3 dBc
     - -43.2 dBc
     - `signoff sim signoff/umbra_drive.toml wake typ --samples 0`, and `signoff sim signoff/umbra_drive.toml typ --corner slow --samples 0 --at vmid=0.64`
   * - Supply rejection at 1 MHz, worst of 20 draws
     - 52.9 dB
     - 60.1 dB
     - `signoff sim signoff/umbra_drive.toml psrr --corner slow --at vmid=0.7,0.64`

Balancing the inverters at slow therefore gains 7.2 dB of supply rejection in the worst draw and costs 5.0 dB of THD, because the lower vcore takes overdrive from every device. The THD at vmid 0.7 V is -57.6 dBc at tt, -48.3 dBc at slow and -48.0 dBc at fast (typ, the first run of the table), so slow and fast both miss the stretch goal of -50 dBc.

Common mode
-----------

.. list-table::
   :header-rows: 1

   * - Condition
     - Bench
     - tt
     - slow
     - fast
   * - No input
     - ac_ol, out_cm_mv
     - -1.2 mV
     - -1.4 mV
     - 2.8 mV
   * - 100 mV DC at the input, 0.4 V at the output
     - cm, out_cm_pos_mv
     - 22.7 mV
     - -3.5 mV
     - 15.5 mV
   * - 0.8 Vpp sine at the output
     - typ, out_cm_mv
     - 11.6 mV
     - -4.1 mV
     - 10.1 mV

The figures are the output common mode less vmid on the extracted core. The ac_ol figures come from `signoff sim signoff/umbra_drive.toml ac_ol --samples 0` and the typ figures from `signoff sim signoff/umbra_drive.toml wake typ --samples 0`. The cm figures come from `signoff sim signoff/umbra_crossings.toml cm --corner tt --samples 0 --at vdd=1.8 --at temp=27` at tt, and at slow and fast from the points ss at 1.62 V and -40 C and ff at 1.98 V and 85 C of `signoff sim signoff/umbra_crossings.toml cm --corner tt,ss,ff --samples 0`, whose ss and ff corners take the resistors and capacitors of slow and fast.

With no input the output common mode stays within 3 mV of vmid at every corner. Where the header regulates, both stages run at their trip point, which is vmid. At slow both stages trip 43 mV low, and stage 2 moves its output back by as much as stage 1 moved its own, because the two trip at one level. The mismatch draws of ac_ol (`signoff sim signoff/umbra_drive.toml ac_ol`) spread the no-input figure by a sigma of 1.6 mV at tt, 1.9 mV at slow and 1.6 mV at fast (30 draws a corner).

The signal moves the common mode because the stage-2 diode and cross inverters see the whole output swing away from their own trip point, where the transconductances of their nfet and pfet differ. With the 100 mV input the shift is 23.9 mV at tt, -2.1 mV at slow and 12.6 mV at fast. The shift would be least with stage-2 loads of equal nfet and pfet transconductance factors, near a ratio of 3.6, but the loads keep the ratio of 6.6 of their signal inverter so that both stages trip together. The tt and fast figures exceed the 15 mV of the out_cm_signal row of signoff/umbra_crossings.toml, and doc/design_notes.rst records the sizings tried.

Neutralization on the extraction
--------------------------------

Cx1 and Cx2 were swept on the extracted core at the three corners (doc/cx_sweep.rst, written by ``make cx-sweep``), on an earlier sizing that ran the inverters from vdda and had no replica. The sweep has not been repeated on the present sizing. The wiring already couples each stage input to both of its outputs by more than the drawn capacitors, and Cd1 sets the dominant pole, so neither capacitor does much. Cx1 from 1.0 to 6.0 um a side lowers the phase margin from 50.9 to 49.4 degrees at tt and from 54.9 to 53.4 degrees at fast, because it adds to the capacitance of the stage-1 inputs more than it cancels. Cx2 from 1.2 to 4.0 um a side raises the bandwidth at slow from 10.7 to 10.9 MHz and the peaking at fast from 1.0 to 1.1 dB. Cx1 stays at 1.2 um a side and Cx2 at 2.6 um.

Layout
------

.. image:: umbra_core_layout.png

The layout is drawn in Magic by scripts/umbra_core_layout.tcl (`make layout`), which reads every width, length, finger count and capacitor size from the device table and writes build/layout/umbra_core.mag and umbra_core.gds. Transistors and MIM capacitors are the kit's own generated cells. The core measures 252.9 by 91.4 um (23107 um2, `signoff run signoff/umbra_core.toml -v -j 2`, the run of the Checks table). Before stage 1 was cascoded it measured 249.9 by 60.0 um (14989 um2). In one row the stage-1 pfets would make the core 392.3 by 74.9 um (29374 um2, `make layout` with their fold count set to 1 in the script), so they are folded into two rows, each with half the units of every device. The stage-2 pfet row (235.3 um) sets the width with the trunks. The two folds measure 193.5 um each, the stage-1 nfet row 137.1 um (140.9 um with MSH) and the stage-2 nfet row 132.1 um.

The transistor rows run across the middle, from the bottom: stage 2 pfets, stage 2 nfets, stage 1 nfets and the two folds of the stage 1 pfets. The stage 2 rows face each other across their gate channels, as do the stage 1 nfets and the first fold. The second fold lies back to back with the first. The drain and source channel of each row lies on its outer side. Wiring in the rows stays on metal 1 (strips and gate stubs) and metal 2 (buses). The halves of Cd1 cover the middle of the stack, Cx1 sits above them and Cx2 below. Every bus of a net with a trunk runs out to a vertical metal 3 trunk at the side of its net, and the capacitor plates reach the trunks on metal 4.

.. list-table::
   :header-rows: 1

   * - Side
     - Trunks, inner to outer
   * - left
     - o1p, vcore, outp, vssa, in1p, vss, clamp, vdda
   * - right
     - o1n, vcore, outn, vssa, in1n, vss, vm, vbn, vdda

The ports are labelled on metal 3 at the top of their trunks, in the order of the schematic (in1p, in1n, outp, outn, vcore, vssa, vss, clamp, vm, vdda). vbn has a trunk but no port. The substrate taps tie to vss and the n-well taps to vdda. Taps lie at the bottom and top of the stack, between the two stages, between the two folds, and between the gate channels of stage 1, where a substrate tap and an n-well tap lie side by side. Both stage 1 rows thus have a tap on either side, because their deep drain channels would otherwise leave their far diffusion more than 15 um from a tap (LU.2 and LU.3).

.. list-table::
   :header-rows: 1

   * - Row
     - Gate channel, outward from the row
     - Drain channel, outward to inward
   * - Stage 2 pfets
     - vcore, o1p, o1n, vcore, outn, outp
     - vcore, outn, outp, vcore
   * - Stage 2 nfets
     - vssa, o1n, o1p, vssa, outp, outn
     - vssa, outn, outp, vssa
   * - Stage 1 nfets
     - vbn, vssa, o1n, o1p, vssa, in1p, vm, clamp, vm, in1n, vssa
     - vssa, o1p, vm, o1n, vssa, vbn, xb, x1r, x1p, x1n
   * - Stage 1 pfets, first fold
     - o1p, o1n, vcore, in1n, vm, in1p, vcore
     - vcore, o1n, vm, o1p, vcore, vbn
   * - Stage 1 pfets, second fold
     - o1n, o1p, vcore, in1p, vm, in1n, vcore
     - vcore, o1p, vm, o1n, vcore, vbn

Each gate channel holds its stage's inputs between two shield buses on the row's source net, with both outputs on one side of them. The stubs of both inputs then cross both outputs, no output stub crosses an input, and each channel couples both inputs to both outputs alike. Successive rows of a stage read with p and n exchanged, which evens out the stubs that cross the middle of a channel. Stage 1 has its outputs nearest the row (behind vbn in the nfet channel) and stage 2 farthest from it, the two orders whose extractions gave the smallest differences (design notes, Unequal couplings in the first cascoded core). vbn, the gate of the cascodes, runs nearest the stage 1 nfets with a vssa shield between it and the outputs. The stubs of both outputs and both inputs cross it, and neither output runs beside it, because an output beside it takes more of it than the other (design notes, Unequal couplings on the stage-1 loads at L 2). clamp lies between two vm buses. Every drain channel holds its outputs between two source buses, so that both outputs see the supplies alike and the drain channels of the two stages are shielded from each other across the substrate tap. The stage 1 drain channels exchange o1p and o1n from row to row, because the stubs of the outer output cross the vm bus between them. The internal nets of the cascodes and the bias column lie nearest the stage 1 nfets. The clamp, vm and vbn buses have a trunk on one side only, and each runs as far beyond the other side's trunks as well, because the inputs run beside them and would otherwise see more of them on one side. The buses of x1n, x1p, x1r and xb have no trunk and span their own stubs only, with x1p drawn as long as x1n.

Matching
~~~~~~~~

A unit is a two-finger kit transistor whose fingers share the middle strip. Each device is drawn with the finger count of the device table, and the finger width is its W over that count, rounded to 10 nm exactly as the schematic rounds it. The finger count of each A and B device must be a multiple of four, and of eight in the folded stage-1 pfets, so that each half of each row holds an even number of its units. The count of each replica and bias device must be even, and a signal nfet and its cascode must have the same count. The script stops with an error on any other count. The signal pair lies in the centre of its row in ABBA order. The diode pair and then the cross pair follow on each side, with the right side mirroring the left, so that every A and B device has its centroid on the axis. A dummy unit with gate, drain and source on the row's source net ends each row. Adjacent units of one finger width share the strip between them where both put the same net on it. Elsewhere the diffusion is broken, because the contact arrays of different widths do not line up.

Each unit of a stage-1 signal nfet is drawn with its drain on the outer strips and its source in the middle. A unit of its cascode stands beside it and shares one of those strips, so that most of x1n and x1p lies in shared diffusion. The ABBA order places these stacks of one signal unit and one cascode unit, with the signal unit outside on the left half and the right half mirrored. The other x1 strips reach a bus nearest the row. The x1p stacks lie inside the x1n stacks, and the x1p bus runs as far as the x1n bus. The fingers of one stack differ in length (1 and 0.5 um) but not in width, so their contact arrays line up in the shared strip.

.. list-table::
   :header-rows: 1

   * - Row
     - Signal
     - Diode
     - Cross
   * - Stage 2 pfets
     - 40 x 6.70
     - 24 x 5.87
     - 24 x 5.29
   * - Stage 2 nfets
     - 16 x 2.90
     - 16 x 1.52
     - 16 x 1.38
   * - Stage 1 nfets
     - 4 x 2.80, each with 4 x 2.80 of cascode
     - 8 x 1.44
     - 8 x 1.41
   * - Stage 1 pfets, each fold
     - 12 x 2.58
     - 12 x 2.60
     - 12 x 2.55

Entries are fingers times finger width (um) for each device of the pair. The stage 1 short MSH is drawn as two single fingers of 2.5 um, one beyond each end of the stage 1 nfet row.

The replica devices are drawn among the units of the device that each one copies, with the same finger width, so that they fall in the same model bin and follow the same gradients. Their units are added in mirrored pairs in the middle of each half of the signal group and of each side of the diode and cross groups. This keeps the A and B order unchanged around them and every A and B centroid on the axis. An odd unit left over in the signal group is placed on the axis. One left over in the diode group is placed at the left boundary between the diode and cross groups, and one in the cross group at the right boundary, so that the two mirror each other. The bias column is drawn beside the axis in the signal groups, the nfets as stacks like the signal nfets. A folded row takes half of each replica and bias device, and the first fold takes any odd unit.

.. list-table::
   :header-rows: 1

   * - Device
     - Copies
     - Fingers x width (um)
     - Placement
   * - MN1RS, MN1RK
     - MN1A, MN1KA
     - 2 x 2.80 each
     - one stack on the axis
   * - MN1RD
     - MN1DA
     - 4 x 1.44
     - one unit in the middle of each side of the diode group, 28.8 um from the axis
   * - MN1RC
     - MN1CA
     - 4 x 1.41
     - one unit in the middle of each side of the cross group, 52.4 um from the axis
   * - MBS, MBK
     - MN1A, MN1KA
     - 4 x 2.80 each
     - one stack on each side of the replica stack, 5.6 and 3.6 um from the axis
   * - MP1RS
     - MP1A
     - 12 x 2.58
     - in each fold, one unit in the middle of each half of the signal group, 12.9 um from the axis, and one on the axis
   * - MBP
     - a third of MP1A
     - 8 x 2.58
     - in each fold, one unit on either side of the MP1RS unit on the axis, 2.6 um from it
   * - MP1RD
     - MP1DA
     - 12 x 2.60
     - in each fold, one unit in the middle of each side of the diode group, 38.7 um from the axis, and one at the left diode-cross boundary, 57.0 um from the axis
   * - MP1RC
     - MP1CA
     - 12 x 2.55
     - in each fold, one unit in the middle of each side of the cross group, 76.0 um from the axis, and one at the right diode-cross boundary, 57.7 um from the axis

Each fold holds three units of MP1RD and three of MP1RC, so each has an odd unit at a diode-cross boundary. That of MP1RD lies 57.0 um left of the axis and that of MP1RC 57.7 um right of it, because the diffusion break lies outside MP1RD and inside MP1RC. Both have gate and drain on vm and source on vcore, so they act as one device of two units, mirrored to within 0.7 um. MBS has its gate on xb, which its outer strip carries at the diffusion break beside it, so its gate is tied to that strip at the edge of the row, as the dummies' gates are, and xb needs no gate bus.

Capacitors and taps
~~~~~~~~~~~~~~~~~~~

CD1A lies left of the axis and CD1B right of it, drawn mirrored, so that their bottom-plate contacts face each other at the axis. The plate swap is kept: CD1A has its top plate on o1p and its bottom plate on o1n, and CD1B the reverse. Each bottom plate drops by via 2 onto the stage 1 nfet drain bus of its net. Each top plate runs on metal 4 to the o1p or o1n trunk of its own side over the tap nearest the middle of the plate, at present the substrate tap between the stage 1 gate channels. A strap over a channel would couple its output to the buses under one side only. CX1A and CX2B sit on the left, CX1B and CX2A mirrored on the right. The MIM generator limits a side to 2 to 30 um, so the script sets its limits to the table's sizes, which the kit's rules allow.

The halves of Cd1 start centred on the stack, and a plate too small to reach the stage 1 drain buses moves towards them and the substrate tap beside them. They then move to the nearest position, in steps of 0.05 um, where neither edge of their bottom plates (metal 3, 0.2 um beyond the top plate) lies within 1 um of an input or output bus. An edge that covers one bus of a pair and not the other couples both halves to one side of that pair only, which the stage 1 outputs escape because they are the plates' own nets. With the present table the plates lie 0.85 um above the centre of the stack. Their lower edge lies over the vssa shield between the outputs and the o1 buses of the stage 2 nfet gate channel, 1.03 um from the outp bus, and their upper edge over the o1n bus of the first fold's drain channel. The script stops with an error where no such position exists.

The substrate taps tie to vss only, never to vssa, because two grounds that tap the substrate would be shorted. vssa reaches the nfets only through their sources. The n-well taps tie to vdda, the bulk of every pfet, and vcore reaches only the pfet sources.

Checks
~~~~~~

The figures are from `make layout` and `signoff run signoff/umbra_core.toml -v -j 2` (sign-off 1.6c) at commit 1a62710, on the device table as committed (unchanged since commit 864d646), a run that ended SIGNOFF PASS. The couplings were read from the extracted netlist that it wrote (netlists/umbra_core.spice in its run folder, C only), as the sum of the wiring capacitors between each pair of nets.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic's full rules
     - no errors
   * - LVS, Magic and netgen
     - match, 43 devices and 10 ports
   * - Area, umbra_core.area_um2
     - 23107 um2
   * - Wiring capacitance, umbra_core.wiring_fF (C only)
     - 4453 fF
   * - Open-loop gain, core_ol.ol_gain_db, 30 mismatch draws a corner
     - 52.3 to 54.1 dB at tt, 53.0 to 57.4 dB at slow, 49.4 to 50.5 dB at fast
   * - Planted fault cd1_half_not_mirrored
     - caught by lvs

The core_ol bench loads each output with 1 pF and feeds vcore from an ideal behavioural trip-point regulator in place of umbra_trip. It holds vdda at the LDO's setting and lowers vcore below it by 1 V for every millivolt that vm lies above vmid, never below 0.9 V, so vm settles at vmid wherever vdda allows. It biases the inputs through inductors from the 1:4 divider of the feedback network between vmid and the opposite output.

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - A side
     - B side
   * - Stage 1 input to own output (in1p to o1n, in1n to o1p)
     - 15.30
     - 15.13
   * - Stage 1 input to opposite output (in1p to o1p, in1n to o1n)
     - 12.68
     - 12.55
   * - Stage 2 input to own output (o1n to outp, o1p to outn)
     - 30.02
     - 29.93
   * - Stage 2 input to opposite output (o1p to outp, o1n to outn)
     - 13.69
     - 13.81
   * - Stage 1 input to vm
     - 42.42
     - 42.85
   * - Stage 1 input to vbn
     - 1.41
     - 1.46
   * - Stage 1 input to clamp
     - 0.21
     - 0.21
   * - Stage 1 input to vdda
     - 18.47
     - 18.25
   * - Stage 1 input to vss
     - 15.76
     - 16.95
   * - vbn to stage 1 output (o1n, o1p)
     - 26.95
     - 27.01
   * - vm to stage 1 output (o1n, o1p)
     - 72.03
     - 72.22
   * - Cascode node to its own output (x1n to o1n, x1p to o1p)
     - 3.41
     - 2.98
   * - Cascode node to the other output (x1n to o1p, x1p to o1n)
     - 2.11
     - 1.44
   * - Cascode node, all wiring (x1n, x1p)
     - 14.03
     - 12.73
   * - Stage 1 output, all wiring (o1n, o1p)
     - 1150.50
     - 1153.08
   * - Output, all wiring (outp, outn)
     - 336.41
     - 345.29

The largest wiring capacitance between two signal nets lies between o1n and o1p (593.5 fF), in parallel with the 10.4 pF of Cd1. The wiring couples each stage input to its own side's output with more than the drawn Cx1 (4.8 fF) and Cx2 (15.1 fF), and the sweep of both capacitors (Neutralization capacitor sweep) shows that they hardly matter beside the wiring and Cd1. The input-to-output couplings of the two sides differ by at most 0.17 fF in stage 1 and 0.12 fF in stage 2. vbn couples 1.4 and 1.5 fF to the inputs, whose stubs cross its bus, and to the two stage 1 outputs within 0.06 fF. vm couples to both inputs within 0.43 fF and to both stage 1 outputs within 0.19 fF. It is held by the trip-point regulator, so this adds to the capacitance of each input much as the shields do.

The largest difference at the inputs is that of their couplings to vss (1.2 fF). In the stage 1 nfet gate channel in1n runs nearer the substrate tap than in1p, and the n-well tap on the other side of that tap lies nearer in1p in the first fold, which evens out the couplings to vdda instead. x1n, whose stacks lie at the ends of the signal group and whose bus lies nearest the row, carries 1.3 fF more wiring than x1p, most of it to o1p, vssa, vbn and o1n. x1p takes 1.0 fF more of xb, whose strips in the bias column lie beside the x1p stacks. The wiring loads outn with 8.9 fF more than outp, against the 1 pF load of each. In the stage 2 pfet gate channel outn runs beside a vcore shield, and in the stage 2 nfet gate channel outp runs beside a vssa shield, so outn takes 14.8 fF more of vcore and outp 10.0 fF more of vssa. The stage 1 outputs differ by 2.6 fF, against the 10.4 pF of Cd1.

Antenna and density rules were not run, and the extraction has no wire resistance.

The core is 2.8 times as wide as it is high. The stage-2 pfet row sets its width, and the stage-1 pfet folds (193.5 um), the stage-1 nfet row (140.9 um with MSH) and the stage-2 nfet row (132.1 um) leave room at their ends that no other device uses. The block that places the core must take its present outline.
