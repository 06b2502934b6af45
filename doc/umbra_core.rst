umbra_core
==========

umbra_core is the amplifier: two pseudo-differential Nauta transconductor stages in cascade, each built from lvt inverters on the 1.4 V rail vdda. Stage 1 turns the inputs in1p and in1n into o1n and o1p, and stage 2 turns o1n and o1p into outp and outn, so outp is in phase with in1p. The feedback resistors of umbra_rnet close the loop at a gain of four.

Each stage has, per side, a signal inverter, a diode-connected inverter on its output and one inverter of a cross-coupled pair. The diode inverters load each output with about 1/gm for common mode and difference alike, so the common-mode gain of a stage stays near one. The cross pair adds a negative conductance for the difference only. It is sized weaker than the diode pair (2 % in stage 1, 10 % in stage 2), so the net differential conductance at the output is small but positive, and it sets the gain together with the output conductance of the devices. A cross pair stronger than the diode pair latches the stage.

Neutralization capacitors run from each stage output to the opposite stage input (Cx1 from o1p to in1p, Cx2 from outn to o1n) and cancel the gate-drain capacitance of the signal inverter. They start at that capacitance. The dominant pole is set by Cd1, a MIM capacitor across the stage-1 outputs, which loads the difference only and is no Miller capacitor. A large Cx1 is avoided because above the stage-1 pole it shows the inputs a negative conductance. While clamp is high, an lvt switch shorts o1p to o1n, so that the output clamps of umbra_pd carry only common-mode current.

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
   * - vdda
     - inout
     - 1.4 V rail from umbra_ldo
   * - vssa
     - inout
     - Core ground, through the footer of umbra_pd
   * - vss
     - inout
     - Substrate, the body of every nfet
   * - clamp
     - input
     - High shorts the stage-1 outputs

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
     - 8 / 1, 4
     - 44.2 / 1, 16
     - L = 1 um for gm/gds near 70, gm1 about 1.1 mS at tt
   * - Stage 1 diode
     - 4.04 / 1, 8
     - 14.54 / 1, 4
     - 0.505 of the signal nfet, pfet 3.6 times its nfet
   * - Stage 1 cross
     - 3.96 / 1, 8
     - 14.25 / 1, 4
     - 2 % weaker than the diode pair
   * - Stage 2 signal
     - 35 / 1, 8
     - 192.5 / 1, 40
     - L = 1 um as in stage 1, so that the trip points of both stages track
   * - Stage 2 diode
     - 18.38 / 1, 4
     - 96.04 / 1, 24
     - 0.525 of the signal nfet and 0.5 of the signal pfet
   * - Stage 2 cross
     - 16.62 / 1, 4
     - 86.84 / 1, 24
     - 10 % weaker than the diode pair, which keeps the output pole above the crossover
   * - Stage 1 short
     - 5 / 0.15, 2
     -
     - on only while clamped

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

Every inverter is drawn at L = 1 um. The trip point of an inverter moves over the corners by an amount that depends on its length (Kit table of the lvt inverter), and each stage has a common-mode gain near -1, so two stages at different lengths move the output common mode by about twice the difference of their trip points. The stage-2 signal pfet is 5.5 times as wide as its nfet. The stage-1 signal pfet is 5.5 times its nfet and the stage-1 loads 3.6 times, and this split centres the output common mode over the corners with and without signal (see Common mode). The gate-drain capacitances of the capacitor table were measured from an AC current at the trip point at tt on the first sizing.

The kit's models are binned by finger width, and each bin has its own threshold. The finger count of every device is therefore part of its size. The layout draws exactly that count, and the schematic is netlisted as one finger multiplied by it, so that both simulate the same bins. The diode and cross fingers of a pair stay inside one bin, because their strengths differ by only 2 % or 10 %.

Operating point
---------------

The ac_ol bench prints the common mode of the stage-1 outputs (stage1_cm_v), which sits at 0.74 V at tt, 0.58 V at slow and 0.86 V at fast (`signoff sim signoff/umbra_drive.toml ac_ol --samples 0`). The input common mode is held at vmid by the source, while the trip points fall at slow and rise at fast, and each stage has a common-mode gain near -1, so the stage-1 outputs move by about twice the shift of the stage-1 trip point. The inverters therefore run unbalanced away from tt.

