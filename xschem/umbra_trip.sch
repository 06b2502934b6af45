v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vcore}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vm}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} -200 160 0 0 {name=p5 lab=en}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {enable} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Minv_p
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {enable inverter; L 0.5 keeps its leakage low in either state} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Minv_n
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
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {drives two small gates} 70 150 0 0 0.2 0.2 {}
T {bias} 800 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mbias_sw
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {opens the bias branch when disabled} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 160 0 0 {name=Rbias1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 130 0 1 {name=lr1t sig_type=std_logic lab=rtop}
C {lab_pin.sym} 820 190 0 1 {name=lr1b sig_type=std_logic lab=rbias_1}
C {lab_pin.sym} 800 160 0 0 {name=lr1s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1160 0 0 {name=Rbias2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 1130 0 1 {name=lr2t sig_type=std_logic lab=rbias_1}
C {lab_pin.sym} 980 1190 0 1 {name=lr2b sig_type=std_logic lab=rbias_2}
C {lab_pin.sym} 960 1160 0 0 {name=lr2s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 1160 0 0 {name=Rbias3
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1140 1130 0 1 {name=lr3t sig_type=std_logic lab=rbias_2}
C {lab_pin.sym} 1140 1190 0 1 {name=lr3b sig_type=std_logic lab=rbias_3}
C {lab_pin.sym} 1120 1160 0 0 {name=lr3s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1160 0 0 {name=Rbias4
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 1130 0 1 {name=lr4t sig_type=std_logic lab=rbias_3}
C {lab_pin.sym} 1300 1190 0 1 {name=lr4b sig_type=std_logic lab=rbias_4}
C {lab_pin.sym} 1280 1160 0 0 {name=lr4s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 1160 0 0 {name=Rbias5
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 1130 0 1 {name=lr5t sig_type=std_logic lab=rbias_4}
C {lab_pin.sym} 1460 1190 0 1 {name=lr5b sig_type=std_logic lab=bias}
C {lab_pin.sym} 1440 1160 0 0 {name=lr5s sig_type=std_logic lab=vss}
T {five units of high_po, about 190 kohm: 3.3 uA at typical;
xhigh_po gave false operating points in ngspice} 870 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=Mbias
L=2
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
C {lab_pin.sym} 820 290 0 1 {name=l16 sig_type=std_logic lab=bias}
C {lab_pin.sym} 780 320 0 0 {name=l17 sig_type=std_logic lab=bias}
C {lab_pin.sym} 820 350 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l19 sig_type=std_logic lab=vss}
T {diode of the tail mirror; L 2 for a long-channel mirror} 870 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=Mbias_off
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
C {lab_pin.sym} 820 450 0 1 {name=l20 sig_type=std_logic lab=bias}
C {lab_pin.sym} 780 480 0 0 {name=l21 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 820 510 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l23 sig_type=std_logic lab=vss}
T {holds the tail off when disabled} 870 470 0 0 0.2 0.2 {}
T {error amplifier} 1700 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 480 0 0 {name=Mtail
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 450 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 480 0 0 {name=l25 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1720 510 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 480 0 1 {name=l27 sig_type=std_logic lab=vss}
T {twice the bias: 5.6 uA at typical} 1770 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 320 0 0 {name=Mpair_vm
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 290 0 1 {name=l28 sig_type=std_logic lab=dvm}
C {lab_pin.sym} 1480 320 0 0 {name=l29 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1520 350 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 320 0 1 {name=l31 sig_type=std_logic lab=vss}
T {lvt leaves the tail 0.14 to 0.2 V with the inputs at vmid;
16 / 2 um in all, four times the area for
the regulated trip point's error over mismatch} 1570 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 320 0 0 {name=Mpair_ref
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 290 0 1 {name=l32 sig_type=std_logic lab=dref}
C {lab_pin.sym} 1980 320 0 0 {name=l33 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2020 350 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 320 0 1 {name=l35 sig_type=std_logic lab=vss}
T {as Mpair_vm} 2070 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=Mload_vm
L=2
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
C {lab_pin.sym} 1520 -30 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l37 sig_type=std_logic lab=dvm}
C {lab_pin.sym} 1520 30 0 1 {name=l38 sig_type=std_logic lab=dvm}
C {lab_pin.sym} 1520 0 0 1 {name=l39 sig_type=std_logic lab=vdda}
T {lvt keeps the pair out of triode; L 2 halves the error that
the finite gain leaves at vm (3.2 to 1.7 mV at ff, -40 C)} 1570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Mload_ref
L=2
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
C {lab_pin.sym} 2020 -30 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 0 0 0 {name=l41 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2020 30 0 1 {name=l42 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2020 0 0 1 {name=l43 sig_type=std_logic lab=vdda}
T {as Mload_vm} 2070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=Mout_p
L=2
W=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2520 -30 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 0 0 0 {name=l45 sig_type=std_logic lab=dvm}
C {lab_pin.sym} 2520 30 0 1 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2520 0 0 1 {name=l47 sig_type=std_logic lab=vdda}
T {3 times the pair: 17 uA slews the gate at 5.6 V/us} 2570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=Mfold_p
L=2
W=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 0 0 0 {name=l49 sig_type=std_logic lab=dref}
C {lab_pin.sym} 3020 30 0 1 {name=l50 sig_type=std_logic lab=fold}
C {lab_pin.sym} 3020 0 0 1 {name=l51 sig_type=std_logic lab=vdda}
T {as Mout_p, from the vmid side} 3070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=Mfold_n
L=2
W=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 290 0 1 {name=l52 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2980 320 0 0 {name=l53 sig_type=std_logic lab=fold}
C {lab_pin.sym} 3020 350 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 320 0 1 {name=l55 sig_type=std_logic lab=vss}
T {mirror of the vmid side, L 2 as the loads} 3070 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=Mout_n
L=2
W=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 290 0 1 {name=l56 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2480 320 0 0 {name=l57 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2520 350 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 320 0 1 {name=l59 sig_type=std_logic lab=vss}
T {sinks the vmid side into the gate; pulls it to vss when vm is below vmid} 2570 310 0 0 0.2 0.2 {}
T {header} 3600 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=Mgate_off
L=0.15
W=1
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
C {lab_pin.sym} 3620 -30 0 1 {name=l60 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3580 0 0 0 {name=l61 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3620 30 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l63 sig_type=std_logic lab=vss}
T {holds the header on when disabled, so that vcore rises with vdda} 3670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 320 0 0 {name=Mheader
L=0.15
W=2000
nf=200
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
C {lab_pin.sym} 3620 290 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3580 320 0 0 {name=l65 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3620 350 0 1 {name=l66 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 3620 320 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {fully on: 1.5 mV at ss, -40 C and 2.5 mV at sf, -40 C;
L 0.15 for the least gate per siemens} 3670 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 640 0 0 {name=Ccomp model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 610 0 1 {name=l68 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3600 670 0 1 {name=l69 sig_type=std_logic lab=vdda}
T {1.25 pF beside 1.7 pF of header gate sets the
dominant pole: 54 degrees or more over the grid} 3670 630 0 0 0.2 0.2 {}
C {capa.sym} 3600 900 0 0 {name=Cw_gate
m=1
value=20f}
C {lab_pin.sym} 3600 870 0 1 {name=l70 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3600 930 0 1 {name=l71 sig_type=std_logic lab=vss}
T {estimated wire load} 3630 890 0 0 0.2 0.2 {}
