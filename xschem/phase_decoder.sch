v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=code1}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=sel0}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=sel1}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=sel2}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=sel3}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=vss}
T {code inputs: both polarities from buffers, so a pin drives one gate pair} -400 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MN_code0_in L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 220 0 1 {name=l1 lab=code0_bar}
C {devices/lab_pin.sym} -320 250 0 0 {name=l2 lab=code0}
C {devices/lab_pin.sym} -280 280 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 250 0 1 {name=l4 lab=vss}
T {one gate pair on the 1 kohm pin} -360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 250 0 0 {name=MP_code0_in L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 280 0 1 {name=l5 lab=code0_bar}
C {devices/lab_pin.sym} 100 250 0 0 {name=l6 lab=code0}
C {devices/lab_pin.sym} 140 220 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 140 250 0 1 {name=l8 lab=vdd}
T {2:1 for a centred threshold} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 250 0 0 {name=MN_code0_true L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 220 0 1 {name=l9 lab=code0_true}
C {devices/lab_pin.sym} 520 250 0 0 {name=l10 lab=code0_bar}
C {devices/lab_pin.sym} 560 280 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 560 250 0 1 {name=l12 lab=vss}
T {drives two nand inputs} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 250 0 0 {name=MP_code0_true L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 280 0 1 {name=l13 lab=code0_true}
C {devices/lab_pin.sym} 940 250 0 0 {name=l14 lab=code0_bar}
C {devices/lab_pin.sym} 980 220 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 980 250 0 1 {name=l16 lab=vdd}
T {2:1 for equal edges} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 250 0 0 {name=MN_code1_in L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l17 lab=code1_bar}
C {devices/lab_pin.sym} 1360 250 0 0 {name=l18 lab=code1}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l20 lab=vss}
T {one gate pair on the 1 kohm pin} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MP_code1_in L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l21 lab=code1_bar}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l22 lab=code1}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l24 lab=vdd}
T {2:1 for a centred threshold} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 250 0 0 {name=MN_code1_true L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 220 0 1 {name=l25 lab=code1_true}
C {devices/lab_pin.sym} 2200 250 0 0 {name=l26 lab=code1_bar}
C {devices/lab_pin.sym} 2240 280 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2240 250 0 1 {name=l28 lab=vss}
T {drives two nand inputs} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 250 0 0 {name=MP_code1_true L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 280 0 1 {name=l29 lab=code1_true}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l30 lab=code1_bar}
C {devices/lab_pin.sym} 2660 220 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2660 250 0 1 {name=l32 lab=vdd}
T {2:1 for equal edges} 2580 300 0 0 0.2 0.2 {}
T {sel0: nand and select driver} -400 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 590 0 0 {name=MN_select0_high L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 560 0 1 {name=l33 lab=select0_bar}
C {devices/lab_pin.sym} -320 590 0 0 {name=l34 lab=code1_bar}
C {devices/lab_pin.sym} -280 620 0 1 {name=l35 lab=select0_stack}
C {devices/lab_pin.sym} -280 590 0 1 {name=l36 lab=vss}
T {series pair at twice the width} -360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 590 0 0 {name=MN_select0_low L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 560 0 1 {name=l37 lab=select0_stack}
C {devices/lab_pin.sym} 100 590 0 0 {name=l38 lab=code0_bar}
C {devices/lab_pin.sym} 140 620 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 140 590 0 1 {name=l40 lab=vss}
T {series pair at twice the width} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 590 0 0 {name=MP_select0_high L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 620 0 1 {name=l41 lab=select0_bar}
C {devices/lab_pin.sym} 520 590 0 0 {name=l42 lab=code1_bar}
C {devices/lab_pin.sym} 560 560 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 560 590 0 1 {name=l44 lab=vdd}
T {drives one driver gate} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 590 0 0 {name=MP_select0_low L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 620 0 1 {name=l45 lab=select0_bar}
C {devices/lab_pin.sym} 940 590 0 0 {name=l46 lab=code0_bar}
C {devices/lab_pin.sym} 980 560 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 980 590 0 1 {name=l48 lab=vdd}
T {drives one driver gate} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 590 0 0 {name=MN_select0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 560 0 1 {name=l49 lab=sel0}
C {devices/lab_pin.sym} 1360 590 0 0 {name=l50 lab=select0_bar}
C {devices/lab_pin.sym} 1400 620 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l52 lab=vss}
T {0.85 pf, settles in about 1 ns} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 590 0 0 {name=MP_select0 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l53 lab=sel0}
C {devices/lab_pin.sym} 1780 590 0 0 {name=l54 lab=select0_bar}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l56 lab=vdd}
T {2.5x the nmos for equal edges} 1740 640 0 0 0.2 0.2 {}
T {sel1: nand and select driver} -400 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 930 0 0 {name=MN_select1_high L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 900 0 1 {name=l57 lab=select1_bar}
C {devices/lab_pin.sym} -320 930 0 0 {name=l58 lab=code1_bar}
C {devices/lab_pin.sym} -280 960 0 1 {name=l59 lab=select1_stack}
C {devices/lab_pin.sym} -280 930 0 1 {name=l60 lab=vss}
T {series pair at twice the width} -360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 930 0 0 {name=MN_select1_low L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 900 0 1 {name=l61 lab=select1_stack}
C {devices/lab_pin.sym} 100 930 0 0 {name=l62 lab=code0_true}
C {devices/lab_pin.sym} 140 960 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 140 930 0 1 {name=l64 lab=vss}
T {series pair at twice the width} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 930 0 0 {name=MP_select1_high L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 960 0 1 {name=l65 lab=select1_bar}
C {devices/lab_pin.sym} 520 930 0 0 {name=l66 lab=code1_bar}
C {devices/lab_pin.sym} 560 900 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 560 930 0 1 {name=l68 lab=vdd}
T {drives one driver gate} 480 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 930 0 0 {name=MP_select1_low L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 960 0 1 {name=l69 lab=select1_bar}
C {devices/lab_pin.sym} 940 930 0 0 {name=l70 lab=code0_true}
C {devices/lab_pin.sym} 980 900 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 980 930 0 1 {name=l72 lab=vdd}
T {drives one driver gate} 900 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 930 0 0 {name=MN_select1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 900 0 1 {name=l73 lab=sel1}
C {devices/lab_pin.sym} 1360 930 0 0 {name=l74 lab=select1_bar}
C {devices/lab_pin.sym} 1400 960 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l76 lab=vss}
T {0.85 pf, settles in about 1 ns} 1320 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 930 0 0 {name=MP_select1 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l77 lab=sel1}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l78 lab=select1_bar}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l80 lab=vdd}
T {2.5x the nmos for equal edges} 1740 980 0 0 0.2 0.2 {}
T {sel2: nand and select driver} -400 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1270 0 0 {name=MN_select2_high L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1240 0 1 {name=l81 lab=select2_bar}
C {devices/lab_pin.sym} -320 1270 0 0 {name=l82 lab=code1_true}
C {devices/lab_pin.sym} -280 1300 0 1 {name=l83 lab=select2_stack}
C {devices/lab_pin.sym} -280 1270 0 1 {name=l84 lab=vss}
T {series pair at twice the width} -360 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1270 0 0 {name=MN_select2_low L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1240 0 1 {name=l85 lab=select2_stack}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l86 lab=code0_bar}
C {devices/lab_pin.sym} 140 1300 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 140 1270 0 1 {name=l88 lab=vss}
T {series pair at twice the width} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1270 0 0 {name=MP_select2_high L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l89 lab=select2_bar}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l90 lab=code1_true}
C {devices/lab_pin.sym} 560 1240 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l92 lab=vdd}
T {drives one driver gate} 480 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1270 0 0 {name=MP_select2_low L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l93 lab=select2_bar}
C {devices/lab_pin.sym} 940 1270 0 0 {name=l94 lab=code0_bar}
C {devices/lab_pin.sym} 980 1240 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l96 lab=vdd}
T {drives one driver gate} 900 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1270 0 0 {name=MN_select2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1240 0 1 {name=l97 lab=sel2}
C {devices/lab_pin.sym} 1360 1270 0 0 {name=l98 lab=select2_bar}
C {devices/lab_pin.sym} 1400 1300 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1400 1270 0 1 {name=l100 lab=vss}
T {0.85 pf, settles in about 1 ns} 1320 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1270 0 0 {name=MP_select2 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l101 lab=sel2}
C {devices/lab_pin.sym} 1780 1270 0 0 {name=l102 lab=select2_bar}
C {devices/lab_pin.sym} 1820 1240 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l104 lab=vdd}
T {2.5x the nmos for equal edges} 1740 1320 0 0 0.2 0.2 {}
T {sel3: nand and select driver} -400 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1610 0 0 {name=MN_select3_high L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1580 0 1 {name=l105 lab=select3_bar}
C {devices/lab_pin.sym} -320 1610 0 0 {name=l106 lab=code1_true}
C {devices/lab_pin.sym} -280 1640 0 1 {name=l107 lab=select3_stack}
C {devices/lab_pin.sym} -280 1610 0 1 {name=l108 lab=vss}
T {series pair at twice the width} -360 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1610 0 0 {name=MN_select3_low L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1580 0 1 {name=l109 lab=select3_stack}
C {devices/lab_pin.sym} 100 1610 0 0 {name=l110 lab=code0_true}
C {devices/lab_pin.sym} 140 1640 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 140 1610 0 1 {name=l112 lab=vss}
T {series pair at twice the width} 60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1610 0 0 {name=MP_select3_high L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1640 0 1 {name=l113 lab=select3_bar}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l114 lab=code1_true}
C {devices/lab_pin.sym} 560 1580 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 560 1610 0 1 {name=l116 lab=vdd}
T {drives one driver gate} 480 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1610 0 0 {name=MP_select3_low L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1640 0 1 {name=l117 lab=select3_bar}
C {devices/lab_pin.sym} 940 1610 0 0 {name=l118 lab=code0_true}
C {devices/lab_pin.sym} 980 1580 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 980 1610 0 1 {name=l120 lab=vdd}
T {drives one driver gate} 900 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1610 0 0 {name=MN_select3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1580 0 1 {name=l121 lab=sel3}
C {devices/lab_pin.sym} 1360 1610 0 0 {name=l122 lab=select3_bar}
C {devices/lab_pin.sym} 1400 1640 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1400 1610 0 1 {name=l124 lab=vss}
T {0.85 pf, settles in about 1 ns} 1320 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1610 0 0 {name=MP_select3 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1640 0 1 {name=l125 lab=sel3}
C {devices/lab_pin.sym} 1780 1610 0 0 {name=l126 lab=select3_bar}
C {devices/lab_pin.sym} 1820 1580 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1820 1610 0 1 {name=l128 lab=vdd}
T {2.5x the nmos for equal edges} 1740 1660 0 0 0.2 0.2 {}