The operating point of every device was read at the three corners from the schematic netlist, which bins as the layout does, with a copy of the ac_ol deck that prints vgs, vth, vds and vdsat of each device (`signoff sim ... ac_ol --schematic`). The copy is not kept, because the extracted netlist renames the devices. Every device is in saturation at every corner. At tt every overdrive lies between 206 and 259 mV and every vds exceeds vdsat by at least 417 mV. At slow four devices run near threshold, with an overdrive of 12 to 23 mV: the stage-1 signal pfet (8 uA against 31 uA in its nfet), the stage-1 load nfets, the stage-2 signal nfet and the stage-2 load pfets. The other device of each of those inverters carries the current. At fast the stage-1 pfets keep only 0.52 V of source-drain voltage, and the signal pfet's vds exceeds its vdsat by 124 mV, the least margin of any device at any corner. This is what limits the open-loop gain there.

The cost at slow was measured by moving vmid, and with it the input and output common mode, to 0.64 V, near the trip point of the stage-1 signal inverter at slow.

.. list-table::
   :header-rows: 1

   * - Figure (slow)
     - vmid 0.7 V
     - vmid 0.64 V
     - Run
   * - THD, 0.8 Vpp at 100 kHz
     - -50.9 dBc
     - -48.9 dBc
     - `signoff sim signoff/umbra_drive.toml typ --corner slow --samples 0`, and the same with `--at vmid=0.64`
   * - Supply rejection at 1 MHz, worst of 20 draws
     - 47.3 dB
     - 49.5 dB
     - `signoff sim signoff/umbra_drive.toml psrr --corner slow`, and the same with `--at vmid=0.64`

The pfet without overdrive therefore costs no distortion at slow, where the THD at the balanced point is 2.0 dB worse, and it costs 2.2 dB of supply rejection in the worst draw. The THD of -59.6 dBc at tt against -50.9 dBc at slow (typ) is not recovered by balancing the inverters. The figures at vmid 0.7 V are those of the sign-off run of the README.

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
     - -7.0 mV
     - 8.9 mV
     - 5.5 mV
   * - 100 mV DC at the input, 0.4 V at the output
     - wake, out_cm_mv
     - 6.4 mV
     - -17.9 mV
     - 16.4 mV
   * - 0.8 Vpp sine at the output
     - typ, out_cm_mv
     - -0.1 mV
     - -7.8 mV
     - 11.3 mV

The figures are the output common mode less vmid on the extracted core. The ac_ol figures come from `signoff sim signoff/umbra_drive.toml ac_ol --samples 0`, and the wake and typ figures from the sign-off run of the README. Every one lies within 25 mV of vmid. The signal moves the common mode because the stage-2 diode and cross inverters see the whole output swing away from their own trip point, where the transconductances of their nfet and pfet differ. At slow the shift is -27 mV at full scale and at fast 11 mV. The ratio split in stage 1 sets the no-input figures against these shifts. The mismatch draws of ac_ol in the same sign-off run spread the no-input figure by a sigma of 2.6 mV at tt, 3.9 mV at slow and 1.6 mV at fast (30 draws a corner).

Neutralization on the extraction
--------------------------------

Cx1 and Cx2 were swept on the extracted core at the three corners (doc/cx_sweep.rst, written by ``make cx-sweep``). The wiring already couples each stage input to both of its outputs by more than the drawn capacitors, and Cd1 sets the dominant pole, so neither capacitor does much. Cx1 from 1.0 to 6.0 um a side lowers the phase margin from 50.9 to 49.4 degrees at tt and from 54.9 to 53.4 degrees at fast, because it adds to the capacitance of the stage-1 inputs more than it cancels. Cx2 from 1.2 to 4.0 um a side raises the bandwidth at slow from 10.7 to 10.9 MHz and the peaking at fast from 1.0 to 1.1 dB. Cx1 stays at 1.2 um a side and Cx2 at 2.6 um.

Layout
------

.. image:: umbra_core_layout.png

