umbra_ldo
=========

umbra_ldo is a capless LDO that makes the 1.4 V rail vdda for the amplifier core from the shared 1.62 to 1.98 V supply. A five-transistor error amplifier compares vref with vdda divided by 1.4 / 0.9 and drives the gate of a PMOS pass device. A 5 pF MIM capacitor from the pass gate to vdd sets the dominant pole, a 3.35 kohm resistor in series with it adds a zero near the output pole, and 10 pF of MIM on vdda carries the fast part of the core's current changes. The divider top is the port sense, which is joined to vdda at the level above and opened by the loop-gain probe in the testbench.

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
     - gate_zero to vdd, 5.0 pF
   * - Rzero
     - res_high_po_0p69
     - L 6
     - 1
     - Pass gate to gate_zero, 3.35 kohm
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

Every resistor of the bias and the divider is the same 19.4 kohm unit (21.1 kohm at the slow corner, 17.3 kohm at the fast corner), so the divider ratio does not move with the corner. Rzero is 3.35 kohm at tt and 27 C, and 2.84 to 3.86 kohm over the corners and temperatures of the range. The schematic carries estimated wire loads of 20 fF on the pass gate and 5 fF each on fb and the bias node.

Regulation loop
---------------

The pass gate carries Cgate, the gate capacitance of Mpass and the output resistance of the error amplifier, and sets the dominant pole. The second pole is vdda, where the output conductance of Mpass and the conductance of the load meet Cout and the capacitance of the load. The input pair was sized for 55 degrees of margin at the slow corner with a load of 0.3 mA and 0.5 mS, which left 16 to 21 dB of loop gain at 1 MHz with that load. With the amplifier as the load, a copy of ldo_stb gives 7.5 dB (ss, 85 C, 1.62 V) to 24.5 dB (sf, -40 C, 1.98 V) at 1 MHz over the range, least where the header regulates. The rejection of ripple on vdd comes mostly from that gain. Cgate keeps the gate-source ripple of Mpass 23 dB below the supply ripple up to 10 MHz, so above the crossover the ripple reaches vdda mainly through the output conductance of Mpass.

The amplifier reaches vdda through the header of umbra_trip, and the header changes the load with the corner. The figures of this section were taken with the uncascoded core, whose header was fully on at sf at both temperatures and at ss, tt and ff at -40 C. With the cascoded core ff at -40 C regulates, its trip point at full vdda 2 to 4 mV above vmid (section With the regulator as built). Where the header is fully on, the core's supply conductance and its capacitance sit on vdda. That conductance is least at sf, -40 C and 1.98 V, which puts the output pole lowest there. Where the header regulates (fs at both temperatures, and ss, tt and ff at 85 C), the core draws a constant current, only the output conductance of Mpass is left, and the output pole lies below the crossover.

The operating point of ldo_stb at sf, -40 C and 1.98 V gives this two-pole estimate of the loop without Rzero:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Transconductance of Mpair_fb
     - 105 uS at 14.4 uA
   * - Output resistance of the error amplifier
     - 339 kohm, so a gain of 35.6
   * - Capacitance on the pass gate (Cgate and Mpass)
     - 6.2 pF, so a dominant pole at 76 kHz
   * - Transconductance and output conductance of Mpass
     - 16.5 mS and 1.05 mS at 0.89 mA
   * - Supply conductance and capacitance of the core behind the header
     - 0.24 mS and 12.3 pF (at 1 MHz)
   * - Capacitance on vdda (Cout, Mpass, the core)
     - 23 pF, so an output pole at 8.9 MHz with 1.29 mS
   * - Feedback factor
     - 9 / 14
   * - DC loop gain
     - 49 dB
   * - Unity-gain frequency of the dominant pole alone
     - 22 MHz, 2.5 times the output pole

With both poles the loop crosses at 12.7 MHz with 35 degrees of margin. The bench gives 11.2 MHz and 40.0 degrees at that point, because the core's conductance rises above 3 MHz (0.38 mS at 10 MHz).

