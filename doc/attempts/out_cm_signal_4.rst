out_cm_signal, attempt 4
========================

Sizes: the cascoded core of the present device table. Stage 1 has cascoded signal nfets and diode and cross loads at L = 2 um, stage 2 keeps the loads of attempt 3 with its nfets 1.15 times wider, and every pfet has its n-well on vdda. The feedback network is 2 and 12 1/6 units.

Run: ``signoff sim signoff/umbra_crossings.toml cm --samples 0`` over the 20 points with the core extracted, at commit 864d646, and the quiet bench at the same points.

Result: -5.6 to +6.5 mV with no input, and up to 39.3 mV with the 100 mV input at sf, -40 C and 1.62 V (37.4 mV at 1.98 V), 31.0 mV at ss, 85 C and 1.62 V, and 28.9 mV at sf, 85 C and 1.98 V. The row asks at most 15 mV.

The cascode and the longer stage-1 loads leave the shift under signal about where it was, because it comes from the stage-2 loads, whose nfet and pfet transconductance factors differ away from their trip point. It is largest at sf and -40 C, where the header is fully on and the stage-1 outputs sit 204 mV below vmid (stage1_cm_v of ac_ol at that point). The stage-2 loads keep the ratio of their signal inverter, because both stages must trip at one level for the quiet output common mode.
