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