Rzero in series with Cgate adds a zero at 1 / (2 pi Rzero Cgate), 9.7 MHz at sf and -40 C, which lies on the output pole, and a pole where Rzero meets Cgate in series with the gate capacitance of Mpass (0.95 pF), near 50 MHz. The estimate then crosses at 19 MHz with 67 degrees, and the bench gives 14.8 MHz and 67.6 degrees. Below the zero the loop gain is unchanged (0.05 dB more at 1 MHz), so the rejection at 1 MHz stays as it was. Where the header regulates, the phase of the old loop stayed near -130 degrees from 1 to 3 MHz, until a zero of the load itself lifted it. Rzero adds its lead there as well, and fs at 85 C and 1.98 V becomes the worst point of the range, with 64.9 degrees at 3.3 MHz.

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
     - the amplifier itself (umbra_core behind umbra_trip, umbra_rnet and umbra_pd with 1 pF on each output and quiet inputs), enabled by kit tie cells
     - .op, then .ac with a Tian probe between vdda and sense, then .ac with 1 V of ripple on the bench supply
     - load_ma (the supply current), pm_deg and psrr_ldo_db at 1 MHz

The ldo_stb load is the core at the corner's own current, with its own supply conductance, not an estimate. The Results and the levers below were made while umbra_trip was a development stand-in, with a header of pfet_01v8_lvt, L 0.35, W 1500 and a behavioural amplifier with a gain of 100 and one pole (1 Mohm and 2 pF on the header's gate). The last section gives the figures with the regulator as built.

Results
-------

The tables come from ``signoff sim signoff/umbra_crossings.toml ldo_stb --schematic --samples 0`` and ``signoff sim signoff/umbra_crossings.toml ldo --schematic --samples 0``, which run each process corner at 1.62 and 1.98 V and at -40 and 85 C, with the schematics of every cell. The limit of pm_deg is 45 degrees. A margin above 90 degrees means that Rzero holds the phase at the crossover above -90 degrees.

.. list-table:: pm_deg (degrees)
   :header-rows: 1

   * - Process
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 99.4
     - 100.4
     - 83.3
     - 84.7
   * - ss
     - 79.9
     - 75.9
     - 92.3
     - 93.5
   * - ff
     - 98.3
     - 99.6
     - 76.8
     - 78.1
   * - sf
     - 76.8
     - 67.6
     - 99.0
     - 100.3
   * - fs
     - 74.5
     - 76.0
     - 65.4
     - 64.9

.. list-table:: psrr_ldo_db, rejection from vdd to vdda at 1 MHz (dB)
   :header-rows: 1

   * - Process
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 22.3
     - 25.7
     - 17.6
     - 21.1
   * - ss
     - 22.1
     - 25.5
     - 18.8
     - 22.1
   * - ff
     - 21.8
     - 24.7
     - 17.2
     - 20.8
   * - sf
     - 21.8
     - 25.6
     - 19.0
     - 22.6
   * - fs
     - 21.1
     - 24.3
     - 17.7
     - 20.9

The amplifier draws 0.50 mA (ss, -40 C, 1.62 V) to 1.71 mA (ff, 85 C, 1.98 V). The crossover lies between 2.3 MHz (ss, 85 C, 1.62 V) and 14.8 MHz (sf, -40 C, 1.98 V).

The ldo bench sweeps the supply itself, so its dropout does not depend on the corner's supply. vdda_v at the corner's supply and 4.5 mA is 1.381 to 1.395 V.

.. list-table:: dropout_mv at 4.5 mA (mV, limit 200)
   :header-rows: 1

   * - Process
     - -40 C
     - 85 C
   * - tt
     - 91.5
     - 71.2
   * - ss
     - 113.4
     - 75.0
   * - ff
     - 153.6
     - 121.3
   * - sf
     - 163.8
     - 99.3
   * - fs
     - 52.2
     - 56.2

The next table was measured in one-off decks that are not kept in the project, before the ldo_stb deck took the amplifier as its load and before Rzero was added, so it cannot be rerun from the project as it stands. Rzero carries no DC current, so only the start-up figures can have moved. Start-up is timed from the ldo_en edge, which rises in 1 ns through 1 kohm, to the last exit of vdda from 1 % of its final value, with 5 pF and a resistor that draws the load current at 1.4 V on vdda. The power-down current is I(vdd) with ldo_en low and vdda held by a source. The start-up of the whole macro, with the LDO loaded by the core, is measured by the wake bench.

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

