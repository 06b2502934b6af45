umbra_ldo
=========

umbra_ldo is a capless LDO that makes the 1.4 V rail vdda for the amplifier core from the shared 1.62 to 1.98 V supply. A five-transistor error amplifier compares vref with vdda divided by 1.4 / 0.9 and drives the gate of a PMOS pass device. A 5 pF MIM capacitor from the pass gate to vdd sets the dominant pole, and 10 pF of MIM on vdda carries the fast part of the core's current changes. The divider top is the port sense, which is joined to vdda at the level above and opened by the loop-gain probe in the testbench.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - inout
     - Input supply, 1.62 to 1.98 V, shared with the logic
   * - vss
     - inout
     - Ground and substrate
   * - vref
     - input
     - 0.9 V reference, gate load only
   * - vdda
     - inout
     - 1.4 V output to the core
   * - sense
     - input
     - Top of the feedback divider
   * - ldo_en
     - input
     - 1.8 V logic on vdd, high enables

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Copies
     - Connection
   * - Mpass
     - pfet_01v8_hvt
     - 5 / 0.15
     - 300
     - Pass device from vdd to vdda
   * - Cgate
     - cap_mim_m3_1
     - 50 x 50
     - 1
     - Pass gate to vdd, 5.0 pF
   * - Cout
     - cap_mim_m3_1
     - 35 x 35
     - 4
     - vdda to vss, 9.9 pF
   * - Mpair_fb, Mpair_ref
     - nfet_01v8_lvt
     - 1.2 / 1
     - 1 each
     - Input pair, gates on fb and vref
   * - Mmirror_in, Mmirror_out
     - pfet_01v8_lvt
     - 4 / 1
     - 1 each
     - Mirror load, output on the pass gate
   * - Mtail
     - nfet_01v8
     - 4 / 1
     - 6
     - Tail, mirrored from Mbias
   * - Mbias
     - nfet_01v8
     - 4 / 1
     - 1
     - Bias diode
   * - Rbias1 to Rbias12
     - res_high_po_0p69
     - L 40
     - 12
     - Bias resistor, 232 kohm
   * - Rtop1 to Rtop5, Rbot1 to Rbot9
     - res_high_po_0p69
     - L 40
     - 14
     - Divider, 5 units from sense to fb and 9 from fb to the foot switch
   * - Mbias_sw
     - pfet_01v8
     - 1 / 0.5
     - 1
     - Bias resistor to vdd, gate ldo_en_b
   * - Mbias_off
     - nfet_01v8
     - 0.42 / 0.15
     - 1
     - Bias node to vss, gate ldo_en_b
   * - Mgate_off
     - pfet_01v8
     - 2 / 0.5
     - 1
     - Pass gate to vdd, gate ldo_en
   * - Mdiv_sw
     - nfet_01v8
     - 2 / 0.15
     - 1
     - Divider foot to vss, gate ldo_en
   * - Minv_p, Minv_n
     - pfet_01v8, nfet_01v8
     - 0.84 / 0.5, 0.42 / 0.5
     - 1 each
     - Inverter from ldo_en to ldo_en_b

Every resistor is the same 19.4 kohm unit (21.1 kohm at the slow corner, 17.3 kohm at the fast corner), so the divider ratio does not move with the corner. The schematic carries estimated wire loads of 20 fF on the pass gate and 5 fF each on fb and the bias node.

Regulation loop
---------------

The loop has two poles. The pass gate carries Cgate, the gate capacitance of Mpass and the output resistance of the error amplifier, and sets the dominant pole near 50 kHz. The second pole is vdda, where the output conductance of Mpass and the core's supply conductance meet about 15 pF. This pole is lowest at the lightest load, so the transconductance of the input pair was chosen for 55 degrees of margin at the slow corner with a load of 0.3 mA and 0.5 mS, lighter than the core's own current there. With that load the crossover was 5 to 6 MHz at 0.3 mA and 10 to 11 MHz at 4.5 mA, with a DC loop gain of 36 to 48 dB.

At 1 MHz the loop gain is still 16 to 21 dB, and the rejection of ripple on vdd comes mostly from it. Cgate keeps the gate-source ripple of Mpass 23 dB below the supply ripple up to 10 MHz, so above the crossover the ripple reaches vdda mainly through the output conductance of Mpass.

The input pair and the mirror are lvt devices. At the slow corner the mirror needs the lower threshold to keep Mpair_fb in saturation at 1.62 V, and the pair needs it to leave 0.1 V across the tail. Mpass is an hvt device at minimum length. Its off-current at the fast corner and 85 C is 3 nA, 0.3 % of its share of the sleep current, and 1500 um of width keeps the dropout at 4.5 mA at or below 121 mV. A standard-threshold device of the same length leaks about 3000 times more per um. At L 0.18 an hvt pass device of 1800 um leaks only 0.6 nA, but its crossover spreads further over the corners, and the rejection at 1 MHz falls to 15 dB at the slow corner.

