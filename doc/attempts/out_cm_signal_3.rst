out_cm_signal, attempt 3
========================

Sizes: the present device table. Each stage's diode and cross loads keep the nfet-to-pfet ratio of the stage's signal inverter, the stage-2 nfets sit in stage 1's model bins, stage 2 is 1.15 times wider and every pfet 1.21 times wider than in attempt 1. umbra_trip is the drawn regulator.

Run: ``signoff sim signoff/umbra_crossings.toml cm --schematic --samples 0`` over the 20 points, and the rows out_cm_quiet and out_cm_signal of ``signoff run signoff/umbra_crossings.toml`` with the core extracted.

Result: -9.8 to +7.3 mV with no input on the schematics (-13.1 to +11.8 mV over 30 draws with the core extracted, within the 15 mV of out_cm_quiet), and up to 38.5 mV with the 100 mV input at sf, 85 C and 1.98 V (38.2 mV extracted). The row asks at most 15 mV.

The quiet figure asks each stage's loads to follow its signal inverter's ratio over process, while the shift under signal asks the stage-2 loads for equal nfet and pfet transconductance factors, near a ratio of 3.6 (doc/design_notes.rst, "Output common mode over the grid").
