umbra_drive_model
=================

umbra_drive_model (``model/umbra_drive_model.sv``) is a real-number SystemVerilog model of umbra_analog, the analog part of the macro, with the sequencer's three enables as logic inputs. It is a closed-loop differential transfer with two poles and a zero, a rail transfer from vdd through the LDO, and the wake and power-down of the rail and the clamps. Every value comes from a parameter file that the fit writes at each corner from block simulations of the transistors. The model updates every 1 ns in one loop and runs in Icarus Verilog (``iverilog -g2012``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vdd
     - input real
     - Supply pin, in volts. Its deviation from the fitted supply drives the rail transfer.
   * - vref
     - input real
     - LDO reference. The regulated rail scales with it.
   * - vmid
     - input real
     - Clamp level and the output common mode
   * - inp, inn
     - input real
     - Open-circuit voltages of the two signal sources, each behind the 1 kohm of the application, as in every bench
   * - ldo_en, core_en, clamp
     - input logic
     - The sequencer's outputs
   * - outp, outn
     - output real
     - Outputs, loaded by the 1 pF of the ADC as in the benches that the fit reads
   * - vdda
     - output real
     - The core's rail

Parameter PARAMS names the parameter file, and STEP_NS sets the time step (1 ns). A missing file, a line that is not a name and one number, an unknown or repeated name, a missing parameter or a value out of range stops the simulation with ``$fatal``.

Equations
---------

With the clamps open and core_en high, the differential output follows

.. math::

   v_d = G \frac{1 + s/\omega_z}{1 + 2 \zeta s/\omega_n + s^2/\omega_n^2} \, h \, (v_{inp} - v_{inn}) + k_{dm} \, \Delta v_{dda}

and each output is

.. math::

   v_{outp,outn} = v_{mid} + V_{cm} + k_{cm} \, \Delta v_{dda} \pm v_d / 2

where h is the rail's progress from its sleeping level to its regulated level, clipped to 0 to 1, so that clamps opened on a rail that has not started give no output. A negative zero frequency is a right-half-plane zero. The transfer is discretised by the bilinear transform at the 1 ns step, which moves a 20 MHz pole by 0.13 %.

While ldo_en is high, the ripple on the rail is

.. math::

   \Delta v_{dda} = L \frac{(1 + s/\omega_{zL})(1 + s/\omega_{zL2})}{1 + 2 \zeta_L s/\omega_{nL} + s^2/\omega_{nL}^2} (v_{dd} - V_{dd,fit})

and it is zero otherwise. It is discretised in the same way.

The rail level itself is held for the LDO's delay after ldo_en rises and then rises with one time constant to vdda_active times vref over the fitted vref. When ldo_en falls with core_en still high, the rail drains through the core towards its sleeping level with the drain time constant. With both low it holds, because in the circuit its charge can then leave only through the clamps into vmid, which the sequencer avoids and the model leaves out.

While clamp is high or core_en is low, both outputs are exactly vmid and the state of the closed-loop transfer is cleared, so settling after the clamps open runs through the same poles and zero from rest.

Parameters
----------

The values are those of the committed typical set, ``model/umbra_drive_model.tt.params``, fitted with umbra_core on its schematic.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Fitted from
     - tt
   * - vdd_nominal, vref_nominal
     - supply and reference of the fit
     - the corner
     - 1.8 V, 0.9 V
   * - vdda_active
     - regulated rail
     - wake run, mean over the 200 ns before sleep
     - 1.392 V
   * - vdda_sleep
     - sleeping rail
     - wake run, mean over the last 100 ns, after the drain
     - 0.694 V
   * - ldo_delay_ns, ldo_tau_ns
     - rail start after ldo_en
     - wake run, 10 % and 90 % crossings of the rail's rise
     - 224 ns, 64.6 ns
   * - drain_tau_ns
     - rail drain with the footer on
     - wake run, 63 % of the fall after ldo_en falls
     - 12.8 ns
   * - gain, pole_hz, damping, zero_hz
     - G, fn, zeta, fz of the closed loop
     - closed-loop AC, 10 kHz to the transistors' bandwidth
     - 4.045, 19.69 MHz, 0.500, -105.5 MHz
   * - ldo_gain, ldo_pole_hz, ldo_damping, ldo_zero_hz, ldo_zero2_hz
     - L, fnL, zetaL, fzL, fzL2 of the LDO
     - supply-ripple AC, vdda over vdd, 10 kHz to 3 MHz
     - 0.00943, 2.005 MHz, 0.874, 122.8 kHz, 1.325 MHz
   * - rail_cm_gain
     - kcm, output common mode over the rail ripple
     - supply-ripple AC at 1 MHz, nominal
     - -0.0118
   * - rail_dm_gain
     - kdm, differential output over the rail ripple
     - supply-ripple AC at 1 MHz, one mismatch draw
     - 0.00798
   * - out_cm_offset
     - Vcm, output common mode less vmid
     - operating point, no input
     - 4.7 mV

