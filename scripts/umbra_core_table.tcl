# devices of umbra_core, one table for the schematic and the layout

# name kind W L fingers drain gate source bulk reason
# A pair keeps its finger widths inside one bin of the kit's models, because the bins
# differ in threshold and the diode and cross pairs differ by only a few per cent.
set devices {
    {MN1A  n 8      1    4   o1n in1p vssa vss  "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 near 1.1 mS with its pfet"}
    {MP1A  p 44.2   1    16  o1n in1p vdda vdda "5.5 x nfet, above the 3.6 of the loads, holds the full-scale output common mode near vmid"}
    {MN1B  n 8      1    4   o1p in1n vssa vss  "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 near 1.1 mS with its pfet"}
    {MP1B  p 44.2   1    16  o1p in1n vdda vdda "5.5 x nfet, above the 3.6 of the loads, holds the full-scale output common mode near vmid"}
    {MN1DA n 4.04   1    8   o1n o1n  vssa vss  "diode load, 0.505 of the signal nfet"}
    {MP1DA p 14.54  1    4   o1n o1n  vdda vdda "diode load, 3.6 x its nfet"}
    {MN1DB n 4.04   1    8   o1p o1p  vssa vss  "diode load, 0.505 of the signal nfet"}
    {MP1DB p 14.54  1    4   o1p o1p  vdda vdda "diode load, 3.6 x its nfet"}
    {MN1CA n 3.96   1    8   o1n o1p  vssa vss  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CA p 14.25  1    4   o1n o1p  vdda vdda "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN1CB n 3.96   1    8   o1p o1n  vssa vss  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CB p 14.25  1    4   o1p o1n  vdda vdda "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN2A  n 35     1    8   outp o1n vssa vss  "stage 2 signal, L 1 as in stage 1, so that the trip points of both stages track"}
    {MP2A  p 192.5  1    40  outp o1n vdda vdda "5.5 x nfet puts the output common mode near vmid at every corner"}
    {MN2B  n 35     1    8   outn o1p vssa vss  "stage 2 signal, L 1 as in stage 1, so that the trip points of both stages track"}
    {MP2B  p 192.5  1    40  outn o1p vdda vdda "5.5 x nfet puts the output common mode near vmid at every corner"}
    {MN2DA n 18.38  1    4   outp outp vssa vss  "diode load, 0.525 of the signal nfet"}
    {MP2DA p 96.04  1    24  outp outp vdda vdda "diode load, 0.5 of the signal pfet"}
    {MN2DB n 18.38  1    4   outn outn vssa vss  "diode load, 0.525 of the signal nfet"}
    {MP2DB p 96.04  1    24  outn outn vdda vdda "diode load, 0.5 of the signal pfet"}
    {MN2CA n 16.62  1    4   outp outn vssa vss  "cross pair 10 % weaker than the diode pair keeps the output pole high"}
    {MP2CA p 86.84  1    24  outp outn vdda vdda "cross pair 10 % weaker than the diode pair keeps the output pole high"}
    {MN2CB n 16.62  1    4   outn outp vssa vss  "cross pair 10 % weaker than the diode pair keeps the output pole high"}
    {MP2CB p 86.84  1    24  outn outp vdda vdda "cross pair 10 % weaker than the diode pair keeps the output pole high"}
}
set switch {MSH n 5 0.15 2 o1p clamp o1n vss "shorts stage 1 while clamped, so the clamps carry common mode only"}

# name W L top bottom reason
set capacitors {
    {CX1A 1.2  1.2  o1p  in1p "Cx1 starts at Cgd of the stage 1 inverter, 3.2 fF"}
    {CX1B 1.2  1.2  o1n  in1n "Cx1 starts at Cgd of the stage 1 inverter, 3.2 fF"}
    {CX2A 2.6  2.6  outn o1n  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CX2B 2.6  2.6  outp o1p  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CD1A 48   48   o1p  o1n  "Cd1 half, 4.6 pF, sets the dominant pole"}
    {CD1B 48   48   o1n  o1p  "Cd1 half, plates swapped so each output sees both plates"}
}
