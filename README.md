# umbra_drive

umbra_drive is a SKY130 hard macro that buffers a differential sensor signal into the sampling capacitors of an on-chip SAR ADC. It is a fully differential, inverter-based amplifier with a closed-loop gain of four: two Nauta transconductor stages with cross-coupled neutralization capacitors, res_high_po feedback and a MIM capacitor that sets the dominant pole. The signal nfets of the first stage are cascoded, and the n-wells of every pfet sit on the LDO's rail. A capless LDO makes its 1.4 V rail from the shared 1.8 V supply, a PMOS header under a replica of the inverters lowers the core's own rail until their trip point equals the mid-rail level at every corner, power-down switches clamp both outputs to a mid-rail pin, and a SystemVerilog sequencer wakes it. Its headline figure is input-referred rejection of a 1 MHz ripple on the 1.8 V rail while logic switches on that rail.

```
 vdd 1.8 V ───────┬─────────────────────────────────────────────── umbra_seq, logic on the rail
                  │             ┌─── vdda 1.4 V, pfet n-wells ────────┐
             ┌────┴──────┐      │     ┌────────────┐ vcore ┌──────────┴─────────┐
 vref ───────┤ umbra_ldo ├──────┼─────┤ umbra_trip ├───────┤ umbra_core         ├── outp ──── 1 pF
             └────┬──────┘ sense┘     │ header,    │  vm   │ stage 1 ── stage 2 │
                  │ ldo_en    vmid ───┤ error amp  │<──────┤ replica   Cx1 Cd1  ├── outn ──── 1 pF
                  │                   └────────────┘       └───┬────────────┬───┘
 src ─ 1 kΩ ─ inp ┐   ┌────────────┐  in1p, in1n               │            │ vssa
 src ─ 1 kΩ ─ inn ┴───┤ umbra_rnet ├───────────────────────────┘       ┌────┴──────┐
                      │ Rin, Rf    ├── outp, outn                      │ umbra_pd  ├── vmid
                      └────────────┘                                   │ footer,   │
                                                                       │ clamps    │
 clk, en, rst_n ──> umbra_seq ──> ldo_en, core_en, clamp, ready ───────┴───────────┘
```

## Results

Figures from the netlists at the three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). umbra_core is simulated from its layout, extracted with capacitance only. umbra_trip, umbra_rnet, umbra_pd and umbra_ldo stay schematic and the sequencer is simulated from its routed netlist, so signoff labels every analog row "met on the schematic". The figures are the values that `signoff run signoff/umbra_drive.toml` wrote to its `spec/values.csv`, in the run of `.ci/run` on a clean clone of commit 2cabb58. Rows with draws include the fixed-seed mismatch samples.

