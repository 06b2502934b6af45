v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=srcp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=srcn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=in1p}
C {iopin.sym} -200 120 0 0 {name=p4 lab=in1n}
C {iopin.sym} -200 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=Rinp1
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=rinp_1}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 80 0 0 {name=Rinp2
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 50 0 1 {name=l4 sig_type=std_logic lab=rinp_1}
C {lab_pin.sym} 200 110 0 1 {name=l5 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 180 80 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=Rinn1
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l7 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 500 30 0 1 {name=l8 sig_type=std_logic lab=rinn_1}
C {lab_pin.sym} 480 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 80 0 0 {name=Rinn2
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 50 0 1 {name=l10 sig_type=std_logic lab=rinn_1}
C {lab_pin.sym} 500 110 0 1 {name=l11 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 480 80 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=Rfn1
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=rfn_1}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 80 0 0 {name=Rfn2
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 50 0 1 {name=l16 sig_type=std_logic lab=rfn_1}
C {lab_pin.sym} 800 110 0 1 {name=l17 sig_type=std_logic lab=rfn_2}
C {lab_pin.sym} 780 80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 160 0 0 {name=Rfn3
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 130 0 1 {name=l19 sig_type=std_logic lab=rfn_2}
C {lab_pin.sym} 800 190 0 1 {name=l20 sig_type=std_logic lab=rfn_3}
C {lab_pin.sym} 780 160 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 240 0 0 {name=Rfn4
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 210 0 1 {name=l22 sig_type=std_logic lab=rfn_3}
C {lab_pin.sym} 800 270 0 1 {name=l23 sig_type=std_logic lab=rfn_4}
C {lab_pin.sym} 780 240 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 320 0 0 {name=Rfn5
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 290 0 1 {name=l25 sig_type=std_logic lab=rfn_4}
C {lab_pin.sym} 800 350 0 1 {name=l26 sig_type=std_logic lab=rfn_5}
C {lab_pin.sym} 780 320 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 400 0 0 {name=Rfn6
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l28 sig_type=std_logic lab=rfn_5}
C {lab_pin.sym} 800 430 0 1 {name=l29 sig_type=std_logic lab=rfn_6}
C {lab_pin.sym} 780 400 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 480 0 0 {name=Rfn7
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 450 0 1 {name=l31 sig_type=std_logic lab=rfn_6}
C {lab_pin.sym} 800 510 0 1 {name=l32 sig_type=std_logic lab=rfn_7}
C {lab_pin.sym} 780 480 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 560 0 0 {name=Rfn8
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 530 0 1 {name=l34 sig_type=std_logic lab=rfn_7}
C {lab_pin.sym} 800 590 0 1 {name=l35 sig_type=std_logic lab=rfn_8}
C {lab_pin.sym} 780 560 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 640 0 0 {name=Rfn9
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 610 0 1 {name=l37 sig_type=std_logic lab=rfn_8}
C {lab_pin.sym} 800 670 0 1 {name=l38 sig_type=std_logic lab=rfn_9}
C {lab_pin.sym} 780 640 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 720 0 0 {name=Rfn10
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 690 0 1 {name=l40 sig_type=std_logic lab=rfn_9}
C {lab_pin.sym} 800 750 0 1 {name=l41 sig_type=std_logic lab=rfn_10}
C {lab_pin.sym} 780 720 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 800 0 0 {name=Rfn11
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 770 0 1 {name=l43 sig_type=std_logic lab=rfn_10}
C {lab_pin.sym} 800 830 0 1 {name=l44 sig_type=std_logic lab=rfn_11}
C {lab_pin.sym} 780 800 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 880 0 0 {name=Rfn12
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 850 0 1 {name=l46 sig_type=std_logic lab=rfn_11}
C {lab_pin.sym} 800 910 0 1 {name=l47 sig_type=std_logic lab=rfn_12}
C {lab_pin.sym} 780 880 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=Rfp1
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 30 0 1 {name=l50 sig_type=std_logic lab=rfp_1}
C {lab_pin.sym} 1380 0 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 80 0 0 {name=Rfp2
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 50 0 1 {name=l52 sig_type=std_logic lab=rfp_1}
C {lab_pin.sym} 1400 110 0 1 {name=l53 sig_type=std_logic lab=rfp_2}
C {lab_pin.sym} 1380 80 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 160 0 0 {name=Rfp3
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 130 0 1 {name=l55 sig_type=std_logic lab=rfp_2}
C {lab_pin.sym} 1400 190 0 1 {name=l56 sig_type=std_logic lab=rfp_3}
C {lab_pin.sym} 1380 160 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 240 0 0 {name=Rfp4
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 210 0 1 {name=l58 sig_type=std_logic lab=rfp_3}
C {lab_pin.sym} 1400 270 0 1 {name=l59 sig_type=std_logic lab=rfp_4}
C {lab_pin.sym} 1380 240 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 320 0 0 {name=Rfp5
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 290 0 1 {name=l61 sig_type=std_logic lab=rfp_4}
C {lab_pin.sym} 1400 350 0 1 {name=l62 sig_type=std_logic lab=rfp_5}
C {lab_pin.sym} 1380 320 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 400 0 0 {name=Rfp6
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l64 sig_type=std_logic lab=rfp_5}
C {lab_pin.sym} 1400 430 0 1 {name=l65 sig_type=std_logic lab=rfp_6}
C {lab_pin.sym} 1380 400 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 480 0 0 {name=Rfp7
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 450 0 1 {name=l67 sig_type=std_logic lab=rfp_6}
C {lab_pin.sym} 1400 510 0 1 {name=l68 sig_type=std_logic lab=rfp_7}
C {lab_pin.sym} 1380 480 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 560 0 0 {name=Rfp8
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 530 0 1 {name=l70 sig_type=std_logic lab=rfp_7}
C {lab_pin.sym} 1400 590 0 1 {name=l71 sig_type=std_logic lab=rfp_8}
C {lab_pin.sym} 1380 560 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 640 0 0 {name=Rfp9
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 610 0 1 {name=l73 sig_type=std_logic lab=rfp_8}
C {lab_pin.sym} 1400 670 0 1 {name=l74 sig_type=std_logic lab=rfp_9}
C {lab_pin.sym} 1380 640 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 720 0 0 {name=Rfp10
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 690 0 1 {name=l76 sig_type=std_logic lab=rfp_9}
C {lab_pin.sym} 1400 750 0 1 {name=l77 sig_type=std_logic lab=rfp_10}
C {lab_pin.sym} 1380 720 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 800 0 0 {name=Rfp11
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 770 0 1 {name=l79 sig_type=std_logic lab=rfp_10}
C {lab_pin.sym} 1400 830 0 1 {name=l80 sig_type=std_logic lab=rfp_11}
C {lab_pin.sym} 1380 800 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 880 0 0 {name=Rfp12
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 850 0 1 {name=l82 sig_type=std_logic lab=rfp_11}
C {lab_pin.sym} 1400 910 0 1 {name=l83 sig_type=std_logic lab=rfp_12}
C {lab_pin.sym} 1380 880 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 960 0 0 {name=Rfn13a
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 930 0 1 {name=l85 sig_type=std_logic lab=rfn_12}
C {lab_pin.sym} 800 990 0 1 {name=l86 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 780 960 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 960 0 0 {name=Rfp13a
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 930 0 1 {name=l88 sig_type=std_logic lab=rfp_12}
C {lab_pin.sym} 1400 990 0 1 {name=l89 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 1380 960 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 960 0 0 {name=Rfn13b
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 930 0 1 {name=l91 sig_type=std_logic lab=rfn_12}
C {lab_pin.sym} 920 990 0 1 {name=l92 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 900 960 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 960 0 0 {name=Rfp13b
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 930 0 1 {name=l94 sig_type=std_logic lab=rfp_12}
C {lab_pin.sym} 1520 990 0 1 {name=l95 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 1500 960 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 960 0 0 {name=Rfn13c
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 930 0 1 {name=l97 sig_type=std_logic lab=rfn_12}
C {lab_pin.sym} 1040 990 0 1 {name=l98 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 1020 960 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 960 0 0 {name=Rfp13c
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 930 0 1 {name=l100 sig_type=std_logic lab=rfp_12}
C {lab_pin.sym} 1640 990 0 1 {name=l101 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 1620 960 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 960 0 0 {name=Rfn13d
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 930 0 1 {name=l103 sig_type=std_logic lab=rfn_12}
C {lab_pin.sym} 1160 990 0 1 {name=l104 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 1140 960 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 960 0 0 {name=Rfp13d
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 930 0 1 {name=l106 sig_type=std_logic lab=rfp_12}
C {lab_pin.sym} 1760 990 0 1 {name=l107 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 1740 960 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1120 0 0 {name=Rfn13e
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1090 0 1 {name=l900 sig_type=std_logic lab=rfn_12}
C {lab_pin.sym} 800 1150 0 1 {name=l901 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 780 1120 0 0 {name=l902 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 1120 0 0 {name=Rfn13f
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 1090 0 1 {name=l903 sig_type=std_logic lab=rfn_12}
C {lab_pin.sym} 920 1150 0 1 {name=l904 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 900 1120 0 0 {name=l905 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1120 0 0 {name=Rfp13e
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1090 0 1 {name=l906 sig_type=std_logic lab=rfp_12}
C {lab_pin.sym} 1400 1150 0 1 {name=l907 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 1380 1120 0 0 {name=l908 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 1120 0 0 {name=Rfp13f
L=3.135
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 1090 0 1 {name=l909 sig_type=std_logic lab=rfp_12}
C {lab_pin.sym} 1520 1150 0 1 {name=l910 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 1500 1120 0 0 {name=l911 sig_type=std_logic lab=vss}
C {capa.sym} 200 260 0 0 {name=C1
m=1
value=5f}
C {lab_pin.sym} 200 230 0 1 {name=l109 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 200 290 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 500 260 0 0 {name=C2
m=1
value=5f}
C {lab_pin.sym} 500 230 0 1 {name=l111 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 500 290 0 1 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire loads} 160 340 0 0 0.2 0.2 {}
T {Rin, 2 units (2 kohm), so that Rs + Rin is 3 kohm with the 1 kohm source
and the network's noise stays near 11 nV/rtHz} 160 -300 0 0 0.2 0.2 {}
T {Rin, as Rinp} 480 -80 0 0 0.2 0.2 {}
T {Rf, 12 units and a sixth for a gain of four over Rs + Rin.
One unit more or less moves Rf and the gain by 8 %} 760 -200 0 0 0.2 0.2 {}
T {Rf, as Rfn} 1380 -80 0 0 0.2 0.2 {}
T {unit 1 kohm at tt, W 1.41 for matching, L 3.135 sets the value} -200 -380 0 0 0.2 0.2 {}
T {srcp drives in1p, the node that outn feeds back to, so outp follows srcp} -200 -420 0 0 0.2 0.2 {}
T {six units in parallel add the sixth of a unit that centres the gain at 4.00
for the loop gain of the cascoded core at tt, by the rule in doc/umbra_rnet.rst} 760 1020 0 0 0.2 0.2 {}