The bias current comes from a resistor, so it follows the supply and the corner. It is 3.4 uA at the slow corner and 6.2 uA at the fast corner, and the tail carries about five times that. The quiescent current of amplifier, bias and divider stays below 45 uA at every corner.

Power-down
----------

With ldo_en low, Mgate_off pulls the pass gate to vdd, Mbias_sw opens the bias resistor, Mbias_off holds the tail gate at vss, and Mdiv_sw opens the divider. vdda then floats, and only leakage flows from vdd. With ldo_en high, Mgate_off and Mbias_off are off, and Mdiv_sw adds about 0.5 kohm to the 175 kohm bottom leg of the divider, which lowers vdda by 0.1 %.

Testbenches
-----------

Both testbenches feed the supply from {vdd} through 1 nH and 0.5 ohm.

.. list-table::
   :header-rows: 1

   * - Bench
     - Load
     - Analysis
     - Prints
   * - ldo
     - 4.5 mA current sink on vdda
     - .op at the corner's supply, then .dc of the supply from 1.98 V down
     - vdda_v at the corner's supply, and dropout_mv, which is vdd - vdda where vdda has fallen 1 % below its value at 1.98 V
   * - ldo_stb
     - the amplifier itself (umbra_core, umbra_rnet and umbra_pd with 1 pF on each output and quiet inputs), enabled by kit tie cells
     - .op, then .ac with a Tian probe between vdda and sense, then .ac with 1 V of ripple on the bench supply
     - load_ma (the supply current), pm_deg and psrr_ldo_db at 1 MHz

The ldo_stb load is the core at the corner's own current, so the lightest load of the plan (the core at the slow corner) is the one that the slow corner runs. Its supply conductance is the core's own, not an estimate.

Results
-------

The table comes from ``signoff sim signoff/umbra_drive.toml ldo ldo_stb --samples 0``, which runs both decks at tt, slow and fast with the LDO's schematic and, in ldo_stb, the extracted core as its load.

.. list-table::
   :header-rows: 1

   * - Figure
     - Load
     - tt
     - slow
     - fast
     - Limit
   * - vdda_v
     - 4.5 mA
     - 1.390 V
     - 1.386 V
     - 1.388 V
     -
   * - dropout_mv
     - 4.5 mA
     - 76 mV
     - 113 mV
     - 121 mV
     - 200 mV
   * - load_ma
     - the amplifier
     - 1.34 mA
     - 0.49 mA
     - 2.52 mA
     -
   * - pm_deg
     - the amplifier
     - 87.3
     - 52.2
     - 88.8
     - 45
   * - Crossover
     - the amplifier
     - 3.1 MHz
     - 5.7 MHz
     - 3.0 MHz
     -
   * - psrr_ldo_db
     - the amplifier
     - 22.6 dB
     - 22.0 dB
     - 22.0 dB
     -

The second table was measured on the same netlist in one-off decks that are not kept in the project, before the ldo_stb deck took the amplifier as its load, so it cannot be rerun from the project as it stands. Start-up is timed from the ldo_en edge, which rises in 1 ns through 1 kohm, to the last exit of vdda from 1 % of its final value, with 5 pF and a resistor that draws the load current at 1.4 V on vdda. The power-down current is I(vdd) with ldo_en low and vdda held by a source. The start-up of the whole macro, with the LDO loaded by the core, is measured by the wake bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - tt
     - slow
     - fast
   * - vdda
     - 0.3 mA
     - 1.398 V
     - 1.394 V
     - 1.401 V
   * - Quiescent current
     - enabled, no load
     - 34.2 uA
     - 26.1 uA
     - 43.4 uA
   * - Tail current
     - enabled
     - 24.0 uA
     - 17.7 uA
     - 30.3 uA
   * - Start-up
     - 0.3 mA, 4.5 mA
     - 434, 390 ns
     - 632, 590 ns
     - 334, 312 ns
   * - Peak of vdda during start-up
     - 0.3 mA
     - 1.55 V
     - 1.54 V
     - 1.54 V
   * - Power-down current
     - vdda at 0.7 V, 85 C
     -
     -
     - 3.9 nA, of which Mpass 3.0 nA
   * - Power-down current
     - vdda at 0 V, 85 C
     -
     -
     - 10.8 nA

With that load (a current sink, 5 pF and 0.5 mS) at the slow corner, a load step of 0.1 mA from 0.3 mA with 10 ns edges moves vdda by 59 mV, rebounds by 14 % of that and settles within 0.3 us. A step of 0.3 mA from 4.5 mA moves vdda by 39 mV with no rebound. This damping agrees with the margins that the Tian probe gave with the same load, so the loop broken at the probe has no right-half-plane pole. These steps were run in the one-off decks of the second table.

Start-up is slew-limited. The tail current must pull the pass gate about 1 V down from vdd through the threshold of Mpass, and at the slow corner it slews at 2.5 V/us. More tail current would need more transconductance in the pair than the margin at 0.3 mA allows. A smaller Cgate does not help, because the allowed transconductance, and with it the tail current, falls in proportion.
