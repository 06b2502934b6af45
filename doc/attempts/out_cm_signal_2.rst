out_cm_signal, attempt 2
========================

Sizes: attempt 1 with every stage-2 pfet 15 % wider, to bring the stage-2 loads nearer equal nfet and pfet transconductance factors.

Run: as attempt 1 (``signoff sim signoff/umbra_crossings.toml cm --schematic --samples 0`` over the 20 points, ideal regulator of gain 100).

Result: -26 to +0.2 mV with no input, up to 35.5 mV with the 100 mV input at sf and -40 C and 25.5 mV at sf and 85 C. The row asks at most 15 mV.
