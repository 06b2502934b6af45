umbra_rnet
==========

umbra_rnet holds the input and feedback resistors of the amplifier. Every resistor is built from one unit resistor, in series strings and, for a fraction of a unit, in parallel, so the gain is set by a ratio of unit counts and the units match. The unit is a sky130_fd_pr__res_high_po_1p41 of W 1.41 um and L 3.135 um, which gives 1 kohm at tt and 27 C. The substrate terminal of every unit is tied to vss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
   * - srcp, srcn
     - The macro inputs inp and inn, each driven through a source resistance of 1 kohm
   * - in1p, in1n
     - The stage-1 inputs of umbra_core
   * - outp, outn
     - The macro outputs
   * - vss
     - Substrate

Network
-------

Each side has an input resistor Rin of 2 units and a feedback resistor Rf of 12 1/6 units, which is 12 units in series followed by six units in parallel. With the source resistance Rs, the ideal gain is Rf / (Rs + Rin) = 12.17 / 3 = 4.06, which the finite loop gain of the amplifier brings to 4.00 at tt.

The core does not invert from in1p to outp, so Rf runs from outp to in1n and from outn to in1p. The input string from srcp lands on in1p, the node that outn feeds back to, and the one from srcn lands on in1n. outp then follows srcp. Note that swapping the two input strings keeps the feedback negative but inverts the macro, which then shows a gain of -4.

The feedback strings also close the positive common-mode loop through both stages, with a feedback factor of (Rs + Rin) / (Rs + Rin + Rf) = 0.198.

The schematic carries estimated wire loads of 5 fF on in1p and on in1n.

The network is kept low in impedance for noise. Referred to the differential source, its own noise is the square root of 8kT ((Rs + Rin) + (Rs + Rin)\ :sup:`2` / Rf), which is 11.1 nV/√Hz at 27 C. The former network, with Rin of 4 units and Rf of 20.5, gave 14.4 nV/√Hz. The price is load. Each output drives Rf and Rs + Rin in series to the virtual ground, 15.17 kohm against 25.5 kohm before, which takes 0.7 dB of stage-2 gain at tt and 1.0 dB at slow.

Centring the gain
-----------------

A finite loop gain T lowers the closed-loop gain by a factor T / (1 + T). Because T follows the core, the fraction of a unit above the 12 whole units of each Rf is centred at tt as follows, and must be set again whenever the core changes:

1. Build each Rf from the 12 series units alone, with no parallel units.
2. Run ``signoff sim signoff/umbra_drive.toml ac_cl --corner tt --samples 0`` and take G\ :sub:`12` = 10\ :sup:`gain_db / 20`.
3. The missing fraction is f = 12 (4.00 / G\ :sub:`12` - 1) units, close to 12 / T.
4. Add k units in parallel at the in1p and in1n ends of the strings, where 1 / k is the nearest to f of the whole-number reciprocals, and repeat the run to check the gain.

With the uncascoded core, G\ :sub:`12` was 3.925 (gain_db 11.878), so f was 0.229 units, and four units in parallel gave 4.006 (12.055 dB). With the cascoded core and four units, ac_cl read 4.028 (12.105 dB), so G\ :sub:`12` is about 3.946 and f about 0.16 units. Six units in parallel give 4.002 (12.046 dB, ``signoff sim signoff/umbra_crossings.toml ac_cl --corner tt --at temp=27 --at vdd=1.8 --samples 0`` at commit 864d646), so there are six. A core with more loop gain needs a smaller fraction. For a loop gain above about 120 at 10 kHz, f is under 0.1 unit, and leaving the fraction out costs less than 0.8 % of gain. One whole unit more or less in Rf moves the gain by 8 %, and one unit in Rin moves Rs + Rin by a third.

