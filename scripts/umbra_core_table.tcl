# devices of umbra_core, one table for the schematic and the layout

# name kind W L drain gate source bulk reason
set devices {
    {MN1A  n 8     1    o1n in1p vssa vss  "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 near 1.1 mS with its pfet"}
    {MP1A  p 52    1    o1n in1p vdda vdda "6.5 x nfet, above the 4.5 of the loads, holds the full-scale output common mode near vmid"}
    {MN1B  n 8     1    o1p in1n vssa vss  "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 near 1.1 mS with its pfet"}
    {MP1B  p 52    1    o1p in1n vdda vdda "6.5 x nfet, above the 4.5 of the loads, holds the full-scale output common mode near vmid"}
    {MN1DA n 4.04  1    o1n o1n  vssa vss  "diode load, 0.505 of the signal nfet"}
    {MP1DA p 18.18 1    o1n o1n  vdda vdda "diode load, 4.5 x its nfet"}
    {MN1DB n 4.04  1    o1p o1p  vssa vss  "diode load, 0.505 of the signal nfet"}
    {MP1DB p 18.18 1    o1p o1p  vdda vdda "diode load, 4.5 x its nfet"}
    {MN1CA n 3.96  1    o1n o1p  vssa vss  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CA p 17.82 1    o1n o1p  vdda vdda "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN1CB n 3.96  1    o1p o1n  vssa vss  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CB p 17.82 1    o1p o1n  vdda vdda "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN2A  n 35    1    outp o1n vssa vss  "stage 2 signal, L 1 as in stage 1, so that the trip points of both stages track"}
    {MP2A  p 192.5 1    outp o1n vdda vdda "5.5 x nfet puts the output common mode near vmid at every corner"}
    {MN2B  n 35    1    outn o1p vssa vss  "stage 2 signal, L 1 as in stage 1, so that the trip points of both stages track"}
    {MP2B  p 192.5 1    outn o1p vdda vdda "5.5 x nfet puts the output common mode near vmid at every corner"}
    {MN2DA n 18.38 1    outp outp vssa vss  "diode load, 0.525 of the signal inverter"}
    {MP2DA p 101.09 1    outp outp vdda vdda "diode load, 0.525 of the signal inverter"}
    {MN2DB n 18.38 1    outn outn vssa vss  "diode load, 0.525 of the signal inverter"}
    {MP2DB p 101.09 1    outn outn vdda vdda "diode load, 0.525 of the signal inverter"}
    {MN2CA n 16.62 1    outp outn vssa vss  "cross pair 10 % weaker than the diode pair keeps the output pole high"}
    {MP2CA p 91.41 1    outp outn vdda vdda "cross pair 10 % weaker than the diode pair keeps the output pole high"}
    {MN2CB n 16.62 1    outn outp vssa vss  "cross pair 10 % weaker than the diode pair keeps the output pole high"}
    {MP2CB p 91.41 1    outn outp vdda vdda "cross pair 10 % weaker than the diode pair keeps the output pole high"}
}
set switch {MSH n 5 0.15 o1p clamp o1n vss "shorts stage 1 while clamped, so the clamps carry common mode only"}

# name W L top bottom reason
set capacitors {
    {CX1A 1.2  1.2  o1p  in1p "Cx1 starts at Cgd of the stage 1 inverter, 3.2 fF"}
    {CX1B 1.2  1.2  o1n  in1n "Cx1 starts at Cgd of the stage 1 inverter, 3.2 fF"}
    {CX2A 2.6  2.6  outn o1n  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CX2B 2.6  2.6  outp o1p  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CD1A 48   48   o1p  o1n  "Cd1 half, 4.6 pF, sets the dominant pole"}
    {CD1B 48   48   o1n  o1p  "Cd1 half, plates swapped so each output sees both plates"}
}