| Parameter | Min | Typ | Max | Unit | Limit | Bench |
|---|---|---|---|---|---|---|
| Closed-loop gain, 100 kHz, woken by the sequencer | 3.80 (fast) | 4.00 | 4.12 (slow) | V/V | 3.7 to 4.3, 3.9 to 4.1 at tt | typ |
| Open-loop differential gain, 30 draws a corner | 47.5 (fast) | not given | 55.4 (slow) | dB | at least 40 | ac_ol |
| Loop-gain phase margin | 52.6 (tt) | 52.6 | 61.1 (slow) | deg | at least 45 | stb |
| Common-mode loop gain, peak | 0.191 (slow) | 0.200 | 0.202 (fast) | V/V | at most 1 | stb |
| Closed-loop bandwidth | 13.0 (slow) | 24.6 | 27.1 (fast) | MHz | at least 10 | ac_cl |
| Latch margin, 30 draws a corner | 11.7 (slow) | not given | 52.2 (fast) | uS | above 0 | latch |
| Supply rejection at 1 MHz, 20 draws a corner | 58.0 (slow) | | 105.3 (fast) | dB | at least 40 | psrr |
| Wake from en to ready and 0.5 % | 1.2955 (fast) | 1.2965 | 1.2965 (tt, slow) | us | at most 2 | wake |
| Active current | 1.10 (slow) | 2.07 | 2.44 (fast) | mA | at most 2.5 at tt | wake |
| Power-down current, routed sequencer | 0.21 (slow) | 0.27 | 0.55 (fast) | uA | at most 5 | wake |
| Peak vmid current through the clamps | 0.56 (slow) | 0.66 | 0.94 (fast) | mA | at most 1 | wake |
| LDO dropout at 4.5 mA | 76 (tt) | 76 | 121 (fast) | mV | at most 200 | ldo |
| LDO phase margin, amplifier as load | 64.8 (fast) | 85.7 | 97.4 (slow) | deg | at least 45 | ldo_stb |
| THD, 0.8 Vpp out, 100 kHz (stretch) | -61.2 (tt) | -61.2 | -49.9 (slow), missed | dBc | at most -50 | typ |
| Noise at 1 MHz, input-referred (stretch) | 15.8 (tt) | 15.8 | 17.2 (fast) | nV/rtHz | at most 20 | noise |
| Output common mode less vmid, no input | -0.4 (slow) | 4.8 | 4.8 (tt) | mV | within 15 over the whole range | cm |
| Output common mode less vmid, 100 mV DC input | -12.6 (slow) | 23.2 | 23.2 (tt) | mV | within 15 over the whole range, unmet | wake |
| Closed-loop bandwidth of the fitted model | 13.02 (slow) | 24.68 | 27.18 (fast) | MHz | at least 10 | model |
| Model bandwidth against the transistors | 0.11 (slow) | 0.31 | 0.31 (tt) | % | at most 15 | model |
| Sequencer bench failures, unknown outputs after reset | | 0, 0 | | | 0 | logic |
| Setup and hold slack of the routed sequencer | | 4.38, 0.12 | | ns | at least 0 | flow |
| Violations left by the detailed router | | 0 | | | 0 | flow |
| umbra_core area | | 23107 | | um2 | | layout |

Typ is tt with no mismatch draw. CI runs the open-loop gain and the latch margin at tt with draws only, and no run without a draw was made on this commit, so their typical figures are not given here (the datasheet gives the mean of the tt draws). The supply rejection has no typical figure, because with no draw the two halves cancel the ripple. The active current is bounded at tt only, and the slow and fast figures are those that the wake bench printed in the same run. The output common mode with no input is the figure at 0 V of the datasheet's cm bench (out_cm_zero_mv, from `signoff run -j 2 signoff/umbra_datasheet.toml` in the same run of `.ci/run`), and that with the 100 mV input is that of the wake bench once awake. The model's figures are those of the real-number model fitted in the same run to the extracted core, and the slack is the worst over the slow and fast libraries with a 5 % derate. The power-down current, here and in the long benches below, is that of the wake bench. The kit's cells are simulated from their schematic netlists, which leave out the wiring inside each cell, so these figures understate the power-down current. The peak vmid current is held to the 1 mA that the pin is rated for by a row of the project's own (vmid_clamp_current). The area is that of `signoff run -j 2 signoff/umbra_core.toml` in the same run. The datasheet (doc/datasheet.rst) gives the same figures with their conditions, and the settling, output common mode, supply current and rejection curves that a user of the driver needs.

### Over the whole range

The rows below run over the five process corners (tt, ss, ff, sf and fs, with their resistor and capacitor corners), each at 1.62 and 1.98 V and at -40 and 85 C, with umbra_core extracted (`signoff run -j 4 signoff/umbra_crossings.toml`, in the same run of `.ci/run`). doc/crossings.rst gives every point.