The gain moves over the corners because the 1 kohm source does not track the poly. The unit is 1102 ohm at slow (resistors high, -40 C) and 886 ohm at fast (resistors low, 85 C), so the ideal ratio 12.17 u / (1 + 2 u) (u the unit in kohm) is 4.19 at slow and 3.89 at fast. The source is a third of Rs + Rin here, against a fifth in the former network, whose ratio ran from 4.00 to 4.18, so the spread is wider. Even with an unlimited loop gain, the closed-loop gain at slow therefore lies above 4.1.

Results
-------

The figures below compare the two networks on the uncascoded core, the core of commit 6f44dcd extracted (capacitance only), with the other blocks from their schematics. The network measured here is that of commit 22f72f1, with four units in parallel in each Rf, before the cascoded core and its centring. The present figures are in the datasheet. The former network (Rin 4 units, Rf 20.5) was netlisted from its schematic at commit 6f44dcd in its place, and both ran with the benches of commit 22f72f1. Each bench ran without mismatch, at the three corners of the sign-off with

``signoff sim signoff/umbra_drive.toml BENCH --corner tt,slow,fast --samples 0 -j 2``

and at the skewed corners with

``signoff sim signoff/umbra_crossings.toml BENCH --corner fs --at temp=-40,85 --at vdd=1.62,1.98 --samples 0 -j 2``

and the same with ``--corner sf``, for BENCH in ac_cl, ac_ol, stb and noise. The typ figures come from ``signoff sim signoff/umbra_drive.toml typ --corner tt,slow,fast --samples 0 -j 2``. The gain of ac_cl is gain_db at 10 kHz given in V/V, and that of typ is at 100 kHz through the whole macro woken by its sequencer.

.. list-table:: The three corners of the sign-off, former network and this one
   :header-rows: 1

   * - Figure
     - Unit
     - tt, before
     - tt, now
     - slow, before
     - slow, now
     - fast, before
     - fast, now
   * - Gain, ac_cl
     - V/V
     - 4.028
     - 4.006
     - 4.114
     - 4.141
     - 3.889
     - 3.803
   * - Gain, typ
     - V/V
     - 4.021
     - 3.999
     - 4.095
     - 4.122
     - 3.858
     - 3.775
   * - THD at 0.8 Vpp, typ
     - dBc
     - -57.6
     - -57.8
     - -48.3
     - -48.1
     - -48.0
     - -48.6
   * - ol_gain, no draw
     - dB
     - 49.16
     - 48.47
     - 50.57
     - 49.55
     - 45.05
     - 44.39
   * - Stage-2 gain
     - dB
     - 20.87
     - 20.18
     - 21.31
     - 20.29
     - 19.92
     - 19.26
   * - pm
     - deg
     - 54.3
     - 59.4
     - 59.6
     - 65.0
     - 56.6
     - 61.3
   * - cm_loop
     - V/V
     - 0.191
     - 0.191
     - 0.223
     - 0.220
     - 0.184
     - 0.186
   * - bw
     - MHz
     - 20.45
     - 19.29
     - 11.93
     - 10.72
     - 22.34
     - 21.27
   * - Noise at 1 MHz
     - nV/√Hz
     - 19.84
     - 17.65
     - 19.47
     - 17.55
     - 21.31
     - 19.21

At the skewed corners the former network's figure is in parentheses.