The complex gains at 1 MHz enter as real numbers, their magnitude with the sign of their real part.

Fit
---

The model bench (``scripts/model_bench.tcl``, a command bench of ``signoff/umbra_drive.toml``) lists umbra_core, umbra_rnet, umbra_pd, umbra_ldo and the kit's tie cell in its ``cell`` key, so that signoff gives it the netlist and the header of the corner, the core extracted unless ``--schematic`` is given. It writes three ngspice decks into the run folder and runs them on one core:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Analyses
   * - model_ac
     - the circuit of the ac_cl bench, enables held by the kit's tie cells
     - operating point, closed-loop AC from 1 kHz to 1 GHz (50 points a decade, bandwidth measured as ac_cl measures it), then 1 V AC on the bench supply from 10 kHz to 10 MHz
   * - model_draw
     - the same, with the mismatch models switched on at the header's seed
     - closed-loop AC and supply AC from 100 kHz to 10 MHz
   * - model_wake
     - umbra_analog, 100 mV differential through 1 kohm per side, the enables stepped by PWL with 0.3 ns edges
     - transient of 2 us: ldo_en and core_en at 0.2 us, clamps released CLAMP_CYCLES periods later (read from the RTL), ldo_en and clamp back 0.9 us after that, core_en one period later

The wake deck replaces the sequencer by its outputs at the sequencer's own timing, so it runs without the flops of the kit cells and the 10 MHz clock that make the wake bench slow. One run of the model bench takes about 15 s of one core at each corner on the extracted core.

The responses are fitted by 40 Sanathanan-Koerner sweeps of Levy's linear least squares (``scripts/model_fit.tcl``), a fixed count. The closed loop needs its zero. With two poles alone the fitted bandwidth came out 5 to 9 % low, because the higher poles of the two stages add phase near the bandwidth, and a right-half-plane zero near 100 MHz carries that phase.

The LDO's transfer from vdd to vdda is fitted from 10 kHz to 3 MHz, around the 1 MHz ripple. It rises from a zero between 100 and 160 kHz, where the LDO's loop gain starts to fall, towards about 0.2 V/V, and its poles lie near or above the top of the window, in a different pattern at each corner. The fit therefore takes the order from the data. It fits one zero and one pole, then one zero and a pole pair, then two zeros and a pair, and keeps the first fit whose poles are stable, whose zeros are real and which follows every point within 2 % (0.17 dB). The parameter file always holds two zeros and a pair:

* When one pole is enough, the pair is written as a double pole at that frequency (ldo_damping 1) and the second zero is placed on it, so that the two cancel exactly.
* When one zero is enough, the second zero is placed 1000 times above the top of the window (3 GHz), where it moves the transfer by 0.1 % at 3 MHz.

fit_ldo_zeros and fit_ldo_poles give the order kept, and fit_ldo_error_pct is the worst error of the transfer as written, with these placements. When no order follows the data within 2 %, the bench fails and names the error or the fault of each order it tried.

The run under Results kept these orders:

.. list-table::
   :header-rows: 1

   * - Corner
     - Order kept
     - L
     - Zeros
     - Poles
     - Worst error (%)
   * - tt
     - two zeros, pair
     - 0.00943
     - 122.8 kHz, 1.325 MHz
     - 2.005 MHz, damping 0.874
     - 0.99
   * - slow
     - one zero, one pole
     - 0.01236
     - 160.1 kHz
     - 3.166 MHz
     - 0.34
   * - fast
     - one zero, pair
     - 0.01002
     - 119.3 kHz
     - 8.777 MHz, damping 0.569
     - 0.84

