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
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=clamp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1A L=1 W=2.76 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=o1n}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=in1p}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdda}
T {5.5 x nfet, above the 3.6 of the loads, holds the full-scale output common mode near vmid} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1A L=1 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=o1n}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=in1p}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {stage 1 signal, L 1 for gm/gds near 70, W sets gm1 near 1.1 mS with its pfet} -40 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP1B L=1 W=2.76 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 280 30 0 0 {name=l18 lab=o1p}
C {lab_pin.sym} 240 0 0 0 {name=l19 lab=in1n}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=vdda}
T {5.5 x nfet, above the 3.6 of the loads, holds the full-scale output common mode near vmid} 220 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=MN1B L=1 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l21 lab=o1p}
C {lab_pin.sym} 280 230 0 0 {name=l22 lab=vssa}
C {lab_pin.sym} 240 200 0 0 {name=l23 lab=in1n}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=vss}
T {stage 1 signal, L 1 for gm/gds near 70, W sets gm1 near 1.1 mS with its pfet} 220 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP1DA L=1 W=3.64 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 540 30 0 0 {name=l26 lab=o1n}
C {lab_pin.sym} 500 0 0 0 {name=l27 lab=o1n}
C {lab_pin.sym} 540 0 0 0 {name=l28 lab=vdda}
T {diode load, 3.6 x its nfet} 480 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MN1DA L=1 W=0.51 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=o1n}
C {lab_pin.sym} 540 230 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 500 200 0 0 {name=l31 lab=o1n}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
T {diode load, 0.505 of the signal nfet} 480 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP1DB L=1 W=3.64 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=o1p}
C {lab_pin.sym} 760 0 0 0 {name=l35 lab=o1p}
C {lab_pin.sym} 800 0 0 0 {name=l36 lab=vdda}
T {diode load, 3.6 x its nfet} 740 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MN1DB L=1 W=0.51 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=o1p}
C {lab_pin.sym} 800 230 0 0 {name=l38 lab=vssa}
C {lab_pin.sym} 760 200 0 0 {name=l39 lab=o1p}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
T {diode load, 0.505 of the signal nfet} 740 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP1CA L=1 W=3.56 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 1060 30 0 0 {name=l42 lab=o1n}
C {lab_pin.sym} 1020 0 0 0 {name=l43 lab=o1p}
C {lab_pin.sym} 1060 0 0 0 {name=l44 lab=vdda}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1000 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MN1CA L=1 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l45 lab=o1n}
C {lab_pin.sym} 1060 230 0 0 {name=l46 lab=vssa}
C {lab_pin.sym} 1020 200 0 0 {name=l47 lab=o1p}
C {lab_pin.sym} 1060 200 0 0 {name=l48 lab=vss}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1000 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP1CB L=1 W=3.56 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 1320 30 0 0 {name=l50 lab=o1p}
C {lab_pin.sym} 1280 0 0 0 {name=l51 lab=o1n}
C {lab_pin.sym} 1320 0 0 0 {name=l52 lab=vdda}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MN1CB L=1 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=o1p}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=vssa}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=o1n}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
T {cross pair 2 % weaker than the diode pair for the latch margin} 1260 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MP2A L=1 W=4.81 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1580 30 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1540 0 0 0 {name=l59 lab=o1n}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=vdda}
T {5.5 x nfet puts the output common mode near vmid at every corner} 1520 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MN2A L=1 W=4.38 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1580 230 0 0 {name=l62 lab=vssa}
C {lab_pin.sym} 1540 200 0 0 {name=l63 lab=o1n}
C {lab_pin.sym} 1580 200 0 0 {name=l64 lab=vss}
T {stage 2 signal, L 1 as in stage 1, so that the trip points of both stages track} 1520 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MP2B L=1 W=4.81 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1840 30 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 1800 0 0 0 {name=l67 lab=o1p}
C {lab_pin.sym} 1840 0 0 0 {name=l68 lab=vdda}
T {5.5 x nfet puts the output common mode near vmid at every corner} 1780 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 200 0 0 {name=MN2B L=1 W=4.38 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1840 230 0 0 {name=l70 lab=vssa}
C {lab_pin.sym} 1800 200 0 0 {name=l71 lab=o1p}
C {lab_pin.sym} 1840 200 0 0 {name=l72 lab=vss}
T {stage 2 signal, L 1 as in stage 1, so that the trip points of both stages track} 1780 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MP2DA L=1 W=4.0 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 2100 30 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 2060 0 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 2100 0 0 0 {name=l76 lab=vdda}
T {diode load, 0.5 of the signal pfet} 2040 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 200 0 0 {name=MN2DA L=1 W=4.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 2100 230 0 0 {name=l78 lab=vssa}
C {lab_pin.sym} 2060 200 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 2100 200 0 0 {name=l80 lab=vss}
T {diode load, 0.525 of the signal nfet} 2040 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MP2DB L=1 W=4.0 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 2360 30 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 2320 0 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 2360 0 0 0 {name=l84 lab=vdda}
T {diode load, 0.5 of the signal pfet} 2300 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 200 0 0 {name=MN2DB L=1 W=4.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 2360 230 0 0 {name=l86 lab=vssa}
C {lab_pin.sym} 2320 200 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 2360 200 0 0 {name=l88 lab=vss}
T {diode load, 0.525 of the signal nfet} 2300 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MP2CA L=1 W=3.62 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 2620 30 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 2580 0 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 2620 0 0 0 {name=l92 lab=vdda}
T {cross pair 10 % weaker than the diode pair keeps the output pole high} 2560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MN2CA L=1 W=4.16 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 2620 230 0 0 {name=l94 lab=vssa}
C {lab_pin.sym} 2580 200 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 2620 200 0 0 {name=l96 lab=vss}
T {cross pair 10 % weaker than the diode pair keeps the output pole high} 2560 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 0 0 0 {name=MP2CB L=1 W=3.62 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 2880 30 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 2840 0 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 2880 0 0 0 {name=l100 lab=vdda}
T {cross pair 10 % weaker than the diode pair keeps the output pole high} 2820 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 200 0 0 {name=MN2CB L=1 W=4.16 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 2880 230 0 0 {name=l102 lab=vssa}
C {lab_pin.sym} 2840 200 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 2880 200 0 0 {name=l104 lab=vss}
T {cross pair 10 % weaker than the diode pair keeps the output pole high} 2820 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 200 0 0 {name=MSH L=0.15 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 170 0 0 {name=l105 lab=o1p}
C {lab_pin.sym} 3140 230 0 0 {name=l106 lab=o1n}
C {lab_pin.sym} 3100 200 0 0 {name=l107 lab=clamp}
C {lab_pin.sym} 3140 200 0 0 {name=l108 lab=vss}
T {shorts stage 1 while clamped, so the clamps carry common mode only} 3080 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CX1A model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l109 lab=o1p}
C {lab_pin.sym} 0 530 0 0 {name=l110 lab=in1p}
T {Cx1 starts at Cgd of the stage 1 inverter, 3.2 fF} -40 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CX1B model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l111 lab=o1n}
C {lab_pin.sym} 300 530 0 0 {name=l112 lab=in1n}
T {Cx1 starts at Cgd of the stage 1 inverter, 3.2 fF} 260 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CX2A model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 600 530 0 0 {name=l114 lab=o1n}
T {Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF} 560 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CX2B model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 900 530 0 0 {name=l116 lab=o1p}
T {Cx2 starts at Cgd of the stage 2 inverter, 13.4 fF} 860 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CD1A model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l117 lab=o1p}
C {lab_pin.sym} 1200 530 0 0 {name=l118 lab=o1n}
T {Cd1 half, 4.6 pF, sets the dominant pole} 1160 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CD1B model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l119 lab=o1n}
C {lab_pin.sym} 1500 530 0 0 {name=l120 lab=o1p}
T {Cd1 half, plates swapped so each output sees both plates} 1460 550 0 0 0.12 0.12 {}
