umbra_core
==========

umbra_core is the amplifier: two pseudo-differential Nauta transconductor stages in cascade, each built from lvt inverters on the local rail vcore. Stage 1 turns the inputs in1p and in1n into o1n and o1p, and stage 2 turns o1n and o1p into outp and outn, so outp is in phase with in1p. The feedback resistors of umbra_rnet close the loop at a gain of four.

Each stage has, per side, a signal inverter, a diode-connected inverter on its output and one inverter of a cross-coupled pair. The diode inverters load each output with about 1/gm for common mode and difference alike, so the common-mode gain of a stage stays near -1. The cross pair adds a negative conductance for the difference only. It is sized weaker than the diode pair (2 % in stage 1, 9 % in stage 2), so the net differential conductance at the output is small but positive, and it sets the gain together with the output conductance of the devices. A cross pair stronger than the diode pair latches the stage.

Stage 1 carries the loop gain. Its signal nfets are cascoded, and its diode and cross loads run at L = 2 um, so that the output conductance of its devices falls to a few per cent of its transconductance and the 2 % cross-pair residual sets most of its gain. The signal pfets are not cascoded. In a Nauta stage the input and output sit at the same trip point, so every device's drain-source voltage equals its gate-source voltage and its saturation margin is its own threshold. For the lvt pfet at fs and 85 C that is about 0.15 V, which one device can use and two stacked devices cannot share (doc/design_notes.rst). The nfet's threshold there is 0.47 V.

The cascode gates share the bias vbn, which a column of three devices makes from vm. A pfet with its gate on vm, a third of the signal pfet, feeds copies of the cascode and the signal nfet, both diode-connected. Running at a third of the stage's current density, their gate voltages fall short of the stage's, so that the cascode takes 0.11 V of the stack at the slow corner, where the signal nfet runs near threshold and needs its drain voltage for its current, and 0.21 V at tt. Where vcore leaves the column's pfet too little headroom, at the hot corners, vbn rises towards vcore and the cascode takes more of the stack, which the nfet's margin there allows.

Every inverter pfet of both stages, of the replica and of the bias column has its n-well on vdda rather than on vcore. Where the header of umbra_trip regulates, the wells are reverse biased by vdda less vcore, up to 0.22 V at fs and 85 C, which raises the pfets' threshold and lets the regulator keep vcore higher. Where the header is fully on the bias is zero. The bias is the same on every inverter, so the trip points of the stages and the replica move together.

Neutralization capacitors run from each stage output to the opposite stage input (Cx1 from o1p to in1p, Cx2 from outn to o1n). The dominant pole is set by Cd1, a MIM capacitor across the stage-1 outputs, which loads the difference only and is no Miller capacitor. A large Cx1 is avoided because above the stage-1 pole it shows the inputs a negative conductance. While clamp is high, an lvt switch shorts o1p to o1n, so that the output clamps of umbra_pd carry only common-mode current.

The core also holds a replica of one stage-1 half at half its size, cascoded like the stage, with every gate and drain on vm and its cascode gate on vbn. vm therefore sits at the trip point of the stage-1 inverters at the present vcore, with the replica's signal nfet at the stage's own drain voltage. umbra_trip (doc/umbra_trip.rst) compares vm with vmid and drives a PMOS header from vdda to vcore, so that the trip point equals vmid wherever the header can lower vcore. The stage-1 inverters then run at their trip point with their inputs at vmid, and the stage-1 outputs sit at vmid as well. Where vm lies below vmid even with vcore at vdda, as at the slow corner, the header is fully on and vcore equals vdda. The replica draws half the current of a stage-1 half and carries no signal.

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
     - Supply of the inverters and the replica, from the header of umbra_trip, 1.17 to 1.39 V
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
   * - vdda
     - inout
     - The LDO's rail, the n-well of every pfet. It carries no current in operation.

The body of the nfets is the substrate, so the core needs the vss port beside its own ground vssa. The footer drop between them is a few millivolts.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Group
     - nfet W / L (um), fingers
     - pfet W / L (um), fingers
     - Reason
   * - Stage 1 signal
     - 11.2 / 1, 4
     - 61.92 / 1, 24
     - 1.4 times the uncascoded core, for noise at the hot corners. gm1 1.25 mS at tt
   * - Stage 1 cascode
     - 11.2 / 0.5, 4
     -
     - On the signal nfet's drain, gate on vbn. The pfet is not cascoded
   * - Stage 1 diode
     - 11.52 / 2, 8
     - 62.4 / 2, 24
     - L = 2 um for gm/gds near 100 and four times the area of the uncascoded core's loads for the latch margin
   * - Stage 1 cross
     - 11.28 / 2, 8
     - 61.2 / 2, 24
     - 2 % weaker than the diode pair
   * - Stage 2 signal
     - 46.4 / 1, 16
     - 268 / 1, 40
     - nfets 1.15 times the uncascoded core's, which centres the output common mode with the L = 2 um stage-1 loads
   * - Stage 2 diode
     - 24.32 / 1, 16
     - 140.88 / 1, 24
     - the two loads together equal the signal inverter
   * - Stage 2 cross
     - 22.08 / 1, 16
     - 126.96 / 1, 24
     - 9 % weaker than the diode pair, which keeps the output pole above the crossover
   * - Replica signal and cascode
     - 5.6 / 1, 2 and 5.6 / 0.5, 2
     - 30.96 / 1, 12
     - half of the stage 1 signal inverter and its cascode
   * - Replica diode
     - 5.76 / 2, 4
     - 31.2 / 2, 12
     - half of the stage 1 diode inverter
   * - Replica cross
     - 5.64 / 2, 4
     - 30.6 / 2, 12
     - half of the stage 1 cross inverter
   * - Bias column
     - MBK 11.2 / 0.5, 4 and MBS 11.2 / 1, 4
     - MBP 20.64 / 1, 8
     - copies of the cascode and the signal nfet fed by a third of the signal pfet
   * - Stage 1 short
     - 5 / 0.15, 2
     -
     - on only while clamped