At tt one zero cannot follow the data, because a second zero near 1.3 MHz lies inside the window (a pair with one zero misses by 14.6 %, one pole with one zero by 14.0 %). At slow the pair fit puts a pole in the right half-plane, because a second pole and a second zero lie close together near 10 MHz and cancel inside the window.

Rail transfer
-------------

At the nominal draw the two halves cancel a ripple on vdda almost exactly (the extracted core converts 1.7e-4 of it at 1 MHz and tt, from the asymmetry of its wiring), so the differential rejection of the nominal circuit says nothing about the product. The model's rail transfer therefore stands for two things. The LDO's transfer from the vdd pin to vdda and the common-mode gain come from the nominal circuit. The conversion of a vdda ripple into a differential output comes from one fixed-seed mismatch sample, the header's seed, in the model_draw deck. The model's supply rejection is that of this one sample. It is not the worst of the psrr row's 20 draws, and no row judges it.

Checking the model
------------------

The model bench then runs ``benches/model.sv`` in Icarus on the parameters just written. It wakes the model at the timing of the wake deck with 100 mV across the sources and reads the last exit from the 0.5 % band after the clamps open. It then measures the closed-loop bandwidth as ac_cl does on the transistors, against the gain at 10 kHz. Sine bursts of 10 mV settle for 1 us, and the output and the input are correlated with the stimulus over whole periods of at least 2 us. The -3 dB point is bracketed on a coarse list of 14 frequencies from 1 to 160 MHz and then bisected 12 times. Last, 10 mV at 1 MHz on vdd with quiet inputs gives the model's rejection, referred to the input by its gain at 1 MHz.

It prints ``bw_mhz`` (the model's bandwidth) and ``bw_error_pct`` (its distance from the transistors' bandwidth of the model_ac run, in percent), which the rows model_bw and model_bw_error judge at tt, slow and fast. The transistor figures are printed as ``transistor_*`` after a line that names the core's view, the fitted parameters as ``fit_*`` and the model's other figures as ``model_*``. The bench exits non-zero when a simulation or the fit fails.

Results
-------

The figures come from ``signoff sim signoff/umbra_drive.toml model --schematic --corner tt,slow,fast -j 2``, with umbra_core and every other block on its schematic, while the core's layout is redrawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Bandwidth, transistors (MHz)
     - 25.29
     - 13.70
     - 27.71
   * - Bandwidth, model (MHz)
     - 25.39
     - 13.71
     - 27.80
   * - Bandwidth error (%)
     - 0.39
     - 0.10
     - 0.34
   * - Worst closed-loop fit error up to the bandwidth (%)
     - 2.5
     - 0.4
     - 2.7
   * - Worst rail fit error, 10 kHz to 3 MHz (%)
     - 0.99
     - 0.34
     - 0.84
   * - Final value with 100 mV, transistors and model (V)
     - 0.4042, 0.4045
     - 0.4117, 0.4132
     - 0.3904, 0.3922
   * - Settling into 0.5 % after the clamps open, transistors and model (ns)
     - 61, 76
     - 208, 122
     - 37, 68
   * - Rejection at 1 MHz of the mismatch sample, transistors and model (dB)
     - 75.8, 75.6
     - 61.7, 61.6
     - 95.5, 95.4

At tt and fast the model settles 15 and 31 ns later than the transistors, because in the circuit the signal already stands at the stage-1 inputs while the outputs are clamped, whereas the model starts its transfer from rest and its right-half-plane zero first moves the output the wrong way. At slow the transistors settle 86 ns later. There the opening of the clamps pulls vdda down by 48 mV, and the output overshoots and follows the rail's recovery over about 200 ns (wake.txt of the slow run), which the model leaves out. Both settle within the three settling periods (300 ns) that the sequencer waits before ready. The final values differ by 0.1 to 0.5 %, because the model's gain is the small-signal gain at 10 kHz.