.. list-table:: The skewed corners, this network (former network)
   :header-rows: 1

   * - Point
     - Gain, ac_cl (V/V)
     - ol_gain (dB)
     - pm (deg)
     - cm_loop (V/V)
     - bw (MHz)
     - Noise (nV/√Hz)
   * - fs, -40 C, 1.62 V
     - 3.973 (4.008)
     - 48.06 (48.90)
     - 63.2 (58.3)
     - 0.204 (0.204)
     - 14.62 (15.80)
     - 16.13 (17.95)
   * - fs, -40 C, 1.98 V
     - 3.973 (4.008)
     - 48.06 (48.90)
     - 63.2 (58.3)
     - 0.204 (0.204)
     - 14.63 (15.81)
     - 16.13 (17.95)
   * - fs, 85 C, 1.62 V
     - 3.954 (3.969)
     - 41.82 (42.53)
     - 68.3 (63.9)
     - 0.181 (0.182)
     - 12.70 (13.92)
     - 20.92 (23.20)
   * - fs, 85 C, 1.98 V
     - 3.954 (3.969)
     - 41.82 (42.53)
     - 68.3 (63.9)
     - 0.181 (0.182)
     - 12.71 (13.93)
     - 20.91 (23.19)
   * - sf, -40 C, 1.62 V
     - 3.985 (4.020)
     - 49.55 (50.48)
     - 63.6 (58.6)
     - 0.223 (0.225)
     - 15.20 (16.54)
     - 17.53 (19.21)
   * - sf, -40 C, 1.98 V
     - 3.986 (4.021)
     - 49.59 (50.52)
     - 63.4 (58.3)
     - 0.225 (0.226)
     - 15.37 (16.70)
     - 17.48 (19.16)
   * - sf, 85 C, 1.62 V
     - 4.044 (4.053)
     - 48.98 (49.66)
     - 56.9 (51.4)
     - 0.188 (0.189)
     - 21.01 (22.12)
     - 19.66 (22.07)
   * - sf, 85 C, 1.98 V
     - 4.044 (4.052)
     - 48.96 (49.62)
     - 56.9 (51.5)
     - 0.188 (0.189)
     - 21.15 (22.27)
     - 19.59 (22.01)

The open-loop gain rows judge the worst draw. At fs, 85 C and 1.62 V, the worst of 10 draws is 41.55 dB against 41.68 dB before (``signoff sim signoff/umbra_crossings.toml ac_ol --corner fs --at temp=85 --at vdd=1.62 --samples 10 -j 2``), and at fast the worst of 30 draws is 43.51 dB against 43.81 dB (``signoff sim signoff/umbra_drive.toml ac_ol --corner fast --samples 30 -j 2``). The draws of the core are not the same in the two networks, because the resistors draw mismatch too and the network now has fewer of them.

The network lowers the noise by 1.7 to 2.6 nV/√Hz at every point of these tables and of the grid below. The extra load on the outputs costs 0.7 to 1.0 dB of open-loop gain. The phase margin rises by 4.4 to 5.5 degrees, because the pole at the stage-1 inputs moves up with the lower impedance and the crossover falls a little, and the closed-loop response loses most of its peaking (0.35 dB at slow before, 0.01 dB now). With the lower stage-2 gain this takes the bandwidth at slow from 11.93 to 10.72 MHz against its limit of 10. The gain at fast falls to 3.775 in typ against the row's 3.7, because of the wider spread over the resistor corners.

Noise over the grid
-------------------

The stretch row noise of signoff/umbra_crossings.toml sets at most 20 nV/√Hz at every point of the grid. ``signoff sim signoff/umbra_crossings.toml noise --samples 0 -j 2`` gave the figures below, with those of the former network in parentheses from the same command. The row is missed at 85 C at fs and at ss, by 0.9 nV/√Hz at worst (fs, 85 C, 1.62 V). The network alone does not close it there, where the amplifier's own part of the noise is largest.

.. list-table:: Noise at 1 MHz (nV/√Hz), this network (former network)
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 15.48 (17.37)
     - 15.42 (17.32)
     - 19.83 (22.22)
     - 19.82 (22.22)
   * - ss
     - 17.55 (19.47)
     - 17.49 (19.41)
     - 20.59 (23.22)
     - 20.59 (23.21)
   * - ff
     - 14.43 (16.15)
     - 14.43 (16.15)
     - 19.22 (21.31)
     - 19.21 (21.31)
   * - sf
     - 17.53 (19.21)
     - 17.48 (19.16)
     - 19.66 (22.07)
     - 19.59 (22.01)
   * - fs
     - 16.13 (17.95)
     - 16.13 (17.95)
     - 20.92 (23.20)
     - 20.91 (23.19)

Area
----

The network holds 36 units, 16 fewer than the former network, with a resistor body area of 159 um\ :sup:`2` before dummies, guard rings and routing.
