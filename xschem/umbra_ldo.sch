v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 70 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 100 0 0 {name=p3 lab=vref}
C {iopin.sym} 40 130 0 0 {name=p4 lab=vdda}
C {ipin.sym} 40 160 0 0 {name=p5 lab=sense}
C {ipin.sym} 40 190 0 0 {name=p6 lab=ldo_en}
T {enable inverse} 160 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Minv_p
L=0.5
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l8 sig_type=std_logic lab=ldo_en}
C {lab_pin.sym} 220 330 0 1 {name=l9 sig_type=std_logic lab=ldo_en_b}
C {lab_pin.sym} 220 300 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {L 0.5 keeps leakage low in either state} 270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=Minv_n
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 1 {name=l11 sig_type=std_logic lab=ldo_en_b}
C {lab_pin.sym} 180 460 0 0 {name=l12 sig_type=std_logic lab=ldo_en}
C {lab_pin.sym} 220 490 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l14 sig_type=std_logic lab=vss}
T {minimum width, drives two small gates} 270 450 0 0 0.2 0.2 {}
T {bias} 660 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mbias_sw
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l16 sig_type=std_logic lab=ldo_en_b}
C {lab_pin.sym} 720 330 0 1 {name=l17 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 720 300 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {opens the bias branch when disabled, L
0.5 for low off-current} 770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 460 0 0 {name=Rbias1
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 430 0 1 {name=l19 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 720 490 0 1 {name=l20 sig_type=std_logic lab=bias_r1}
C {lab_pin.sym} 700 460 0 0 {name=l21 sig_type=std_logic lab=vss}
T {12 units as in the divider, 3.4 to 6.2
uA over corners} 1040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 550 0 0 {name=Rbias2
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 520 0 1 {name=l22 sig_type=std_logic lab=bias_r1}
C {lab_pin.sym} 720 580 0 1 {name=l23 sig_type=std_logic lab=bias_r2}
C {lab_pin.sym} 700 550 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 640 0 0 {name=Rbias3
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 610 0 1 {name=l25 sig_type=std_logic lab=bias_r2}
C {lab_pin.sym} 720 670 0 1 {name=l26 sig_type=std_logic lab=bias_r3}
C {lab_pin.sym} 700 640 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 730 0 0 {name=Rbias4
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 700 0 1 {name=l28 sig_type=std_logic lab=bias_r3}
C {lab_pin.sym} 720 760 0 1 {name=l29 sig_type=std_logic lab=bias_r4}
C {lab_pin.sym} 700 730 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 820 0 0 {name=Rbias5
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 790 0 1 {name=l31 sig_type=std_logic lab=bias_r4}
C {lab_pin.sym} 720 850 0 1 {name=l32 sig_type=std_logic lab=bias_r5}
C {lab_pin.sym} 700 820 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 910 0 0 {name=Rbias6
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 880 0 1 {name=l34 sig_type=std_logic lab=bias_r5}
C {lab_pin.sym} 720 940 0 1 {name=l35 sig_type=std_logic lab=bias_r6}
C {lab_pin.sym} 700 910 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 460 0 0 {name=Rbias7
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 430 0 1 {name=l37 sig_type=std_logic lab=bias_r6}
C {lab_pin.sym} 940 490 0 1 {name=l38 sig_type=std_logic lab=bias_r7}
C {lab_pin.sym} 920 460 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 550 0 0 {name=Rbias8
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 520 0 1 {name=l40 sig_type=std_logic lab=bias_r7}
C {lab_pin.sym} 940 580 0 1 {name=l41 sig_type=std_logic lab=bias_r8}
C {lab_pin.sym} 920 550 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 640 0 0 {name=Rbias9
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 610 0 1 {name=l43 sig_type=std_logic lab=bias_r8}
C {lab_pin.sym} 940 670 0 1 {name=l44 sig_type=std_logic lab=bias_r9}
C {lab_pin.sym} 920 640 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 730 0 0 {name=Rbias10
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 700 0 1 {name=l46 sig_type=std_logic lab=bias_r9}
C {lab_pin.sym} 940 760 0 1 {name=l47 sig_type=std_logic lab=bias_r10}
C {lab_pin.sym} 920 730 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 820 0 0 {name=Rbias11
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 790 0 1 {name=l49 sig_type=std_logic lab=bias_r10}
C {lab_pin.sym} 940 850 0 1 {name=l50 sig_type=std_logic lab=bias_r11}
C {lab_pin.sym} 920 820 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 910 0 0 {name=Rbias12
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 880 0 1 {name=l52 sig_type=std_logic lab=bias_r11}
C {lab_pin.sym} 940 940 0 1 {name=l53 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 910 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=Mbias
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1070 0 1 {name=l55 sig_type=std_logic lab=bias}
C {lab_pin.sym} 680 1100 0 0 {name=l56 sig_type=std_logic lab=bias}
C {lab_pin.sym} 720 1130 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1100 0 1 {name=l58 sig_type=std_logic lab=vss}
T {unit of the tail mirror} 770 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=Mbias_off
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1070 0 1 {name=l59 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1180 1100 0 0 {name=l60 sig_type=std_logic lab=ldo_en_b}
C {lab_pin.sym} 1220 1130 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {holds the tail off when disabled} 1270 1090 0 0 0.2 0.2 {}
C {capa.sym} 720 1300 0 0 {name=Cw_bias
m=1
value=5f}
C {lab_pin.sym} 720 1270 0 1 {name=l63 sig_type=std_logic lab=bias}
C {lab_pin.sym} 720 1330 0 1 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load} 750 1290 0 0 0.2 0.2 {}
T {error amplifier} 1460 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=Mmirror_in
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l66 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 330 0 1 {name=l67 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 300 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {lvt for headroom at 1.62 V and -40 C} 1570 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=Mmirror_out
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l70 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2020 330 0 1 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 300 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {L 1 keeps the mirror pole above 100 MHz} 2070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 560 0 0 {name=Mpair_fb
L=1
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 530 0 1 {name=l73 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1480 560 0 0 {name=l74 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1520 590 0 1 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 560 0 1 {name=l76 sig_type=std_logic lab=vss}
T {gm 80 uS sets the crossover near 5.5
MHz at 0.3 mA} 1570 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 560 0 0 {name=Mpair_ref
L=1
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 530 0 1 {name=l77 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1980 560 0 0 {name=l78 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 590 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 560 0 1 {name=l80 sig_type=std_logic lab=vss}
T {lvt, so the tail keeps 0.1 V at slow} 2070 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 820 0 0 {name=Mtail
L=1
W=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 790 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1730 820 0 0 {name=l82 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1770 850 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 820 0 1 {name=l84 sig_type=std_logic lab=vss}
T {6 bias units, 18 to 30 uA, slews the
gate at 2.5 V/us at slow} 1820 810 0 0 0.2 0.2 {}
T {pass device} 2460 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=Mgate_off
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 270 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 300 0 0 {name=l86 sig_type=std_logic lab=ldo_en}
C {lab_pin.sym} 2520 330 0 1 {name=l87 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2520 300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {pulls the gate to vdd when disabled} 2570 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 300 0 0 {name=Mpass
L=0.15
W=5
nf=1
mult=300
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3020 270 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 300 0 0 {name=l90 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3020 330 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3020 300 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {hvt at L 0.15 leaks 3 nA at fast and 85
C, 1500 um for 113 mV dropout at slow} 3070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 620 0 0 {name=Cgate model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 590 0 1 {name=l93 sig_type=std_logic lab=gate_zero}
C {lab_pin.sym} 2520 650 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {5 pF, dominant pole, gate follows vdd
above the crossover} 2590 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 620 0 0 {name=Cout model=cap_mim_m3_1 W=35 L=35 MF=4 spiceprefix=X}
C {lab_pin.sym} 3020 590 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3020 650 0 1 {name=l96 sig_type=std_logic lab=vss}
T {10 pF on vdda} 3090 610 0 0 0.2 0.2 {}
C {capa.sym} 2520 900 0 0 {name=Cw_gate
m=1
value=20f}
C {lab_pin.sym} 2520 870 0 1 {name=l97 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2520 930 0 1 {name=l98 sig_type=std_logic lab=vss}
T {estimated wire load} 2550 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 1100 0 0 {name=Rzero
L=6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2520 1070 0 1 {name=l147 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2520 1130 0 1 {name=l148 sig_type=std_logic lab=gate_zero}
C {lab_pin.sym} 2500 1100 0 0 {name=l149 sig_type=std_logic lab=vss}
T {3.35 kohm, zero with Cgate at 9.4 MHz,
near the output pole at sf and -40 C} 2590 1090 0 0 0.2 0.2 {}
T {feedback divider} 3510 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3550 300 0 0 {name=Rtop1
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 270 0 1 {name=l99 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3550 330 0 1 {name=l100 sig_type=std_logic lab=div_t1}
C {lab_pin.sym} 3530 300 0 0 {name=l101 sig_type=std_logic lab=vss}
T {5 over 9 units of 19.4 kohm set 1.4 V
from 0.9 V, 5 uA} 3510 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3550 390 0 0 {name=Rtop2
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 360 0 1 {name=l102 sig_type=std_logic lab=div_t1}
C {lab_pin.sym} 3550 420 0 1 {name=l103 sig_type=std_logic lab=div_t2}
C {lab_pin.sym} 3530 390 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3550 480 0 0 {name=Rtop3
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 450 0 1 {name=l105 sig_type=std_logic lab=div_t2}
C {lab_pin.sym} 3550 510 0 1 {name=l106 sig_type=std_logic lab=div_t3}
C {lab_pin.sym} 3530 480 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3550 570 0 0 {name=Rtop4
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 540 0 1 {name=l108 sig_type=std_logic lab=div_t3}
C {lab_pin.sym} 3550 600 0 1 {name=l109 sig_type=std_logic lab=div_t4}
C {lab_pin.sym} 3530 570 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3550 660 0 0 {name=Rtop5
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 630 0 1 {name=l111 sig_type=std_logic lab=div_t4}
C {lab_pin.sym} 3550 690 0 1 {name=l112 sig_type=std_logic lab=fb}
C {lab_pin.sym} 3530 660 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3850 300 0 0 {name=Rbot1
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3850 270 0 1 {name=l114 sig_type=std_logic lab=fb}
C {lab_pin.sym} 3850 330 0 1 {name=l115 sig_type=std_logic lab=div_b1}
C {lab_pin.sym} 3830 300 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3850 390 0 0 {name=Rbot2
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3850 360 0 1 {name=l117 sig_type=std_logic lab=div_b1}
C {lab_pin.sym} 3850 420 0 1 {name=l118 sig_type=std_logic lab=div_b2}
C {lab_pin.sym} 3830 390 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3850 480 0 0 {name=Rbot3
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3850 450 0 1 {name=l120 sig_type=std_logic lab=div_b2}
C {lab_pin.sym} 3850 510 0 1 {name=l121 sig_type=std_logic lab=div_b3}
C {lab_pin.sym} 3830 480 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3850 570 0 0 {name=Rbot4
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3850 540 0 1 {name=l123 sig_type=std_logic lab=div_b3}
C {lab_pin.sym} 3850 600 0 1 {name=l124 sig_type=std_logic lab=div_b4}
C {lab_pin.sym} 3830 570 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3850 660 0 0 {name=Rbot5
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3850 630 0 1 {name=l126 sig_type=std_logic lab=div_b4}
C {lab_pin.sym} 3850 690 0 1 {name=l127 sig_type=std_logic lab=div_b5}
C {lab_pin.sym} 3830 660 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4070 300 0 0 {name=Rbot6
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 4070 270 0 1 {name=l129 sig_type=std_logic lab=div_b5}
C {lab_pin.sym} 4070 330 0 1 {name=l130 sig_type=std_logic lab=div_b6}
C {lab_pin.sym} 4050 300 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4070 390 0 0 {name=Rbot7
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 4070 360 0 1 {name=l132 sig_type=std_logic lab=div_b6}
C {lab_pin.sym} 4070 420 0 1 {name=l133 sig_type=std_logic lab=div_b7}
C {lab_pin.sym} 4050 390 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4070 480 0 0 {name=Rbot8
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 4070 450 0 1 {name=l135 sig_type=std_logic lab=div_b7}
C {lab_pin.sym} 4070 510 0 1 {name=l136 sig_type=std_logic lab=div_b8}
C {lab_pin.sym} 4050 480 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4070 570 0 0 {name=Rbot9
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 4070 540 0 1 {name=l138 sig_type=std_logic lab=div_b8}
C {lab_pin.sym} 4070 600 0 1 {name=l139 sig_type=std_logic lab=div_bot}
C {lab_pin.sym} 4050 570 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4050 820 0 0 {name=Mdiv_sw
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4070 790 0 1 {name=l141 sig_type=std_logic lab=div_bot}
C {lab_pin.sym} 4030 820 0 0 {name=l142 sig_type=std_logic lab=ldo_en}
C {lab_pin.sym} 4070 850 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4070 820 0 1 {name=l144 sig_type=std_logic lab=vss}
T {opens the divider when disabled, 0.5
kohm against 175 kohm} 4120 810 0 0 0.2 0.2 {}
C {capa.sym} 3550 900 0 0 {name=Cw_fb
m=1
value=5f}
C {lab_pin.sym} 3550 870 0 1 {name=l145 sig_type=std_logic lab=fb}
C {lab_pin.sym} 3550 930 0 1 {name=l146 sig_type=std_logic lab=vss}
T {estimated wire load} 3580 890 0 0 0.2 0.2 {}
