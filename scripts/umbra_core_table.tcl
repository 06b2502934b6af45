# devices of umbra_core, one table for the schematic and the layout

# name kind W L drain gate source bulk reason
set devices {
    {MN1A  n 8     1    o1n in1p vssa vss  "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 0.8 mS"}
    {MP1A  p 28    1    o1n in1p vdda vdda "3.5 x nfet puts the trip point near vmid"}
    {MN1B  n 8     1    o1p in1n vssa vss  "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 0.8 mS"}
    {MP1B  p 28    1    o1p in1n vdda vdda "3.5 x nfet puts the trip point near vmid"}
    {MN1DA n 4.1   1    o1n o1n  vssa vss  "diode load, 0.5125 of the signal inverter"}
    {MP1DA p 14.35 1    o1n o1n  vdda vdda "diode load, 0.5125 of the signal inverter"}
    {MN1DB n 4.1   1    o1p o1p  vssa vss  "diode load, 0.5125 of the signal inverter"}
    {MP1DB p 14.35 1    o1p o1p  vdda vdda "diode load, 0.5125 of the signal inverter"}
    {MN1CA n 3.9   1    o1n o1p  vssa vss  "cross pair 5 % weaker than the diode pair for the latch margin"}
    {MP1CA p 13.65 1    o1n o1p  vdda vdda "cross pair 5 % weaker than the diode pair for the latch margin"}
    {MN1CB n 3.9   1    o1p o1n  vssa vss  "cross pair 5 % weaker than the diode pair for the latch margin"}
    {MP1CB p 13.65 1    o1p o1n  vdda vdda "cross pair 5 % weaker than the diode pair for the latch margin"}
    {MN2A  n 30    0.5  outp o1n vssa vss  "stage 2 signal, L 0.5 keeps the output pole above 2x crossover at slow"}
    {MP2A  p 60    0.5  outp o1n vdda vdda "2 x nfet puts the trip point near vmid at L 0.5"}
    {MN2B  n 30    0.5  outn o1p vssa vss  "stage 2 signal, L 0.5 keeps the output pole above 2x crossover at slow"}
    {MP2B  p 60    0.5  outn o1p vdda vdda "2 x nfet puts the trip point near vmid at L 0.5"}
    {MN2DA n 15.3  0.5  outp outp vssa vss  "diode load, 0.51 of the signal inverter"}
    {MP2DA p 30.6  0.5  outp outp vdda vdda "diode load, 0.51 of the signal inverter"}
    {MN2DB n 15.3  0.5  outn outn vssa vss  "diode load, 0.51 of the signal inverter"}
    {MP2DB p 30.6  0.5  outn outn vdda vdda "diode load, 0.51 of the signal inverter"}
    {MN2CA n 14.7  0.5  outp outn vssa vss  "cross pair 4 % weaker than the diode pair, Rf and gds add margin"}
    {MP2CA p 29.4  0.5  outp outn vdda vdda "cross pair 4 % weaker than the diode pair, Rf and gds add margin"}
    {MN2CB n 14.7  0.5  outn outp vssa vss  "cross pair 4 % weaker than the diode pair, Rf and gds add margin"}
    {MP2CB p 29.4  0.5  outn outp vdda vdda "cross pair 4 % weaker than the diode pair, Rf and gds add margin"}
}
set switch {MSH n 5 0.15 o1p clamp o1n vss "shorts stage 1 while clamped, so the clamps carry common mode only"}

# name W L top bottom reason
set capacitors {
    {CX1A 1.2  1.2  o1p  in1p "Cx1 starts at Cgd of the stage 1 inverter, 2.7 fF"}
    {CX1B 1.2  1.2  o1n  in1n "Cx1 starts at Cgd of the stage 1 inverter, 2.7 fF"}
    {CX2A 1.75 1.75 outn o1n  "Cx2 starts at Cgd of the stage 2 inverter, 6.1 fF"}
    {CX2B 1.75 1.75 outp o1p  "Cx2 starts at Cgd of the stage 2 inverter, 6.1 fF"}
    {CD1A 35   35   o1p  o1n  "Cd1 half, 2.5 pF, sets the dominant pole"}
    {CD1B 35   35   o1n  o1p  "Cd1 half, plates swapped so each output sees both plates"}
}