The layout is drawn in Magic by scripts/umbra_core_layout.tcl (`make layout`), which reads every width, length, finger count and capacitor size from the device table and writes build/layout/umbra_core.mag and umbra_core.gds. Transistors and MIM capacitors are the kit's own generated cells. The core measures 249.9 by 61.0 um (15246 um2), most of it the stage-2 pfet row, which holds 176 fingers of L = 1 um. Before the core moved to vcore and took the replica it measured 248.9 by 58.4 um (14533 um2). The replica fits within the width of the stage-2 rows. The five vm buses raise the row stack by 4.5 um, so that the rows and no longer the capacitor column set the height, and the vm trunk widens the core by one trunk pitch.

The four transistor rows run across the middle, from the bottom: stage 2 pfets, stage 2 nfets, stage 1 nfets and stage 1 pfets. The two rows of a stage face each other across their gate channels, and their drain and source channels lie on the outer side of each row. The two nfet rows meet back to back at a substrate tap, and an n-well tap closes each pfet row. Wiring in the rows stays on metal 1 (strips and gate stubs) and metal 2 (buses). The halves of Cd1 cover the rows, Cx1 sits above them and Cx2 below. Every bus runs out to a vertical metal 3 trunk at the side of its net, and the capacitor plates reach the trunks on metal 4.

.. list-table::
   :header-rows: 1

   * - Side
     - Trunks, inner to outer
   * - left
     - o1p, vcore, outp, vssa, in1p, vss, clamp
   * - right
     - o1n, vcore, outn, vssa, in1n, vss, vm

The ports are labelled on metal 3 at the top of their trunks, in the order of the schematic (in1p, in1n, outp, outn, vcore, vssa, vss, clamp, vm). Quiet trunks separate the signal trunks. The gate channels hold each stage's inputs between two shield buses on the row's source net, away from that stage's outputs, and each gate channel reads the same when mirrored with p and n exchanged. In stage 1 the order is o1n, shield, in1p, vm, in1n, shield, o1p. The nfet channel holds clamp between two vm buses instead of the single vm bus, so that clamp is kept off the inputs. The stage 1 drain channels hold o1p, vm and o1n, outer to inner, with vm between the two outputs, so that it couples to both alike. The clamp and vm buses have a trunk on one side only, and each runs as far beyond the other side's trunks as well, because the inputs run beside them and would otherwise see more of them on one side.

Matching
~~~~~~~~

A unit is a two-finger kit transistor whose fingers share the drain. Each device is drawn with the finger count of the device table, and the finger width is its W over that count, rounded to 10 nm exactly as the schematic rounds it. The finger count of each A and B device must be a multiple of four, so that it has an even number of units, and that of each replica device must be even. The script stops with an error on any other count. The signal pair lies in the centre of its row in ABBA order. The diode pair and then the cross pair follow on each side, with the right side mirroring the left, so that every A and B device has its centroid on the axis. A dummy unit with gate, drain and source on the row's source net ends each row. Units of one size share their source strips, and where the size changes the diffusion is broken.

.. list-table::
   :header-rows: 1

   * - Row
     - Signal
     - Diode
     - Cross
   * - Stage 2 pfets
     - 40 x 4.81
     - 24 x 4.00
     - 24 x 3.62
   * - Stage 2 nfets
     - 8 x 4.38
     - 4 x 4.60
     - 4 x 4.16
   * - Stage 1 nfets
     - 4 x 2.00
     - 8 x 0.51
     - 8 x 0.50
   * - Stage 1 pfets
     - 16 x 2.76
     - 4 x 3.64
     - 4 x 3.56

Entries are fingers times finger width (um) for each device of the pair. The stage 1 short MSH is drawn as two single fingers of 2.5 um, one beyond each end of the stage 1 nfet row.

The replica devices are drawn in the stage 1 rows among the units of the device that each one copies, with the same finger width, so that they fall in the same model bin, follow the same gradients and share its source strips without a diffusion break. Their units are added in mirrored pairs in the middle of each half of the signal group and of each side of the diode and cross groups. This keeps the A and B order unchanged around them and every A and B centroid on the axis. An odd unit left over in the signal group is placed on the axis. One left over in the diode group is placed at the left boundary between the diode and cross groups, and one in the cross group at the right boundary, so that the two mirror each other and the row stays symmetric. A single odd unit in the diode or cross group would make its row one unit longer on that side and leave the replica off the axis. The A and B centroids would still coincide.