The replica's signal nfet has its drain on x1r, its cascode's source, and every other replica device has its gate and drain on vm and its source on the rail of the device that it copies.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - MIM W x L (um)
     - Value
   * - Cx1, per side
     - 1.4 x 1.4
     - 4.8 fF, the 3.6 fF of the uncascoded core scaled with the stage 1 inverter
   * - Cx2, per side
     - 2.6 x 2.6
     - 15.1 fF, against 13.4 fF of Cgd2 on an earlier sizing
   * - Cd1
     - two of 51 x 51, plates swapped
     - 10.5 pF

Both stages are sized to trip at one level. The trip point of an inverter moves over the corners by an amount that depends on its length and on the model bins of its fingers (Kit table of the lvt inverter), and each stage has a common-mode gain near -1, so two stages that trip at different levels move the output common mode by about twice the difference. Stage 1 mixes inverters of L = 1 um (signal) and L = 2 um (loads), and stage 2 runs at L = 1 um throughout, because loads longer than 1 um on the outputs would add capacitance there that the phase margin cannot afford. At 1.25 V an inverter near L = 2 um trips 11 to 27 mV below an L = 1 um inverter of the same ratio over the corners, and an L = 4 um inverter 35 to 53 mV below it. The first cascoded core used L = 4 um loads, and no stage-2 sizing brought its quiet output common mode within 15 mV of vmid at every point (doc/design_notes.rst). The stage-2 nfets are 1.15 times wider than in the uncascoded core, which lowers stage 2's trip point to stage 1's.

The kit's models are binned by finger width, and each bin has its own threshold. The finger count of every device is therefore part of its size. The layout draws exactly that count, and the schematic is netlisted as one finger multiplied by it, so that both simulate the same bins. The diode and cross fingers of a pair stay inside one bin, because their strengths differ by only 2 % or 9 %. Each replica device has half the fingers of the device that it copies at the same finger width, so that it falls in the same bin.

Operating point
---------------

The operating point of every device was read at tt, slow and fast from the schematic netlist, which bins as the layout does, with a copy of the ac_ol deck that prints the rails and the vgs, vth, vds, gm, gds and current of each device (`signoff sim` of the copy with ``--schematic --samples 0`` at commit 864d646, slow as ss at 1.62 V and -40 C and fast as ff at 1.98 V and 85 C). The copy is not kept, because the extracted netlist renames the devices. The stage gains and the stage-1 common mode come from the extracted core, from ``signoff sim signoff/umbra_crossings.toml ac_ol --samples 0`` at the same points and commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - vcore (V)
     - 1.360
     - 1.390
     - 1.257
   * - vm (V)
     - 0.699
     - 0.648
     - 0.701
   * - vbn (V)
     - 1.232
     - 1.256
     - 1.139
   * - Signal nfet drain x1n (V)
     - 0.487
     - 0.486
     - 0.425
   * - gm1, signal nfet and pfet (mS)
     - 1.25
     - 0.73
     - 1.31
   * - Cascode gm/gds
     - 17
     - 6
     - 21
   * - Stage 1 and stage 2 gain (dB), extracted
     - 31.2, 20.4
     - 32.4, 20.2
     - 28.6, 19.7
   * - Stage-1 common mode (V), extracted
     - 0.697
     - 0.598
     - 0.701

At tt the cascode takes 0.21 V of the 0.69 V stack and the signal nfet keeps 0.48 V. At slow the header is fully on, the trip points lie 52 mV below the input common mode, and the stage-1 outputs fall by about twice that. The cascode there keeps 0.11 V, enough for a gain of about 6 with its signal nfet near threshold, and the signal pfet carries only 11 uA against 44 uA in its nfet, as in the uncascoded core. At fast the header lowers vcore to 1.257 V, the wells sit 0.14 V above it, and every pfet keeps 0.55 V. Stage 1 loses 2.6 dB of gain there, mostly to its signal pfet, whose gm/gds falls from 65 at tt to 37. Over the grid the least stage-1 gain is 27.6 dB and the least open-loop gain 46.9 dB, both at fs, 85 C and 1.62 V, where vcore is 1.167 V (``signoff sim signoff/umbra_crossings.toml ac_ol --samples 0 --at temp=-40,85 --at vdd=1.62,1.98``).