With that load (a current sink, 5 pF and 0.5 mS) at the slow corner and before Rzero, a load step of 0.1 mA from 0.3 mA with 10 ns edges moved vdda by 59 mV, rebounded by 14 % of that and settled within 0.3 us. A step of 0.3 mA from 4.5 mA moved vdda by 39 mV with no rebound. These steps were run in the one-off decks of that table. The 0.1 mA step was run again with Rzero in a copy of the ldo_stb deck, with the amplifier replaced by the same load, and moves vdda by 45 mV at slow and 42 mV at sf, -40 C and 1.98 V, with a rebound of 1.5 % at both (60 mV and 14 %, 56 mV and 21 % without Rzero). This damping agrees with the margins that the Tian probe gives with the same load, so the loop broken at the probe has no right-half-plane pole.

Start-up is slew-limited. The tail current must pull the pass gate about 1 V down from vdd through the threshold of Mpass, and at the slow corner it slews at 2.5 V/us. More tail current would need more transconductance in the pair than the margin at 0.3 mA allows. A smaller Cgate does not help, because the allowed transconductance, and with it the tail current, falls in proportion.

Compensation levers
-------------------

Before Rzero, ldo_pm fell to 40.0 degrees at sf, -40 C and 1.98 V (37.6 degrees with the first stand-in, whose amplifier had no pole), below the 45 degrees of its row. Each lever below was applied to the generated netlist build/xschem/umbra_ldo.spice alone and run with the stand-in of umbra_trip described under Testbenches. The margins come from ``signoff sim signoff/umbra_crossings.toml ldo_stb --corner sf --at temp=-40 --at vdd=1.98 --schematic --samples 0`` and the same command at fs, 85 C and 1.98 V. psrr_ldo_db comes from the same command at slow (ss, -40 C, 1.62 V), and the active current is idd_mid_ma (1.8 V) of ``signoff sim signoff/umbra_datasheet.toml idd --corner tt --schematic --samples 0``.

.. list-table::
   :header-rows: 1

   * - Lever
     - Change
     - ldo_pm, sf, -40 C, 1.98 V (deg)
     - ldo_pm, fs, 85 C, 1.98 V (deg)
     - psrr_ldo_db, slow (dB)
     - Current at tt (mA)
   * - None
     -
     - 40.0
     - 49.7
     - 22.0
     - 1.60
   * - Larger gate capacitor
     - Cgate 10 pF
     - 48.3
     - 45.1
     - 18.0
     - 1.60
   * - Less bias in the error amplifier
     - Mtail 2 units instead of 6
     - 50.0
     - 46.8
     - 17.3
     - 1.58
   * - Resistive bleeder
     - res_high_po_0p69 L 2.2 from vdda to an nfet_01v8 switch on ldo_en
     - 54.8
     - 59.3
     - 22.3
     - 2.47
   * - Diode-connected bleeder
     - nfet_01v8 W 4 L 1 from vdda to the same switch
     - 55.2
     - 54.5
     - 22.3
     - 1.87
   * - Output pole moved up
     - Cout 2 units, 4.95 pF
     - 45.0
     - 50.8
     - 22.1
     - 1.60
   * - Zero in the divider
     - 1 pF MIM across the upper leg
     - 44.6
     - 64.3
     - 23.2
     - 1.60
   * - Zero at the gate (chosen)
     - Rzero, 3.35 kohm in series with Cgate
     - 67.6
     - 64.9
     - 22.1
     - 1.60

A larger gate capacitor and less bias both lower the crossover. They barely clear 45 degrees at sf and take 4 to 5 dB off the rejection at 1 MHz at slow, where the input-referred rejection of the macro was 47.3 dB against a budget of 45 dB. They also lower the margin where the header regulates, because a lower crossover falls into the phase dip below the load's own zero. Both bleeders add conductance on vdda and are off with ldo_en low, so the sleep current holds. The resistor draws 0.87 mA at tt and takes the active current over its 2.2 mA budget. The diode gives about 2.5 times the conductance per uA of the resistor and costs 0.27 mA at tt, but its 55 degrees leave little for the real regulator. Halving Cout raises the output pole by too little and leaves less charge for the core's current steps. A capacitor across the upper leg of the divider puts its zero and pole only 1.56 times apart (the divider ratio), which gives at most 12.6 degrees of lead and moves the crossover up.