| Row | Worst | Where | Limit | Unit |
|---|---|---|---|---|
| Open-loop differential gain, 10 draws a point | 46.8 | fs, 85 C, 1.62 V | at least 40 | dB |
| Closed-loop gain at 10 kHz | 11.54 to 12.44 (3.78 to 4.19 V/V) | ff, -40 C, 1.98 V to ss, 85 C, 1.98 V | 11.364 to 12.669 (3.7 to 4.3 V/V) | dB |
| Loop-gain phase margin | 49.4 | ff, -40 C, 1.98 V | at least 45 | deg |
| Common-mode loop gain, peak | 0.21 | ff, -40 C, 1.62 V | at most 1 | V/V |
| Closed-loop bandwidth | 13.0 | ss, -40 C, 1.62 V | at least 10 | MHz |
| Latch margin | 17.3 | ss, -40 C, 1.62 V | above 0 | uS |
| LDO dropout at 4.5 mA | 164 | sf, -40 C, 1.62 V | at most 200 | mV |
| LDO phase margin | 64.8 | ff, 85 C, 1.98 V | at least 45 | deg |
| Output common mode less vmid, no input, 30 draws a point | -11.1 to 8.9 | sf, -40 C, 1.62 V | within 15 | mV |
| Output common mode less vmid, 100 mV DC input | 39.3, unmet | sf, -40 C, 1.62 V | at most 15 | mV |
| Trip-point regulator phase margin | 50.0 | fs, 85 C, 1.98 V | at least 45 | deg |
| Replica trip point less vmid, 30 draws a point | -5.7 | tt, 85 C, 1.62 V | within 10 | mV |
| Header and footer drop, ss and -40 C | 2.3 | ss, -40 C, 1.62 V | at most 5 | mV |
| Trip-point regulator current | 30.2 | ff, 85 C, 1.98 V | at most 50 | uA |
| Enable to vm settled | 770 | ss, 85 C, 1.62 V | at most 800, the clamped wait | ns |
| THD, 0.8 Vpp out, 100 kHz (stretch) | -45.9, missed | fs, 85 C, 1.62 V | at most -50 | dBc |
| Noise at 1 MHz, input-referred (stretch) | 18.4 | ss, 85 C, 1.62 V | at most 20 | nV/rtHz |

The THD row runs the thd bench, the analog part awake from its operating point with a 0.8 Vpp sine, and misses at 3 of its 20 points (fs at 85 C at both supplies, and ss at -40 C and 1.62 V). The noise row is met at every point.

The long benches (wake, typ and psrr) ran at fs and sf alone, at 1.62 V and at -40 and 85 C, with no mismatch draw (`make long-crossings LONG_BENCHES="wake typ psrr" LONG_VDDS=1.62`, at commit ff02758, whose circuits and benches are those of commit 2cabb58). They gave a wake of 1.2965 us at every point, a power-down current of at most 0.28 uA, a peak vmid current of at most 0.87 mA (sf, -40 C), a closed-loop gain from 3.96 (fs, -40 C) and a THD of -45.9 dBc at fs and 85 C, as the grid's thd bench does. The upper end of the supply was not run. At the fs and sf points of the grid it moves the thd bench's figure by at most 0.25 dB. doc/crossings.rst gives every point.

![umbra_core layout](doc/umbra_core_layout.png)

## Status

| View | umbra_core | umbra_trip | umbra_rnet | umbra_pd | umbra_ldo | umbra_seq |
|---|---|---|---|---|---|---|
| Schematic | xschem, generated by script | xschem | xschem | xschem | xschem | SystemVerilog, synthesised to sky130_fd_sc_hd |
| Schematic simulation | met at three corners and over the whole range, but for the output common mode with the 100 mV input | met over the whole range | met | met | met over the whole range | met (logic bench around the model, reset test) |
| Layout | Magic, generated by script and redrawn for the cascoded stage 1, 252.9 by 91.4 um, with the trip-point replica and the cascode bias column among its inverters | stays schematic | stays schematic | stays schematic | stays schematic | placed and routed alone by the OpenROAD flow, not joined to the core |
| Extracted simulation | every amplifier row met, C only, but for the output common mode with the 100 mV input | | | | | routed netlist with the wiring capacitance of each net between the cells (wake, typ) |
| LVS | match, 43 devices and 10 ports (netgen) | | | | | not run |
| DRC | no errors (KLayout deck and Magic), antenna and density rules not run | | | | | the detailed router's own check only |

