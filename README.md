# umbra_drive

umbra_drive is a SKY130 hard macro that buffers a differential sensor signal into the sampling capacitors of an on-chip SAR ADC. It is a fully differential, inverter-based amplifier with a closed-loop gain of four: two Nauta transconductor stages with cross-coupled neutralization capacitors, res_high_po feedback and a MIM capacitor that sets the dominant pole. A capless LDO makes its 1.4 V rail from the shared 1.8 V supply, a PMOS header under a replica of the inverters lowers the core's own rail until their trip point equals the mid-rail level at every corner, power-down switches clamp both outputs to a mid-rail pin, and a SystemVerilog sequencer wakes it. Its headline figure is input-referred rejection of a 1 MHz ripple on the 1.8 V rail while logic switches on that rail.

```
 vdd 1.8 V ───────┬─────────────────────────────────────────────── umbra_seq, logic on the rail
                  │
             ┌────┴──────┐ vdda 1.4 V ┌────────────┐ vcore ┌────────────────────┐
 vref ───────┤ umbra_ldo ├──────┬─────┤ umbra_trip ├───────┤ umbra_core         ├── outp ──── 1 pF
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

Figures from the netlists at the three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). umbra_core is simulated from its layout, extracted with capacitance only. umbra_trip, umbra_rnet, umbra_pd and umbra_ldo stay schematic and the sequencer is simulated from its routed netlist, so signoff labels every analog row "met on the schematic". The figures are the values that `signoff run signoff/umbra_drive.toml` wrote to its `spec/values.csv`, in the run of `.ci/run` on a clean clone of commit 91abca4 (22 minutes 56 s on 8 cores). Rows with draws include the fixed-seed mismatch samples.

| Parameter | Min | Typ | Max | Unit | Limit | Bench |
|---|---|---|---|---|---|---|
| Closed-loop gain, 100 kHz, woken by the sequencer | 3.86 (fast) | 4.02 | 4.10 (slow) | V/V | 3.7 to 4.3, 3.9 to 4.1 at tt | typ |
| Open-loop differential gain, 30 draws a corner | 43.8 (fast) | 49.2 | 56.2 (slow) | dB | at least 40 | ac_ol |
| Loop-gain phase margin | 54.3 (tt) | 54.3 | 59.6 (slow) | deg | at least 45 | stb |
| Common-mode loop gain, peak | 0.18 (fast) | 0.19 | 0.22 (slow) | V/V | at most 1 | stb |
| Closed-loop bandwidth | 11.9 (slow) | 20.5 | 22.3 (fast) | MHz | at least 10 | ac_cl |
| Latch margin, 30 draws a corner | 8.6 (slow) | 32.3 | 55.3 (fast) | uS | above 0 | latch |
| Supply rejection at 1 MHz, 20 draws a corner | 52.9 (slow) | | 117.0 (fast) | dB | at least 40 | psrr |
| Wake from en to ready and 0.5 % | 1.2955 (fast) | 1.2965 | 1.2965 (slow) | us | at most 2 | wake |
| Active current | 0.96 (slow) | 1.69 | 2.02 (fast) | mA | at most 2.5 at tt | wake |
| Power-down current, routed sequencer | 0.21 (slow) | 0.27 | 0.55 (fast) | uA | at most 5 | wake |
| Peak vmid current through the clamps | 0.53 (slow) | 0.56 | 0.81 (fast) | mA | at most 1 | wake |
| LDO dropout at 4.5 mA | 76 (tt) | 76 | 121 (fast) | mV | at most 200 | ldo |
| LDO phase margin, amplifier as load | 67.5 (fast) | 75.6 | 95.6 (slow) | deg | at least 45 | ldo_stb |
| THD, 0.8 Vpp out, 100 kHz (stretch) | -57.6 (tt) | -57.6 | -48.0 (fast), missed | dBc | at most -50 | typ |
| Noise at 1 MHz, input-referred (stretch) | 19.5 (slow) | 19.8 | 21.3 (fast), missed | nV/rtHz | at most 20 | noise |
| Output common mode less vmid, no input | -1.4 (slow) | -1.2 | 2.8 (fast) | mV | within 15 over the whole range | ac_ol |
| Output common mode less vmid, 100 mV DC input | -3.5 (slow) | 22.7 | 22.7 (tt) | mV | within 15 over the whole range, unmet | wake |
| Closed-loop bandwidth of the fitted model | 11.95 (slow) | 20.51 | 22.39 (fast) | MHz | at least 10 | model |
| Model bandwidth against the transistors | 0.12 (slow) | 0.28 | 0.28 (tt) | % | at most 15 | model |
| Sequencer bench failures, unknown outputs after reset | | 0, 0 | | | 0 | logic |
| Setup and hold slack of the routed sequencer | | 4.38, 0.12 | | ns | at least 0 | flow |
| Violations left by the detailed router | | 0 | | | 0 | flow |
| umbra_core area | | 14989 | | um2 | | layout |

Typ is tt with no mismatch draw, and the typical open-loop gain, latch margin and output common mode with no input are those of `signoff sim signoff/umbra_drive.toml ac_ol latch --samples 0` on the same commit. The supply rejection has no typical figure, because with no draw the two halves cancel the ripple. The active current is bounded at tt only, and the slow and fast figures are those that the wake bench printed in the same run. The output common mode with the 100 mV input is that of the wake bench once awake. The model's figures are those of the real-number model fitted in the same run to the extracted core, and the slack is the worst over the slow and fast libraries with a 5 % derate. The peak vmid current is held to the 1 mA that the pin is rated for by a row of the project's own (vmid_clamp_current). The datasheet (doc/datasheet.rst) gives the same figures with their conditions, and the settling, output common mode, supply current and rejection curves that a user of the driver needs.

### Over the whole range

The rows below run over the five process corners (tt, ss, ff, sf and fs, with their resistor and capacitor corners), each at 1.62 and 1.98 V and at -40 and 85 C, with umbra_core extracted (`signoff run signoff/umbra_crossings.toml`, in the same run of `.ci/run`). doc/crossings.rst gives every point.

| Row | Worst | Where | Limit | Unit |
|---|---|---|---|---|
| Open-loop differential gain, 10 draws a point | 41.7 | fs, 85 C, 1.62 V | at least 40 | dB |
| Closed-loop gain at 10 kHz | 3.89 to 4.14 | ff at 85 C to ss at 85 C | 3.7 to 4.3 | V/V |
| Loop-gain phase margin | 51.4 | sf, 85 C, 1.62 V | at least 45 | deg |
| Common-mode loop gain, peak | 0.23 | sf, -40 C, 1.98 V | at most 1 | V/V |
| Closed-loop bandwidth | 11.9 | ss, -40 C, 1.62 V | at least 10 | MHz |
| Latch margin | 17.6 | ss, -40 C, 1.62 V | above 0 | uS |
| LDO dropout at 4.5 mA | 164 | sf, -40 C, 1.98 V | at most 200 | mV |
| LDO phase margin | 67.5 | ff, 85 C, 1.98 V | at least 45 | deg |
| Output common mode less vmid, no input, 30 draws a point | -13.1 to 11.8 | fs, -40 C, 1.62 V | within 15 | mV |
| Output common mode less vmid, 100 mV DC input | 38.2, unmet | sf, 85 C, 1.98 V | at most 15 | mV |
| Trip-point regulator phase margin | 53.7 | ff, 85 C, 1.98 V | at least 45 | deg |
| Replica trip point less vmid, 30 draws a point | 7.5 | tt, 85 C, 1.98 V | within 10 | mV |
| Header and footer drop, ss and -40 C | 1.9 | ss, -40 C, 1.62 V | at most 5 | mV |
| Trip-point regulator current | 31.4 | ff, 85 C, 1.98 V | at most 50 | uA |
| Enable to vm settled | 709 | ss, 85 C, 1.62 V | at most 800, the clamped wait | ns |

The long benches ran at fs and sf alone, at both ends of supply and temperature, with no mismatch draw (`make long-crossings`, at commit 3b046dc): wake at most 1.296 us, power-down current at most 0.42 uA, closed-loop gain from 3.88 (fs, 85 C) and, for the stretch rows, THD up to -39.4 dBc and noise up to 23.2 nV/rtHz, both at fs and 85 C, where vcore sits at 1.10 V.

![umbra_core layout](doc/umbra_core_layout.png)

## Status

| View | umbra_core | umbra_trip | umbra_rnet | umbra_pd | umbra_ldo | umbra_seq |
|---|---|---|---|---|---|---|
| Schematic | xschem, generated by script | xschem | xschem | xschem | xschem | SystemVerilog, synthesised to sky130_fd_sc_hd |
| Schematic simulation | met at three corners and over the whole range, but for the output common mode with the 100 mV input | met over the whole range | met | met | met over the whole range | met (logic bench around the model, reset test) |
| Layout | Magic, generated by script, with the trip-point replica among its inverters | stays schematic | stays schematic | stays schematic | stays schematic | placed and routed alone by the OpenROAD flow, not joined to the core |
| Extracted simulation | every amplifier row met, C only, but for the output common mode with the 100 mV input | | | | | routed netlist with the wiring capacitance of each net (wake, typ) |
| LVS | match (netgen) | | | | | not run |
| DRC | no errors (KLayout deck and Magic) | | | | | the detailed router's own check only |

In that run `signoff run` ended SIGNOFF PASS on signoff/umbra_core.toml, signoff/umbra_drive.toml and signoff/umbra_datasheet.toml, and SIGNOFF OPEN on signoff/umbra_crossings.toml, whose only failing item is the output common mode with the 100 mV input (out_cm_signal, 38.2 mV at sf, 85 C and 1.98 V against 15 mV). Three sizings, recorded in doc/attempts, did not meet it, so it stands in `signoff/pending` as out of reach. The list also holds the stretch noise figure at fast (21.3 nV/rtHz against 20), which no sign-off row fails.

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