Rzero was chosen, because it costs no current and no rejection at 1 MHz and raises the margin at both kinds of point. Above the zero the pass gate follows vdd through Rzero rather than through Cgate. In a copy of ldo_stb with the ripple analysis run to 300 MHz, the rejection at 11 MHz rises from 1.4 to 7.7 dB at sf, -40 C and 1.98 V, where the old loop peaked, and above 30 MHz it is 3 to 4 dB lower (6.8 instead of 9.9 dB at 36 MHz).

The stand-in will give way to the real regulator, so the chosen design was also run over the 20 points in copies of the ldo_stb deck, not kept in the project, with the stand-in changed. The least margin is given here against the same copy without Rzero.

.. list-table::
   :header-rows: 1

   * - Stand-in of umbra_trip
     - Least ldo_pm with Rzero (deg)
     - Least ldo_pm without Rzero (deg)
   * - Amplifier with a gain of 300 and no pole
     - 61.8 (fs, -40 C, 1.98 V)
     - 37.6 (sf, -40 C, 1.98 V)
   * - Gain of 300, 1 Mohm and 2 pF
     - 59.0 (fs, 85 C, 1.98 V)
     - 38.0 (fs, 85 C, 1.98 V)
   * - Gain of 300, 100 kohm and 2 pF
     - 60.4 (fs, -40 C, 1.98 V)
     - 32.4 (fs, -40 C, 1.98 V)
   * - 10 pF added on vcore, amplifier as under Testbenches
     - 61.5 (sf, -40 C, 1.98 V)
     - 33.2 (sf, -40 C, 1.98 V)

In the same copies with the amplifier replaced by a 4.5 mA sink, the margin is 66 to 93 degrees, and with 0.3 mA, 0.5 mS and 5 pF it is 72 to 78 degrees, at ss, -40 C, 1.62 V, at sf and ff, -40 C, 1.98 V, and at tt, ff and fs, 85 C, 1.98 V. The gain margin with the amplifier as the load is at least 18.6 dB (sf, -40 C, 1.98 V).

The loop needs the amplifier as its load. With only the divider on vdda (ldo_en high and core_en low) the same copies give 15 to 30 degrees at those six points (7 to 24 degrees without Rzero). The sequencer raises ldo_en and core_en together.

With the regulator as built
---------------------------

The tables come from the ldo_stb runs of ``signoff run signoff/umbra_crossings.toml`` in the run of .ci/run on a clean clone of commit 2cabb58, with umbra_trip as built (a 2000 um pfet_01v8 header at L 0.15, compensated at its gate), the cascoded umbra_core extracted with every pfet n-well on vdda, and the other blocks from their schematics. The least margin is 64.8 degrees at ff, 85 C and 1.98 V, where the header regulates and the bench draws 2.11 mA from its supply (load_ma). Where the header is fully on (tt and ss at -40 C, sf) the margin is 86.5 degrees or more. The ldo_stb runs of ``signoff run signoff/umbra_drive.toml`` in the same run give the same margins at its slow and fast points (97.4 and 64.8 degrees) and 85.7 degrees at tt, 27 C and 1.8 V. In that run the psrr row at slow reads 58.0 dB in its worst of 20 draws, and idd_active at tt 2.07 mA. The ldo runs of both configurations repeat the dropout figures of the Results above, because the ldo bench loads vdda with a current sink and not with the core. At tt, 27 C and 1.8 V, which the grid does not hold, the dropout is 75.9 mV.

.. list-table:: pm_deg with umbra_trip (degrees)
   :header-rows: 1

   * - Process
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 100.2
     - 101.6
     - 71.6
     - 69.5
   * - ss
     - 97.4
     - 97.6
     - 78.4
     - 79.5
   * - ff
     - 95.9
     - 96.4
     - 70.8
     - 64.8
   * - sf
     - 90.1
     - 86.5
     - 99.1
     - 100.6
   * - fs
     - 69.8
     - 67.2
     - 72.3
     - 66.3

.. list-table:: psrr_ldo_db with umbra_trip, rejection from vdd to vdda at 1 MHz (dB)
   :header-rows: 1

   * - Process
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 22.4
     - 25.8
     - 18.1
     - 21.8
   * - ss
     - 22.5
     - 25.9
     - 17.8
     - 21.5
   * - ff
     - 21.3
     - 24.1
     - 17.4
     - 21.4
   * - sf
     - 21.9
     - 25.6
     - 19.0
     - 22.8
   * - fs
     - 21.8
     - 25.1
     - 18.3
     - 21.6