In the run of `.ci/run` on a clean clone of commit 2cabb58, `signoff run` ended SIGNOFF PASS on signoff/umbra_core.toml, signoff/umbra_drive.toml and signoff/umbra_datasheet.toml, and SIGNOFF OPEN on signoff/umbra_crossings.toml, whose only failing item is the output common mode with the 100 mV input (out_cm_signal, 39.3 mV at sf, -40 C and 1.62 V against 15 mV). Four sizings, recorded in doc/attempts, did not meet it, so it stands in `signoff/pending` as out of reach. The list also holds the stretch THD misses, which fail no sign-off item: -45.9 dBc at fs, 85 C and 1.62 V over the grid, and -49.94 dBc at slow in the typ bench, both against -50 dBc.

A whole run of `.ci/run` on 8 cores took 39 minutes 39 s on commit 2cabb58, against the 30 minutes that CI aims at. About 34 minutes of it went to signoff/umbra_drive.toml, whose wake runs took 25.7 to 27.1 minutes each, against 14 to 15.5 minutes for the uncascoded core (doc/design_notes.rst).

## Commands

| Command | Does |
|---|---|
| `make typ` | the main job: builds the netlists and runs the whole macro at typical, woken by its sequencer, with a 100 kHz sine |
| `make test` | the tests: the project's own tests, then `signoff run` on signoff/umbra_core.toml, signoff/umbra_drive.toml, signoff/umbra_crossings.toml and signoff/umbra_datasheet.toml |

`make corners` runs every bench at every corner, `make mc` the mismatch draws and `make wake` the wake bench. `make layout` draws the core in Magic, `make lvs` and `make pex` run signoff's checks of it, and `make layout-png` redraws its picture. `make crossings` runs the short benches over the whole range of process, supply and temperature and writes doc/crossings.rst, `make long-crossings` adds the wake, typ, psrr and noise benches at the skewed corners to that page, and `make cx-sweep` sweeps the neutralization capacitors on the extracted core and writes doc/cx_sweep.rst. `make model` fits the real-number model at the three corners and renews its committed typical parameters (doc/umbra_drive_model.rst). `make flow` takes the sequencer through the stock OpenROAD flow, and `make seq` writes the routed sequencer with its wiring capacitance for the benches (doc/umbra_seq.rst). `make datasheet DRIVE_RUN='...'` runs the datasheet's own benches (signoff/umbra_datasheet.toml) and writes its tables and plots, taking the characteristics and the wake curve from the whole sign-off run in build/signoff/umbra_drive that DRIVE_RUN names, and `make plots` redraws the plots alone, installing gnuplot-nox when it is missing.

The project needs the sign-off command `signoff`, which judges the benches, the lock and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The other tools are ngspice, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD, Icarus Verilog and Tcl, with the sky130A PDK under `$PDK_ROOT` and the OpenROAD flow under `$FLOW_HOME`.

## Layout of the project

| Folder | Holds |
|---|---|
| `xschem/` | the leaf cells umbra_core, umbra_trip, umbra_rnet, umbra_pd and umbra_ldo |
| `spice/umbra_drive.spice` | the hand-written top level above the leaves |
| `rtl/` | the sequencer umbra_seq |
| `model/` | the real-number model umbra_drive_model and its committed typical parameters |
| `flow/` | the OpenROAD flow's configuration and constraints for the sequencer |
| `benches/` | the ngspice decks, one a figure group |
| `signoff/` | the sign-off configurations of the macro, the drawn core, the crossings and the datasheet's benches, the locked limits and the pending list |
| `scripts/` | the core's device table with its schematic and layout generators, the layout picture, the sequencer's synthesis and routed netlist, the model's fit and bench, the logic bench, the flow's figures, the kit table, the sweep and crossing tables and the datasheet's tables and plots |
| `tests/` | the sequencer's benches, the known-answer tests of the measurements and of the model's fit, the planted faults |
| `doc/` | the datasheet, the reference manual of each block and of the model, the design review and the design notes |
