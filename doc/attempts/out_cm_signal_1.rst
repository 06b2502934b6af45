out_cm_signal, attempt 1
========================

Sizes: stage-1 diode and cross loads with their pfet 5.5 times their nfet (8 fingers of 2.79 and 2.735 um over 1 um), stage-2 diode and cross pfets 101.09 and 91.41 um over 24 fingers at L = 1 um, the rest of the core as in the device table of the time.

Run: ``signoff sim signoff/umbra_crossings.toml cm --schematic --samples 0`` over the five process corners at 1.62 and 1.98 V and -40 and 85 C, with an ideal trip-point regulator of gain 100 in place of umbra_trip.

Result: output common mode less vmid from -18 to -37 mV with no input, and up to 50 mV with the 100 mV input, at sf and -40 C. The row asks at most 15 mV.
