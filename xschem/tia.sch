v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo-differential inverter tia with a cm footer} -900 -460 0 0 0.4 0.4 {}
T {in_p and fb_p are tied at the top level, fb is brought out only for loop-gain injection} -900 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -900 -280 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -900 -260 0 0 {name=p3 lab=fb_p}
C {devices/iopin.sym} -900 -240 0 0 {name=p4 lab=fb_n}
C {devices/opin.sym} -900 -220 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -900 -200 0 0 {name=p6 lab=out_n}
C {devices/opin.sym} -900 -180 0 0 {name=p7 lab=cm_out}
C {devices/ipin.sym} -900 -160 0 0 {name=p8 lab=cm_ctl}
C {devices/ipin.sym} -900 -140 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -900 -120 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -900 -100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -200 0 0 {name=MP1 L=1 W=480 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l1 lab=out_p}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l3 lab=in_p}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l4 lab=vdd}
T {2.7 mA at |vgs| = vdd - vcm sets the
current, l 1 for output resistance, gm
13 mS} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 50 0 0 {name=MN1 L=0.5 W=800 nf=80 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 20 0 1 {name=l5 lab=out_p}
C {devices/lab_pin.sym} -480 80 0 1 {name=l6 lab=bottom}
C {devices/lab_pin.sym} -520 50 0 0 {name=l7 lab=in_p}
C {devices/lab_pin.sym} -480 50 0 1 {name=l8 lab=vss}
T {wide for moderate inversion, gm 41 mS,
source on the footer} -560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -200 0 0 {name=MP2 L=1 W=480 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l9 lab=out_n}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l11 lab=in_n}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l12 lab=vdd}
T {2.7 mA at |vgs| = vdd - vcm sets the
current, l 1 for output resistance, gm
13 mS} -160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 50 0 0 {name=MN2 L=0.5 W=800 nf=80 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 20 0 1 {name=l13 lab=out_n}
C {devices/lab_pin.sym} -80 80 0 1 {name=l14 lab=bottom}
C {devices/lab_pin.sym} -120 50 0 0 {name=l15 lab=in_n}
C {devices/lab_pin.sym} -80 50 0 1 {name=l16 lab=vss}
T {wide for moderate inversion, gm 41 mS,
source on the footer} -160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 300 0 0 {name=MF L=0.5 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l17 lab=bottom}
C {devices/lab_pin.sym} -280 330 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -320 300 0 0 {name=l19 lab=cm_ctl}
C {devices/lab_pin.sym} -280 300 0 1 {name=l20 lab=vss}
T {footer, 5.4 mA with about 0.25 V across,
moves the output cm of both sides} -360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R1 W=2.85 L=5.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l22 lab=fb_p}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l23 lab=vss}
T {rfb 800 ohm} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=R2 W=2.85 L=5.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l24 lab=out_n}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l25 lab=fb_n}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l26 lab=vss}
T {rfb 800 ohm} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 50 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 20 0 1 {name=l27 lab=out_p}
C {devices/lab_pin.sym} 300 80 0 1 {name=l28 lab=fb_p}
T {cfb 1.8 pF, 110 MHz with rfb} 240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 50 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 20 0 1 {name=l29 lab=out_n}
C {devices/lab_pin.sym} 700 80 0 1 {name=l30 lab=fb_n}
T {cfb 1.8 pF, 110 MHz with rfb} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l31 lab=in_p}
C {devices/lab_pin.sym} 300 330 0 1 {name=l32 lab=vss}
T {1.8 pF beside the gates, takes the lo
ripple} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 1 {name=l33 lab=in_n}
C {devices/lab_pin.sym} 700 330 0 1 {name=l34 lab=vss}
T {1.8 pF beside the gates, takes the lo
ripple} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=ML1 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l35 lab=sense}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l37 lab=sense}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l38 lab=vdd}
T {mirror diode, narrow to sit near the
footer gate voltage} 1040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=ML2 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l39 lab=cm_out}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l41 lab=sense}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l42 lab=vdd}
T {mirror output, narrow to sit near the
footer gate voltage} 1440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 50 0 0 {name=MA1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l43 lab=sense}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l44 lab=tail}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l45 lab=out_p}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l46 lab=vss}
T {senses out_p, lvt for tail headroom at
vcm} 1040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 50 0 0 {name=MA2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l47 lab=sense}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l48 lab=tail}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l49 lab=out_n}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l50 lab=vss}
T {senses out_n, lvt for tail headroom at
vcm} 1440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 50 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l51 lab=cm_out}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l52 lab=tail}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l53 lab=vcm}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l54 lab=vss}
T {reference half, the same as the sense
half} 1840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 50 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 20 0 1 {name=l55 lab=cm_out}
C {devices/lab_pin.sym} 2320 80 0 1 {name=l56 lab=tail}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l58 lab=vss}
T {reference half, the same as the sense
half} 2240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R3 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l61 lab=vss}
T {17 kohm tail, 16 uA at vcm and more
while the outputs start high, for a fast
start-up} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C5 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l62 lab=cm_out}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l63 lab=vss}
T {1.2 pF to vss, dominant pole of the cm
loop} 1840 350 0 0 0.2 0.2 {}
