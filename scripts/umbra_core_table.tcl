# devices of umbra_core, one table for the schematic and the layout

# name kind W L fingers drain gate source bulk reason
# A pair keeps its finger widths inside one bin of the kit's models, because the bins
# differ in threshold and the diode and cross pairs differ by only a few per cent.
# Every inverter pfet has its n-well on vdda, so the pfets see a reverse body bias of
# vdda less vcore. It is zero where the header is fully on, and up to 0.3 V at the hot
# corners, where it raises their threshold and with it vcore and the pfets' headroom.
set devices {
    {MN1A  n 11.2    1    4   x1n  in1p vssa  vss   "stage 1 signal, 1.4 times the uncascoded core's for noise at the hot corners"}
    {MN1KA n 11.2    0.5  4   o1n  vbn  x1n   vss   "cascode, its gate from the bias column, takes 0.11 V of the stack at slow and 0.21 V at tt"}
    {MP1A  p 61.92   1    24  o1n  in1p vcore vdda  "5.5 x nfet, not cascoded, because its headroom at fs and 85 C is about its threshold"}
    {MN1B  n 11.2    1    4   x1p  in1n vssa  vss   "stage 1 signal, 1.4 times the uncascoded core's for noise at the hot corners"}
    {MN1KB n 11.2    0.5  4   o1p  vbn  x1p   vss   "cascode, its gate from the bias column, takes 0.11 V of the stack at slow and 0.21 V at tt"}
    {MP1B  p 61.92   1    24  o1p  in1n vcore vdda  "5.5 x nfet, not cascoded, because its headroom at fs and 85 C is about its threshold"}
    {MN1DA n 11.52   2    8   o1n  o1n  vssa  vss   "diode load at L 2, four times the area of the uncascoded core's for the latch margin, W/L 0.515 of the signal nfet"}
    {MP1DA p 62.4    2    24  o1n  o1n  vcore vdda  "diode load, L 2 for gm/gds and matching, so that the loads' pfets together about equal the signal pfet"}
    {MN1DB n 11.52   2    8   o1p  o1p  vssa  vss   "diode load at L 2, four times the area of the uncascoded core's for the latch margin, W/L 0.515 of the signal nfet"}
    {MP1DB p 62.4    2    24  o1p  o1p  vcore vdda  "diode load, L 2 for gm/gds and matching, so that the loads' pfets together about equal the signal pfet"}
    {MN1CA n 11.28   2    8   o1n  o1p  vssa  vss   "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CA p 61.2    2    24  o1n  o1p  vcore vdda  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN1CB n 11.28   2    8   o1p  o1n  vssa  vss   "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MP1CB p 61.2    2    24  o1p  o1n  vcore vdda  "cross pair 2 % weaker than the diode pair for the latch margin"}
    {MN2A  n 46.4    1    16  outp o1n  vssa  vss   "stage 2 signal, 1.15 times the uncascoded core's, which centres the output common mode on the L 2 stage-1 loads"}
    {MP2A  p 268     1    40  outp o1n  vcore vdda  "6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower"}
    {MN2B  n 46.4    1    16  outn o1p  vssa  vss   "stage 2 signal, 1.15 times the uncascoded core's, which centres the output common mode on the L 2 stage-1 loads"}
    {MP2B  p 268     1    40  outn o1p  vcore vdda  "6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower"}
    {MN2DA n 24.32   1    16  outp outp vssa  vss   "diode load, so that the loads' nfets together equal the signal nfet"}
    {MP2DA p 140.88  1    24  outp outp vcore vdda  "diode load, so that the loads' pfets together equal the signal pfet"}
    {MN2DB n 24.32   1    16  outn outn vssa  vss   "diode load, so that the loads' nfets together equal the signal nfet"}
    {MP2DB p 140.88  1    24  outn outn vcore vdda  "diode load, so that the loads' pfets together equal the signal pfet"}
    {MN2CA n 22.08   1    16  outp outn vssa  vss   "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MP2CA p 126.96  1    24  outp outn vcore vdda  "cross pair 9 % weaker than the diode pair keeps the output pole high"}
    {MN2CB n 22.08   1    16  outn outp vssa  vss   "cross pair 9 % weaker than the diode pair keeps the output pole high"}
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

# The cascode bias column: a third of the signal pfet with its gate on vm feeds copies of
# the signal nfet and its cascode, both diode-connected. At a third of the stage's current
# density their gate voltages fall short of the stage's, so the cascode keeps only a little
# of the stack where the inverters run near threshold. Where vcore leaves the pfet too
# little headroom, at the hot corners, vbn rises to near vcore and the cascode takes more.
lappend devices \
    {MBP p 20.64 1   8 vbn vm  vcore vdda "a third of the signal pfet, gate on vm, feeds the column"} \
    {MBK n 11.2  0.5 4 vbn vbn xb    vss  "copy of the cascode, diode-connected"} \
    {MBS n 11.2  1   4 xb  xb  vssa  vss  "copy of the signal nfet, diode-connected"}

set switch {MSH n 5 0.15 2 o1p clamp o1n vss "shorts stage 1 while clamped, so the clamps carry common mode only"}

# name W L top bottom reason
set capacitors {
    {CX1A 1.4  1.4  o1p  in1p "Cx1, 4.8 fF, the 3.6 fF of the uncascoded core scaled with the stage 1 inverter"}
    {CX1B 1.4  1.4  o1n  in1n "Cx1, 4.8 fF, the 3.6 fF of the uncascoded core scaled with the stage 1 inverter"}
    {CX2A 2.6  2.6  outn o1n  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CX2B 2.6  2.6  outp o1p  "Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF"}
    {CD1A 51   51   o1p  o1n  "Cd1 half, 5.2 pF, sets the dominant pole for 49 degrees at ff and -40 C"}
    {CD1B 51   51   o1n  o1p  "Cd1 half, plates swapped so each output sees both plates"}
}
