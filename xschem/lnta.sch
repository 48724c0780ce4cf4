v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo-differential inverter lnta with cm trim} -900 -460 0 0 0.4 0.4 {}
T {in_p and fb_p are tied in the slice, fb is brought out only for loop-gain injection} -900 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -900 -280 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -900 -260 0 0 {name=p3 lab=fb_p}
C {devices/iopin.sym} -900 -240 0 0 {name=p4 lab=fb_n}
C {devices/opin.sym} -900 -220 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -900 -200 0 0 {name=p6 lab=out_n}
C {devices/opin.sym} -900 -180 0 0 {name=p7 lab=cm_out}
C {devices/ipin.sym} -900 -160 0 0 {name=p8 lab=cm_ctl}
C {devices/ipin.sym} -900 -140 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -900 -130 0 0 {name=p12 lab=enable}
C {devices/iopin.sym} -900 -120 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -900 -100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -200 0 0 {name=MP1 L=0.35 W=9 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l1 lab=out_p}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l2 lab=vdd_switched}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l3 lab=in_p}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l4 lab=vdd}
T {lvt to conduct at vdd/2, sized below the
nmos so the trim only adds current; 9 um
keeps the trim on at ff, 85 C, 1.71 V} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 50 0 0 {name=MN1 L=0.28 W=13 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 20 0 1 {name=l5 lab=out_p}
C {devices/lab_pin.sym} -480 80 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -520 50 0 0 {name=l7 lab=in_p}
C {devices/lab_pin.sym} -480 50 0 1 {name=l8 lab=vss}
T {0.35 mA at vdd/2 and gm 3.3 mS with the
pmos, l 0.28 tracks the lvt pmos over
corners} -560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -200 0 0 {name=MP2 L=0.35 W=9 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l9 lab=out_n}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l10 lab=vdd_switched}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l11 lab=in_n}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l12 lab=vdd}
T {lvt to conduct at vdd/2, sized below the
nmos so the trim only adds current; 9 um
keeps the trim on at ff, 85 C, 1.71 V} -160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 50 0 0 {name=MN2 L=0.28 W=13 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 20 0 1 {name=l13 lab=out_n}
C {devices/lab_pin.sym} -80 80 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -120 50 0 0 {name=l15 lab=in_n}
C {devices/lab_pin.sym} -80 50 0 1 {name=l16 lab=vss}
T {0.35 mA at vdd/2 and gm 3.3 mS with the
pmos, l 0.28 tracks the lvt pmos over
corners} -160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 50 0 0 {name=R1 W=1.41 L=5.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 20 0 1 {name=l17 lab=out_p}
C {devices/lab_pin.sym} 300 80 0 1 {name=l18 lab=fb_p}
C {devices/lab_pin.sym} 280 50 0 0 {name=l19 lab=vss}
T {rf 1.6 kohm, fifteen in parallel match
50 ohm} 240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 50 0 0 {name=R2 W=1.41 L=5.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 20 0 1 {name=l20 lab=out_n}
C {devices/lab_pin.sym} 700 80 0 1 {name=l21 lab=fb_n}
C {devices/lab_pin.sym} 680 50 0 0 {name=l22 lab=vss}
T {rf 1.6 kohm, fifteen in parallel match
50 ohm} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MT1 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l23 lab=out_p}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l24 lab=vdd_switched}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l25 lab=cm_ctl}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l26 lab=vdd}
T {cm trim, about 70 uA at tt, 5:1 to the
mirror} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MT2 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l27 lab=out_n}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l28 lab=vdd_switched}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l29 lab=cm_ctl}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l30 lab=vdd}
T {cm trim, about 70 uA at tt, 5:1 to the
mirror} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=ML1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l31 lab=sense}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l32 lab=vdd_switched}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l33 lab=sense}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l34 lab=vdd}
T {mirror diode, l 1 for gain} 1040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l35 lab=cm_out}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l36 lab=vdd_switched}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l37 lab=sense}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l38 lab=vdd}
T {mirror output, l 1 for gain} 1440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 50 0 0 {name=MA1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l39 lab=sense}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l40 lab=tail}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l41 lab=out_p}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l42 lab=vss}
T {senses out_p, lvt for tail headroom at
vcm} 1040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 50 0 0 {name=MA2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l43 lab=sense}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l44 lab=tail}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l45 lab=out_n}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l46 lab=vss}
T {senses out_n, lvt for tail headroom at
vcm} 1440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 50 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l47 lab=cm_out}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l48 lab=tail}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l50 lab=vss}
T {reference half, the same as the sense
half} 1840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 50 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 20 0 1 {name=l51 lab=cm_out}
C {devices/lab_pin.sym} 2320 80 0 1 {name=l52 lab=tail}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l53 lab=vcm}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l54 lab=vss}
T {reference half, the same as the sense
half} 2240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R3 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l57 lab=vss}
T {17 kohm tail, 16 uA at vcm and more
while the outputs start high, for a fast
start-up} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C1 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l58 lab=cm_out}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l59 lab=vdd}
T {0.15 pF to vdd, with the trim gates it
sets the cm loop pole and filters lo
ripple} 1840 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MH L=0.15 W=60 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l70 lab=vdd_switched}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l71 lab=header_gate}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l73 lab=vdd}
T {supply header, about 30 mV at tt; the
trim makes up the lost current} 240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l74 lab=header_gate}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l75 lab=enable}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l77 lab=vss}
T {static, small} 640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MEP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l78 lab=header_gate}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l79 lab=enable}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l81 lab=vdd}
T {static, small} 1040 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MN_hold L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l82 lab=cm_out}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l83 lab=header_gate}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l85 lab=vss}
T {holds cm_out and the trim gates at vss
while the header is off, so the floating
node never draws on vcm; off when enabled} 1440 -450 0 0 0.2 0.2 {}