.. list-table::
   :header-rows: 1

   * - Replica
     - Copies
     - Fingers x width (um)
     - Placement
   * - MN1RS
     - MN1A
     - 2 x 2.00
     - one unit on the axis
   * - MN1RD
     - MN1DA
     - 4 x 0.51
     - one unit in the middle of each side of the diode group
   * - MN1RC
     - MN1CA
     - 4 x 0.50
     - one unit in the middle of each side of the cross group
   * - MP1RS
     - MP1A
     - 8 x 2.76
     - two units in the middle of each half of the signal group
   * - MP1RD
     - MP1DA
     - 2 x 3.64
     - one unit at the left diode-cross boundary, 32.9 um from the axis
   * - MP1RC
     - MP1CA
     - 2 x 3.56
     - one unit at the right diode-cross boundary, 33.6 um from the axis

MP1RD lies 32.9 um left of the axis and MP1RC 33.6 um right of it, because the diffusion break lies outside MP1RD and inside MP1RC. Both have gate and drain on vm and source on vcore, so they act as one device of two units, mirrored to within 0.7 um.

Capacitors and taps
~~~~~~~~~~~~~~~~~~~

CD1A lies left of the axis and CD1B right of it, drawn mirrored, so that their bottom-plate contacts face each other at the axis. The plate swap is kept: CD1A has its top plate on o1p and its bottom plate on o1n, and CD1B the reverse. Each bottom plate drops by via 2 onto the stage 1 drain bus of its net, and each top plate runs on metal 4 to the o1p or o1n trunk of its own side. CX1A and CX2B sit on the left, CX1B and CX2A mirrored on the right. The MIM generator limits a side to 2 to 30 um, so the script sets its limits to the table's sizes, which the kit's rules allow.

The substrate taps tie to vss only. vssa reaches the nfets only through their sources, and vcore feeds the pfet sources and the n-well taps.

Checks
~~~~~~

The figures are from `signoff run signoff/umbra_core.toml -v` (sign-off 1.6c) on the device table with the replica, which ended SIGNOFF PASS. The couplings were read from the extracted netlist that it wrote (build/signoff/umbra_core/netlists/umbra_core.spice, C only).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic's full rules
     - no errors
   * - LVS, Magic and netgen
     - match, 37 devices and 9 ports
   * - Area, umbra_core.area_um2
     - 15246 um2
   * - Wiring capacitance, umbra_core.wiring_fF (C only)
     - 2509 fF
   * - Open-loop gain, core_ol.ol_gain_db, 30 mismatch draws a corner
     - 50.1 to 53.9 dB at tt, 49.0 to 60.7 dB at slow, 42.0 to 42.9 dB at fast
   * - Planted fault cd1_half_not_mirrored
     - caught by lvs

The core_ol bench loads each output with 1 pF, holds the vcore port at the LDO's setting of vdda and biases the inputs through inductors from the 1:4 divider of the feedback network between vmid and the opposite output. It leaves vm open.

The largest wiring capacitance lies between o1n and o1p (494 fF), in parallel with the 9.3 pF of Cd1. The wiring couples each stage 1 input to its own side's output with 13.2 fF (in1p to o1n) and 14.2 fF (in1n to o1p), and to the opposite output with 10.4 fF (in1p to o1p) and 9.2 fF (in1n to o1n). In stage 2 it gives 32.8 and 36.2 fF from each input to its own output and 18.7 and 17.7 fF to the opposite one. These are larger than Cx1 (3.6 fF) and Cx2 (15.1 fF), and the sweep of both capacitors (doc/cx_sweep.rst) shows that they hardly matter beside the wiring and Cd1.

vm couples 22.5 fF to in1p and 21.9 fF to in1n, and 43.7 fF to o1p and 41.8 fF to o1n. It is held by the trip-point regulator, so this adds to the capacitance of each input much as the shields do, and a ripple left on vm reaches both inputs nearly alike. The clamp buses, shielded by vm and run as far on both sides, couple 0.2 fF to each input. The largest asymmetry at the stage 1 inputs is therefore that of their couplings to the stage 1 outputs, about 1 fF.

Antenna and density rules were not run, and the extraction has no wire resistance.

The core is four times as wide as it is high, because the stage-2 pfets (176 fingers) lie in one row. Folding that row in two would bring the core near a square, at the cost of longer output wiring and new couplings. It has not been done, and the block that places the core must take its present outline.
