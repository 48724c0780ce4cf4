v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {double-balanced current mixer, 25% four-phase} -400 -400 0 0 0.4 0.4 {}
T {bb(k) takes in_p during lo(k) and in_n during lo(k+2)} -400 -360 0 0 0.3 0.3 {}
T {lvt because the channel sits at vcm with only vdd - vcm of drive; width kept at 10 to hold the lo load near 0.9 pF a phase} -400 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -600 -270 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=lo0}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=lo1}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=lo2}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=lo3}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=bb0}
C {devices/iopin.sym} -600 -90 0 0 {name=p8 lab=bb1}
C {devices/iopin.sym} -600 -60 0 0 {name=p9 lab=bb2}
C {devices/iopin.sym} -600 -30 0 0 {name=p10 lab=bb3}
C {devices/iopin.sym} -600 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -200 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} -270 -165 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l1 lab=in_p}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l2 lab=lo0}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l3 lab=bb0}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -200 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} -70 -165 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l5 lab=in_p}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l6 lab=lo1}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l7 lab=bb1}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} 130 -165 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 lab=in_p}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 lab=lo2}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l11 lab=bb2}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} 330 -165 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 lab=in_p}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=lo3}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 lab=bb3}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -50 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} -270 -15 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l17 lab=in_n}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l18 lab=lo0}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l19 lab=bb2}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -50 0 0 {name=M6 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} -70 -15 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -80 0 1 {name=l21 lab=in_n}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l22 lab=lo1}
C {devices/lab_pin.sym} -80 -20 0 1 {name=l23 lab=bb3}
C {devices/lab_pin.sym} -80 -50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -50 0 0 {name=M7 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} 130 -15 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l25 lab=in_n}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l26 lab=lo2}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l27 lab=bb0}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -50 0 0 {name=M8 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ron 315 ohm tt, 447 ss; 30 of these load each lo} 330 -15 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l29 lab=in_n}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l30 lab=lo3}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l31 lab=bb1}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l32 lab=vss}
