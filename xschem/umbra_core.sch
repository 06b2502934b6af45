v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/umbra_core_sch.tcl from scripts/umbra_core_table.tcl, not drawn by hand} -400 -480 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in1p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in1n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vcore}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=clamp}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vm}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1A L=1 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=x1n}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=vssa}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=in1p}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
T {stage 1 signal, 1.4 times the uncascoded core's for noise at the hot corners} -40 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=MN1KA L=0.5 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l15 lab=o1n}
C {lab_pin.sym} 280 230 0 0 {name=l16 lab=x1n}
C {lab_pin.sym} 240 200 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=vss}
T {cascode, its gate from the bias column, takes 0.11 V of the stack at slow and 0.21 V at tt} 220 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1A L=1 W=2.58 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=vcore}
C {lab_pin.sym} 20 30 0 0 {name=l20 lab=o1n}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=in1p}
C {lab_pin.sym} 20 0 0 0 {name=l22 lab=vdda}
T {5.5 x nfet, not cascoded, because its headroom at fs and 85 C is about its threshold} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MN1B L=1 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=x1p}
C {lab_pin.sym} 540 230 0 0 {name=l24 lab=vssa}
C {lab_pin.sym} 500 200 0 0 {name=l25 lab=in1n}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=vss}
T {stage 1 signal, 1.4 times the uncascoded core's for noise at the hot corners} 480 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MN1KB L=0.5 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l27 lab=o1p}
C {lab_pin.sym} 800 230 0 0 {name=l28 lab=x1p}
C {lab_pin.sym} 760 200 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 800 200 0 0 {name=l30 lab=vss}
T {cascode, its gate from the bias column, takes 0.11 V of the stack at slow and 0.21 V at tt} 740 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP1B L=1 W=2.58 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l31 lab=vcore}
C {lab_pin.sym} 280 30 0 0 {name=l32 lab=o1p}
C {lab_pin.sym} 240 0 0 0 {name=l33 lab=in1n}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=vdda}
T {5.5 x nfet, not cascoded, because its headroom at fs and 85 C is about its threshold} 220 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MN1DA L=2 W=1.44 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l35 lab=o1n}
C {lab_pin.sym} 1060 230 0 0 {name=l36 lab=vssa}
C {lab_pin.sym} 1020 200 0 0 {name=l37 lab=o1n}
C {lab_pin.sym} 1060 200 0 0 {name=l38 lab=vss}
T {diode load at L 2, four times the area of the uncascoded core's for the latch margin, W/L 0.515 of the signal nfet} 1000 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP1DA L=2 W=2.6 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l39 lab=vcore}
C {lab_pin.sym} 540 30 0 0 {name=l40 lab=o1n}
C {lab_pin.sym} 500 0 0 0 {name=l41 lab=o1n}
C {lab_pin.sym} 540 0 0 0 {name=l42 lab=vdda}
T {diode load, L 2 for gm/gds and matching, so that the loads' pfets together about equal the signal pfet} 480 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MN1DB L=2 W=1.44 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l43 lab=o1p}
C {lab_pin.sym} 1320 230 0 0 {name=l44 lab=vssa}
C {lab_pin.sym} 1280 200 0 0 {name=l45 lab=o1p}
C {lab_pin.sym} 1320 200 0 0 {name=l46 lab=vss}
T {diode load at L 2, four times the area of the uncascoded core's for the latch margin, W/L 0.515 of the signal nfet} 1260 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP1DB L=2 W=2.6 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l47 lab=vcore}
C {lab_pin.sym} 800 30 0 0 {name=l48 lab=o1p}
C {lab_pin.sym} 760 0 0 0 {name=l49 lab=o1p}
C {lab_pin.sym} 800 0 0 0 {name=l50 lab=vdda}
T {diode load, L 2 for gm/gds and matching, so that the loads' pfets together about equal the signal pfet} 740 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MN1CA L=2 W=1.41 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l51 lab=o1n}
C {lab_pin.sym} 1580 230 0 0 {name=l52 lab=vssa}
C {lab_pin.sym} 1540 200 0 0 {name=l53 lab=o1p}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=vss}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1520 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP1CA L=2 W=2.55 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l55 lab=vcore}
C {lab_pin.sym} 1060 30 0 0 {name=l56 lab=o1n}
C {lab_pin.sym} 1020 0 0 0 {name=l57 lab=o1p}
C {lab_pin.sym} 1060 0 0 0 {name=l58 lab=vdda}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1000 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 200 0 0 {name=MN1CB L=2 W=1.41 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l59 lab=o1p}
C {lab_pin.sym} 1840 230 0 0 {name=l60 lab=vssa}
C {lab_pin.sym} 1800 200 0 0 {name=l61 lab=o1n}
C {lab_pin.sym} 1840 200 0 0 {name=l62 lab=vss}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1780 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP1CB L=2 W=2.55 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l63 lab=vcore}
C {lab_pin.sym} 1320 30 0 0 {name=l64 lab=o1p}
C {lab_pin.sym} 1280 0 0 0 {name=l65 lab=o1n}
C {lab_pin.sym} 1320 0 0 0 {name=l66 lab=vdda}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 200 0 0 {name=MN2A L=1 W=2.9 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 2100 230 0 0 {name=l68 lab=vssa}
C {lab_pin.sym} 2060 200 0 0 {name=l69 lab=o1n}
C {lab_pin.sym} 2100 200 0 0 {name=l70 lab=vss}
T {stage 2 signal, 1.15 times the uncascoded core's, which centres the output common mode on the L 2 stage-1 loads} 2040 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MP2A L=1 W=6.7 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l71 lab=vcore}
C {lab_pin.sym} 1580 30 0 0 {name=l72 lab=outp}
C {lab_pin.sym} 1540 0 0 0 {name=l73 lab=o1n}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=vdda}
T {6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower} 1520 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 200 0 0 {name=MN2B L=1 W=2.9 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 2360 230 0 0 {name=l76 lab=vssa}
C {lab_pin.sym} 2320 200 0 0 {name=l77 lab=o1p}
C {lab_pin.sym} 2360 200 0 0 {name=l78 lab=vss}
T {stage 2 signal, 1.15 times the uncascoded core's, which centres the output common mode on the L 2 stage-1 loads} 2300 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MP2B L=1 W=6.7 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l79 lab=vcore}
C {lab_pin.sym} 1840 30 0 0 {name=l80 lab=outn}
C {lab_pin.sym} 1800 0 0 0 {name=l81 lab=o1p}
C {lab_pin.sym} 1840 0 0 0 {name=l82 lab=vdda}
T {6.6 x nfet lifts stage 2's trip point to stage 1's, which its 5 to 7 um pfet bin would leave lower} 1780 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MN2DA L=1 W=1.52 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 2620 230 0 0 {name=l84 lab=vssa}
C {lab_pin.sym} 2580 200 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 2620 200 0 0 {name=l86 lab=vss}
T {diode load, so that the loads' nfets together equal the signal nfet} 2560 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MP2DA L=1 W=5.87 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l87 lab=vcore}
C {lab_pin.sym} 2100 30 0 0 {name=l88 lab=outp}
C {lab_pin.sym} 2060 0 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 2100 0 0 0 {name=l90 lab=vdda}
T {diode load, so that the loads' pfets together equal the signal pfet} 2040 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 200 0 0 {name=MN2DB L=1 W=1.52 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 2880 230 0 0 {name=l92 lab=vssa}
C {lab_pin.sym} 2840 200 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 2880 200 0 0 {name=l94 lab=vss}
T {diode load, so that the loads' nfets together equal the signal nfet} 2820 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MP2DB L=1 W=5.87 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l95 lab=vcore}
C {lab_pin.sym} 2360 30 0 0 {name=l96 lab=outn}
C {lab_pin.sym} 2320 0 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 2360 0 0 0 {name=l98 lab=vdda}
T {diode load, so that the loads' pfets together equal the signal pfet} 2300 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 200 0 0 {name=MN2CA L=1 W=1.38 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 170 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 3140 230 0 0 {name=l100 lab=vssa}
C {lab_pin.sym} 3100 200 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 3140 200 0 0 {name=l102 lab=vss}
T {cross pair 9 % weaker than the diode pair keeps the output pole high} 3080 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MP2CA L=1 W=5.29 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l103 lab=vcore}
C {lab_pin.sym} 2620 30 0 0 {name=l104 lab=outp}
C {lab_pin.sym} 2580 0 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 2620 0 0 0 {name=l106 lab=vdda}
T {cross pair 9 % weaker than the diode pair keeps the output pole high} 2560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3380 200 0 0 {name=MN2CB L=1 W=1.38 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3400 170 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 3400 230 0 0 {name=l108 lab=vssa}
C {lab_pin.sym} 3360 200 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 3400 200 0 0 {name=l110 lab=vss}
T {cross pair 9 % weaker than the diode pair keeps the output pole high} 3340 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 0 0 0 {name=MP2CB L=1 W=5.29 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l111 lab=vcore}
C {lab_pin.sym} 2880 30 0 0 {name=l112 lab=outn}
C {lab_pin.sym} 2840 0 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 2880 0 0 0 {name=l114 lab=vdda}
T {cross pair 9 % weaker than the diode pair keeps the output pole high} 2820 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 200 0 0 {name=MN1RS L=1 W=2.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3660 170 0 0 {name=l115 lab=x1r}
C {lab_pin.sym} 3660 230 0 0 {name=l116 lab=vssa}
C {lab_pin.sym} 3620 200 0 0 {name=l117 lab=vm}
C {lab_pin.sym} 3660 200 0 0 {name=l118 lab=vss}
T {replica, half of MN1A} 3600 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 200 0 0 {name=MN1RK L=0.5 W=2.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=l119 lab=vm}
C {lab_pin.sym} 3920 230 0 0 {name=l120 lab=x1r}
C {lab_pin.sym} 3880 200 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 3920 200 0 0 {name=l122 lab=vss}
T {replica, half of MN1KA} 3860 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 0 0 0 {name=MP1RS L=1 W=2.58 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=l123 lab=vcore}
C {lab_pin.sym} 3140 30 0 0 {name=l124 lab=vm}
C {lab_pin.sym} 3100 0 0 0 {name=l125 lab=vm}
C {lab_pin.sym} 3140 0 0 0 {name=l126 lab=vdda}
T {replica, half of MP1A} 3080 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 200 0 0 {name=MN1RD L=2 W=1.44 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 170 0 0 {name=l127 lab=vm}
C {lab_pin.sym} 4180 230 0 0 {name=l128 lab=vssa}
C {lab_pin.sym} 4140 200 0 0 {name=l129 lab=vm}
C {lab_pin.sym} 4180 200 0 0 {name=l130 lab=vss}
T {replica, half of MN1DA} 4120 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 0 0 0 {name=MP1RD L=2 W=2.6 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l131 lab=vcore}
C {lab_pin.sym} 3400 30 0 0 {name=l132 lab=vm}
C {lab_pin.sym} 3360 0 0 0 {name=l133 lab=vm}
C {lab_pin.sym} 3400 0 0 0 {name=l134 lab=vdda}
T {replica, half of MP1DA} 3340 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4420 200 0 0 {name=MN1RC L=2 W=1.41 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4440 170 0 0 {name=l135 lab=vm}
C {lab_pin.sym} 4440 230 0 0 {name=l136 lab=vssa}
C {lab_pin.sym} 4400 200 0 0 {name=l137 lab=vm}
C {lab_pin.sym} 4440 200 0 0 {name=l138 lab=vss}
T {replica, half of MN1CA} 4380 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 0 0 0 {name=MP1RC L=2 W=2.55 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 0 {name=l139 lab=vcore}
C {lab_pin.sym} 3660 30 0 0 {name=l140 lab=vm}
C {lab_pin.sym} 3620 0 0 0 {name=l141 lab=vm}
C {lab_pin.sym} 3660 0 0 0 {name=l142 lab=vdda}
T {replica, half of MP1CA} 3600 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=MBP L=1 W=2.58 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 0 {name=l143 lab=vcore}
C {lab_pin.sym} 3920 30 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 3880 0 0 0 {name=l145 lab=vm}
C {lab_pin.sym} 3920 0 0 0 {name=l146 lab=vdda}
T {a third of the signal pfet, gate on vm, feeds the column} 3860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 200 0 0 {name=MBK L=0.5 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4700 170 0 0 {name=l147 lab=vbn}
C {lab_pin.sym} 4700 230 0 0 {name=l148 lab=xb}
C {lab_pin.sym} 4660 200 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 4700 200 0 0 {name=l150 lab=vss}
T {copy of the cascode, diode-connected} 4640 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4940 200 0 0 {name=MBS L=1 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4960 170 0 0 {name=l151 lab=xb}
C {lab_pin.sym} 4960 230 0 0 {name=l152 lab=vssa}
C {lab_pin.sym} 4920 200 0 0 {name=l153 lab=xb}
C {lab_pin.sym} 4960 200 0 0 {name=l154 lab=vss}
T {copy of the signal nfet, diode-connected} 4900 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 200 0 0 {name=MSH L=0.15 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 170 0 0 {name=l155 lab=o1p}
C {lab_pin.sym} 5220 230 0 0 {name=l156 lab=o1n}
C {lab_pin.sym} 5180 200 0 0 {name=l157 lab=clamp}
C {lab_pin.sym} 5220 200 0 0 {name=l158 lab=vss}
T {shorts stage 1 while clamped, so the clamps carry common mode only} 5160 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CX1A model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l159 lab=o1p}
C {lab_pin.sym} 0 530 0 0 {name=l160 lab=in1p}
T {Cx1, 4.8 fF, the 3.6 fF of the uncascoded core scaled with the stage 1 inverter} -40 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CX1B model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l161 lab=o1n}
C {lab_pin.sym} 300 530 0 0 {name=l162 lab=in1n}
T {Cx1, 4.8 fF, the 3.6 fF of the uncascoded core scaled with the stage 1 inverter} 260 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CX2A model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 600 530 0 0 {name=l164 lab=o1n}
T {Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF} 560 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CX2B model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l165 lab=outp}
C {lab_pin.sym} 900 530 0 0 {name=l166 lab=o1p}
T {Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF} 860 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CD1A model=cap_mim_m3_1 W=51 L=51 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l167 lab=o1p}
C {lab_pin.sym} 1200 530 0 0 {name=l168 lab=o1n}
T {Cd1 half, 5.2 pF, sets the dominant pole for 49 degrees at ff and -40 C} 1160 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CD1B model=cap_mim_m3_1 W=51 L=51 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l169 lab=o1n}
C {lab_pin.sym} 1500 530 0 0 {name=l170 lab=o1p}
T {Cd1 half, plates swapped so each output sees both plates} 1460 550 0 0 0.12 0.12 {}
