# devices of umbra_core, one table for the schematic and the layout

# name kind W L fingers drain gate source bulk reason
# A pair keeps its finger widths inside one bin of the kit's models, because the bins
# differ in threshold and the diode and cross pairs differ by only a few per cent.
# In each stage the loads together match the signal inverter, and stage 2's nfets bin
# with stage 1's, so both stages trip at one level and have a common-mode gain near -1
# at every corner, which holds the output common mode where the header is fully on.
set devices {
    {MN1A  n 8       1    4   o1n  in1p vssa  vss   "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 with its pfet, 0.84 mS at tt"}
    {MP1A  p 44.2    1    16  o1n  in1p vcore vcore "5.5 x nfet, the ratio of the pfet to the nfet width that every group of both stages keeps"}
    {MN1B  n 8       1    4   o1p  in1n vssa  vss   "stage 1 signal, L 1 for gm/gds near 70, W sets gm1 with its pfet, 0.84 mS at tt"}
    {MP1B  p 44.2    1    16  o1p  in1n vcore vcore "5.5 x nfet, the ratio of the pfet to the nfet width that every group of both stages keeps"}
    {MN1DA n 4.12    1    4   o1n  o1n  vssa  vss   "diode load, 0.515 of the signal nfet"}
    {MP1DA p 22.32   1    8   o1n  o1n  vcore vcore "diode load, so that the loads' pfets together equal the signal pfet and the common-mode gain is near -1"}
    {MN1DB n 4.12    1    4   o1p  o1p  vssa  vss   "diode load, 0.515 of the signal nfet"}
    {MP1DB p 22.32   1    8   o1p  o1p  vcore vcore "diode load, so that the loads' pfets together equal the signal pfet and the common-mode gain is near -1"}
    {MN1CA n 4.04    1    4   o1n  o1p  vssa  vss   "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CA p 21.88   1    8   o1n  o1p  vcore vcore "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN1CB n 4.04    1    4   o1p  o1n  vssa  vss   "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CB p 21.88   1    8   o1p  o1n  vcore vcore "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN2A  n 40.32   1    16  outp o1n  vssa  vss   "stage 2 signal, its fingers in the bin of stage 1's, so that the trip points of both stages track"}
    {MP2A  p 268     1    40  outp o1n  vcore vcore "6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower"}
    {MN2B  n 40.32   1    16  outn o1p  vssa  vss   "stage 2 signal, its fingers in the bin of stage 1's, so that the trip points of both stages track"}
    {MP2B  p 268     1    40  outn o1p  vcore vcore "6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower"}
    {MN2DA n 21.12   1    16  outp outp vssa  vss   "diode load, so that the loads' nfets together equal the signal nfet, in stage 1's load bin"}
    {MP2DA p 140.88  1    24  outp outp vcore vcore "diode load, so that the loads' pfets together equal the signal pfet"}
    {MN2DB n 21.12   1    16  outn outn vssa  vss   "diode load, so that the loads' nfets together equal the signal nfet, in stage 1's load bin"}
    {MP2DB p 140.88  1    24  outn outn vcore vcore "diode load, so that the loads' pfets together equal the signal pfet"}
    {MN2CA n 19.2    1    16  outp outn vssa  vss   "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MP2CA p 126.96  1    24  outp outn vcore vcore "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MN2CB n 19.2    1    16  outn outp vssa  vss   "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MP2CB p 126.96  1    24  outn outp vcore vcore "cross pair 9 % weaker than the diode pair keeps the output pole high"}
}
# The replica: half of one stage-1 half, every gate and drain on vm, so that vm sits at the
# stage's trip point. Each device keeps the finger width of the one it copies, so it bins
# with it in the models, and half its fingers.
foreach {replica copy} {MN1RS MN1A MP1RS MP1A MN1RD MN1DA MP1RD MP1DA MN1RC MN1CA MP1RC MP1CA} {
    set record [lsearch -inline -index 0 $devices $copy]
    lassign $record - kind w l fingers - - source bulk
    if {$fingers % 2} {
        error "$copy needs an even finger count for its replica"
    }
    lappend devices [list $replica $kind [expr {$w / 2.0}] $l [expr {$fingers / 2}] vm vm $source $bulk "replica, half of $copy"]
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
