v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm reference for every cmfb loop} -400 -300 0 0 0.4 0.4 {}
T {loaded by gates only, so 5 kohm with 0.8 pF settles in about 4 ns and the cm loops start from a settled vcm} -400 -260 0 0 0.3 0.3 {}
C {devices/opin.sym} -600 -200 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -150 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
T {10 kohm upper leg, 90 uA through the divider} -170 -165 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -200 -120 0 1 {name=l2 lab=vcm}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -30 0 0 {name=R2 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
T {lower leg, the same size as the upper so vcm tracks vdd/2} -170 -45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -60 0 1 {name=l4 lab=vcm}
C {devices/lab_pin.sym} -200 0 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 -90 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF against lo and select kickback through the cmfb gates; 3.2 pF held vcm 13 mV low for 90 ns at start-up} 80 -105 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 50 -120 0 1 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 50 -60 0 1 {name=l8 lab=vss}
