# devices of umbra_core, one table for the schematic and the layout

# name kind W L fingers drain gate source bulk reason
# A pair keeps its finger widths inside one bin of the kit's models, because the bins
# differ in threshold and the diode and cross pairs differ by only a few per cent.
# Every inverter pfet has its n-well on vdda, so the pfets see a reverse body bias of
# vdda less vcore. It is zero where the header is fully on, and up to 0.3 V at the hot
# corners, where it raises their threshold and with it vcore and the pfets' headroom.
set devices {
    {MN1A  n 11.2    1    4   x1n  in1p vssa  vss   "stage 1 signal, 1.4 times the first cut for noise at the hot corners, gm1 0.99 mS at tt"}
    {MN1KA n 11.2    0.5  4   o1n  vbn  x1n   vss   "cascode, its gate from the bias column, leaves the signal nfet its stack less about 0.1 V"}
    {MP1A  p 61.92   1    24  o1n  in1p vcore vdda  "5.5 x nfet, not cascoded, because its headroom at fs and 85 C is about its threshold"}
    {MN1B  n 11.2    1    4   x1p  in1n vssa  vss   "stage 1 signal, 1.4 times the first cut for noise at the hot corners, gm1 0.99 mS at tt"}
    {MN1KB n 11.2    0.5  4   o1p  vbn  x1p   vss   "cascode, its gate from the bias column, leaves the signal nfet its stack less about 0.1 V"}
    {MP1B  p 61.92   1    24  o1p  in1n vcore vdda  "5.5 x nfet, not cascoded, because its headroom at fs and 85 C is about its threshold"}
    {MN1DA n 23.04   4    4   o1n  o1n  vssa  vss   "diode load at L 4 and twice the signal nfet's W, area 16 times the first cut for the latch margin"}
    {MP1DA p 124.8   4    16  o1n  o1n  vcore vdda  "diode load, L 4 for gm/gds above 100, W/L keeps the loads together as strong as the signal inverter"}
    {MN1DB n 23.04   4    4   o1p  o1p  vssa  vss   "diode load at L 4 and twice the signal nfet's W, area 16 times the first cut for the latch margin"}
    {MP1DB p 124.8   4    16  o1p  o1p  vcore vdda  "diode load, L 4 for gm/gds above 100, W/L keeps the loads together as strong as the signal inverter"}
    {MN1CA n 22.56   4    4   o1n  o1p  vssa  vss   "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CA p 122.24  4    16  o1n  o1p  vcore vdda  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN1CB n 22.56   4    4   o1p  o1n  vssa  vss   "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CB p 122.24  4    16  o1p  o1n  vcore vdda  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN2A  n 40.32   1    16  outp o1n  vssa  vss   "stage 2 signal, its fingers in the bin of stage 1's, so that the trip points of both stages track"}
    {MP2A  p 268     1    40  outp o1n  vcore vdda  "6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower"}
    {MN2B  n 40.32   1    16  outn o1p  vssa  vss   "stage 2 signal, its fingers in the bin of stage 1's, so that the trip points of both stages track"}
    {MP2B  p 268     1    40  outn o1p  vcore vdda  "6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower"}
    {MN2DA n 21.12   1    16  outp outp vssa  vss   "diode load, so that the loads' nfets together equal the signal nfet"}
    {MP2DA p 140.88  1    24  outp outp vcore vdda  "diode load, so that the loads' pfets together equal the signal pfet"}
    {MN2DB n 21.12   1    16  outn outn vssa  vss   "diode load, so that the loads' nfets together equal the signal nfet"}
    {MP2DB p 140.88  1    24  outn outn vcore vdda  "diode load, so that the loads' pfets together equal the signal pfet"}
    {MN2CA n 19.2    1    16  outp outn vssa  vss   "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MP2CA p 126.96  1    24  outp outn vcore vdda  "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MN2CB n 19.2    1    16  outn outp vssa  vss   "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MP2CB p 126.96  1    24  outn outp vcore vdda  "cross pair 9 % weaker than the diode pair keeps the output pole high"}
}

# The replica: half of one stage-1 half, cascoded like it, every gate and drain on vm, so
# that vm sits at the stage's trip point with its signal nfet at the stage's own drain
# voltage. Each device keeps the finger width of the one it copies, so it bins with it
# in the models, and half its fingers.
set replica_of {
    MN1RS MN1A  x1r  vm
    MN1RK MN1KA vm   vbn
    MP1RS MP1A  vm   vm
    MN1RD MN1DA vm   vm
    MP1RD MP1DA vm   vm
    MN1RC MN1CA vm   vm
    MP1RC MP1CA vm   vm
}
foreach {replica copy drain gate} $replica_of {
    set record [lsearch -inline -index 0 $devices $copy]
    lassign $record - kind w l fingers - - source bulk
    if {$fingers % 2} {
        error "$copy needs an even finger count for its replica"
    }
    if {$source eq "x1n"} {
        set source x1r
    }
    lappend devices [list $replica $kind [expr {$w / 2.0}] $l [expr {$fingers / 2}] $drain $gate $source $bulk "replica, half of $copy"]
}

# The cascode bias column: a quarter of the signal pfet with its gate on vm feeds copies of
# the signal nfet and its cascode, both diode-connected. They run at a quarter of the
# stage's current density, so vbn sets each signal nfet's drain about 2 n Ut ln 4 below vm.
# Where vcore leaves the pfet too little headroom, at the hot corners, vbn rises to near
# vcore and the cascode still saturates.
lappend devices \
    {MBP p 15.48 1   6 vbn vm  vcore vdda "a quarter of the signal pfet, gate on vm, feeds the column"} \
    {MBK n 11.2  0.5 4 vbn vbn xb    vss  "copy of the cascode, diode-connected"} \
    {MBS n 11.2  1   4 xb  xb  vssa  vss  "copy of the signal nfet, diode-connected"}

set switch {MSH n 5 0.15 2 o1p clamp o1n vss "shorts stage 1 while clamped, so the clamps carry common mode only"}

# name W L top bottom reason
set capacitors {
    {CX1A 1.4  1.4  o1p  in1p "Cx1 starts at Cgd of the stage 1 inverter, 4.5 fF"}
    {CX1B 1.4  1.4  o1n  in1n "Cx1 starts at Cgd of the stage 1 inverter, 4.5 fF"}
    {CX2A 2.6  2.6  outn o1n  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CX2B 2.6  2.6  outp o1p  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CD1A 48   48   o1p  o1n  "Cd1 half, 4.6 pF, sets the dominant pole"}
    {CD1B 48   48   o1n  o1p  "Cd1 half, plates swapped so each output sees both plates"}
}