Common mode
-----------

.. list-table::
   :header-rows: 1

   * - Condition
     - Bench
     - tt
     - slow
     - fast
     - Over the grid
   * - No input
     - quiet, out_cm_mv
     - 4.8 mV
     - -0.4 mV
     - 4.2 mV
     - -5.6 to 6.5 mV
   * - 100 mV DC at the input, 0.4 V at the output
     - cm, out_cm_max_mv
     - 23.2 mV
     - 12.7 mV
     - 16.9 mV
     - up to 39.3 mV
   * - 0.8 Vpp sine at the output
     - thd, out_cm_mv
     - 14.6 mV
     - -9.1 mV
     - 11.3 mV
     -

The figures are the output common mode less vmid on the extracted core, from ``signoff sim signoff/umbra_crossings.toml quiet cm thd --samples 0`` at commit 864d646, over the grid and at tt at 1.8 V and 27 C, with slow and fast as above. With no input the output common mode stays within 7 mV of vmid at every point of the grid. Where the header regulates, both stages run at their trip point, which is vmid. Where it is fully on, both stages trip below vmid, and stage 2 moves its output back by as much as stage 1 moved its own, because the two trip at one level.

The signal moves the common mode because the stage-2 diode and cross inverters see the whole output swing away from their own trip point, where the transconductances of their nfet and pfet differ. The shift with the 100 mV input reaches 39.3 mV at sf, -40 C and 1.62 V, against the 15 mV of the out_cm_signal row of signoff/umbra_crossings.toml, which stands unmet with its attempts in doc/attempts.

Neutralization on the extraction
--------------------------------

Cx1 and Cx2 were swept on the extracted core at the three corners (doc/cx_sweep.rst, written by ``make cx-sweep``) on an earlier sizing that ran the inverters from vdda and had no replica. The sweep has not been repeated on the cascoded core. Then the wiring already coupled each stage input to both of its outputs by more than the drawn capacitors, and Cd1 set the dominant pole, so neither capacitor did much. Cx1 from 1.0 to 6.0 um a side lowered the phase margin by 1.5 degrees, because it adds to the capacitance of the stage-1 inputs more than it cancels, and Cx2 from 1.2 to 4.0 um a side raised the bandwidth at slow by 0.2 MHz. In the cascoded core the signal nfet's drain is the cascode node, so Cx1 faces the gate-drain capacitance of the signal pfet alone, and it was scaled with the stage-1 inverter rather than swept again.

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

The largest wiring capacitance between two signal nets lies between o1n and o1p (593.5 fF), in parallel with the 10.4 pF of Cd1. The wiring couples each stage input to its own side's output with more than the drawn Cx1 (4.8 fF) and Cx2 (15.1 fF), and the sweep of both capacitors on an earlier sizing (Neutralization on the extraction) found that they hardly mattered beside the wiring and Cd1. The input-to-output couplings of the two sides differ by at most 0.17 fF in stage 1 and 0.12 fF in stage 2. vbn couples 1.4 and 1.5 fF to the inputs, whose stubs cross its bus, and to the two stage 1 outputs within 0.06 fF. vm couples to both inputs within 0.43 fF and to both stage 1 outputs within 0.19 fF. It is held by the trip-point regulator, so this adds to the capacitance of each input much as the shields do.

The largest difference at the inputs is that of their couplings to vss (1.2 fF). In the stage 1 nfet gate channel in1n runs nearer the substrate tap than in1p, and the n-well tap on the other side of that tap lies nearer in1p in the first fold, which evens out the couplings to vdda instead. x1n, whose stacks lie at the ends of the signal group and whose bus lies nearest the row, carries 1.3 fF more wiring than x1p, most of it to o1p, vssa, vbn and o1n. x1p takes 1.0 fF more of xb, whose strips in the bias column lie beside the x1p stacks. The wiring loads outn with 8.9 fF more than outp, against the 1 pF load of each. In the stage 2 pfet gate channel outn runs beside a vcore shield, and in the stage 2 nfet gate channel outp runs beside a vssa shield, so outn takes 14.8 fF more of vcore and outp 10.0 fF more of vssa. The stage 1 outputs differ by 2.6 fF, against the 10.4 pF of Cd1.

Antenna and density rules were not run, and the extraction has no wire resistance.

The core is 2.8 times as wide as it is high. The stage-2 pfet row sets its width, and the stage-1 pfet folds (193.5 um), the stage-1 nfet row (140.9 um with MSH) and the stage-2 nfet row (132.1 um) leave room at their ends that no other device uses. The block that places the core must take its present outline.
