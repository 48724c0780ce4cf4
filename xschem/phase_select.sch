v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static phase selection: sel(r) steers bb(k) to out(k+r mod 4)} -400 -500 0 0 0.4 0.4 {}
T {out0 = i_p, out1 = q_p, out2 = i_n, out3 = q_n; rotation r adds r x 90 degrees} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=bb0}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=bb1}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=bb2}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=bb3}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=sel0}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=sel1}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=sel2}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=sel3}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=out0}
C {devices/iopin.sym} -600 -130 0 0 {name=p10 lab=out1}
C {devices/iopin.sym} -600 -100 0 0 {name=p11 lab=out2}
C {devices/iopin.sym} -600 -70 0 0 {name=p12 lab=out3}
C {devices/iopin.sym} -600 -40 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -350 0 0 {name=M1 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -380 0 1 {name=l1 lab=bb0}
C {devices/lab_pin.sym} -320 -350 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l3 lab=out0}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l4 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -270 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -350 0 0 {name=M2 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 -380 0 1 {name=l5 lab=bb1}
C {devices/lab_pin.sym} -100 -350 0 0 {name=l6 lab=sel0}
C {devices/lab_pin.sym} -60 -320 0 1 {name=l7 lab=out1}
C {devices/lab_pin.sym} -60 -350 0 1 {name=l8 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -50 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -350 0 0 {name=M3 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -380 0 1 {name=l9 lab=bb2}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l10 lab=sel0}
C {devices/lab_pin.sym} 160 -320 0 1 {name=l11 lab=out2}
C {devices/lab_pin.sym} 160 -350 0 1 {name=l12 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 170 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -350 0 0 {name=M4 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -380 0 1 {name=l13 lab=bb3}
C {devices/lab_pin.sym} 340 -350 0 0 {name=l14 lab=sel0}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l15 lab=out3}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l16 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 390 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -200 0 0 {name=M5 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l17 lab=bb0}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l18 lab=sel1}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l19 lab=out1}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l20 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -270 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -200 0 0 {name=M6 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 -230 0 1 {name=l21 lab=bb1}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l22 lab=sel1}
C {devices/lab_pin.sym} -60 -170 0 1 {name=l23 lab=out2}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l24 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -50 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -200 0 0 {name=M7 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -230 0 1 {name=l25 lab=bb2}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l26 lab=sel1}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l27 lab=out3}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l28 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 170 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 0 {name=M8 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l29 lab=bb3}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l30 lab=sel1}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l31 lab=out0}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l32 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 390 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -50 0 0 {name=M9 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l33 lab=bb0}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l34 lab=sel2}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l35 lab=out2}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l36 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -270 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -50 0 0 {name=M10 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l37 lab=bb1}
C {devices/lab_pin.sym} -100 -50 0 0 {name=l38 lab=sel2}
C {devices/lab_pin.sym} -60 -20 0 1 {name=l39 lab=out3}
C {devices/lab_pin.sym} -60 -50 0 1 {name=l40 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -50 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -50 0 0 {name=M11 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -80 0 1 {name=l41 lab=bb2}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l42 lab=sel2}
C {devices/lab_pin.sym} 160 -20 0 1 {name=l43 lab=out0}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l44 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 170 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -50 0 0 {name=M12 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l45 lab=bb3}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l46 lab=sel2}
C {devices/lab_pin.sym} 380 -20 0 1 {name=l47 lab=out1}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l48 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 390 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=M13 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l49 lab=bb0}
C {devices/lab_pin.sym} -320 100 0 0 {name=l50 lab=sel3}
C {devices/lab_pin.sym} -280 130 0 1 {name=l51 lab=out3}
C {devices/lab_pin.sym} -280 100 0 1 {name=l52 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -270 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 100 0 0 {name=M14 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 70 0 1 {name=l53 lab=bb1}
C {devices/lab_pin.sym} -100 100 0 0 {name=l54 lab=sel3}
C {devices/lab_pin.sym} -60 130 0 1 {name=l55 lab=out0}
C {devices/lab_pin.sym} -60 100 0 1 {name=l56 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} -50 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 100 0 0 {name=M15 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 70 0 1 {name=l57 lab=bb2}
C {devices/lab_pin.sym} 120 100 0 0 {name=l58 lab=sel3}
C {devices/lab_pin.sym} 160 130 0 1 {name=l59 lab=out1}
C {devices/lab_pin.sym} 160 100 0 1 {name=l60 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 170 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 100 0 0 {name=M16 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 1 {name=l61 lab=bb3}
C {devices/lab_pin.sym} 340 100 0 0 {name=l62 lab=sel3}
C {devices/lab_pin.sym} 380 130 0 1 {name=l63 lab=out2}
C {devices/lab_pin.sym} 380 100 0 1 {name=l64 lab=vss}
T {static, ron 105 ohm tt; wide since it costs no lo power} 390 135 0 0 0.15 0.15 {}