The model leaves out the amplifier's distortion and noise, the input common mode, the dip of the rail when the clamps open, and the shift of the output common mode with the signal.

Typical set and the logic bench
-------------------------------

Each run of the model bench also writes ``build/model/CORNER/umbra_drive_model.params``. ``make model`` runs the model bench at the three corners and copies the tt set to ``model/umbra_drive_model.tt.params``, the committed typical set. The fit is deterministic, so the copy changes only when the circuit does, and it must then be committed with it. The present set comes from the run under Results and was copied by hand from ``build/model/tt/umbra_drive_model.params``, because the layout step of ``make all`` fails while the core's layout is redrawn. Its first line names the view of the core that it was fitted to.

The logic bench (``scripts/logic_bench.tcl``, bench logic, no corners) runs the RTL sequencer ``rtl/umbra_seq.sv`` with the kit's clock gate against the model at the committed typical set in ``tests/umbra_seq_model_tb.sv``. It reads the committed set, not one that the model bench writes in the same run, because signoff gives no order between benches. The testbench applies reset, a wake with 4 us awake and a sleep, en falling while clamped, on the last clamped edge and while settling, en raised ten times for 250 ns, shorter than the 800 ns clamped wait, and a second whole wake. It checks on every clock that the outputs form one of the five phases, that the outputs sit at vmid while clamped, that the clamps open only on a rail within 1 % of its level, and that on the way to sleep ldo_en falls with clamp rising and ready falling while core_en falls one period later on a rail drained to within 5 % of its swing. For each whole wake ready must rise between 12 and 14 clock periods after en, while the output lies inside 0.5 % of its mean over the last 0.5 us before en falls, and must stay there until en falls. Aborted wakes must leave ready low. The bench also runs the Icarus reset test (``tests/umbra_seq_reset_tb.sv``) on the RTL and on the synthesised netlist and prints ``failures`` (every failed check but the unknown outputs) and ``reset_unknowns`` (the outputs found unknown after reset), which the rows logic_bench and reset_test judge.

The planted fault supply_off_with_clamp, which lowers core_en together with ldo_en, fails 51 checks of the logic bench on a patched copy (``tclsh scripts/logic_bench.tcl`` there). At each of the 15 drains core_en falls with ldo_en and the footer opens on a rail still at 1.393 V, and the rail is left charged through every sleep.

Tests
-----

``tests/run_fit_tests.tcl`` runs from ``make test``. It fits synthetic responses with known answers: a complex pair with a right-half-plane zero, two real poles given in both orders and with the points in both orders, and the LDO's shape, each within 0.01 to 1 %. The rail fit must keep the right order and its values on one zero and one pole (0.01 %), on the slow corner's shape of one zero and one pole with a nearly cancelling pair above the window, where the pair fit must fail (3 %), on one zero and a pair (0.1 %, the far zero at 3 GHz), on two zeros and a pair with the points in both orders (0.1 %) and on a right-half-plane second zero. It must fail on two sharp resonances, on a transfer of the opposite sign, on a zero response and on one whose real part flips sign at every point. It fits a whole synthetic run folder with known rail delay, time constants, settling and a rail of two zeros and a pair, and fails it on a rail with two sharp resonances. It fails the fit on each missing or garbled output file, on a failed or repeated measure in the log, on a wake run cut short and on an extra column. It runs the bench on a broken netlist and without its header, which must exit non-zero. It runs the model in Icarus on a known transfer (bandwidth of a pair at damping 0.707 within 0.5 %, gain, final value and rejection) and fails it on a missing parameter file and on a garbled number, a missing, an unknown and a repeated parameter, and on a file without ldo_zero2_hz. The known transfer's rail has its second zero at 1.33 MHz, which moves the rejection at 1 MHz by 1.9 dB against the 0.1 dB that the test allows.

The planted fault cd1_whole_in_each_half draws each half of Cd1 at the whole 9.2 pF. On a patched copy the transistors' bandwidth at slow falls to 4.99 MHz and the model's to 4.99 MHz, so model_bw fails (``signoff sim signoff/umbra_drive.toml model --corner slow`` in that copy).
